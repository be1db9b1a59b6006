* Channel pins, sensor and load
.param cload=10p csensor=5p

* reference current
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg

* trim code 4, tied to the rails
rtrim2 vdd trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* sensor capacitance, returned to VCM
csen in vcm {csensor}

* electrode route and pad
xwpad in 0 cparasitic c=150f

* output load
cout out 0 {cload}
