* Channel pins, sensor and load
.param cload=10p csensor=5p

* reference current
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg

* trim code, each pin to VDD or VSS through 1k
* A high pin is driven by a VCVS on VDD, so it still follows supply ramps and ripple.
.param code=4
.param trim_bit2={floor(code/4)} trim_bit1={floor(code/2)-2*floor(code/4)} trim_bit0={code-2*floor(code/2)}
etrim2 trim2_rail 0 vdd 0 {trim_bit2}
etrim1 trim1_rail 0 vdd 0 {trim_bit1}
etrim0 trim0_rail 0 vdd 0 {trim_bit0}
rtrim2 trim2_rail trim2 1k
rtrim1 trim1_rail trim1 1k
rtrim0 trim0_rail trim0 1k

* sensor capacitance, returned to VCM
csen in vcm {csensor}

* electrode route and pad
xwpad in 0 cparasitic c=150f

* output load
cout out 0 {cload}
