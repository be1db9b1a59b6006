* reset: gate level against the electrode current, acquisition levels
vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg
ren vdd en 1k

* bias, mid-rail and the core with its loop closed as in the channel
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm vrefl vrefh rep rep vdd 0 vcm
xcore in vint vint vint vcm vcm vrefl vrefh ib_int ib_rst_pin vdd 0 intcore
vreset ib_rst_pin ib_rst dc 0

* sensor ramps up to +10 nA, then down to -10 nA over 12 ms, slowly enough that VINT stays clear of
* the boost thresholds at ss_hot; C_D into the summing node
isen vcm in dc 0 pwl(0 0 3m 10n 4m 10n 16m -10n)
csen in vcm 5p
cload vint vcm 10p
.save i(vreset) v(vcm) v(vdd) v(vint) v(vrefl) v(vrefh) v($GATE) v($REPLICA)

.control
set num_threads=1
set wr_singlescale

* One transient, whose first point is the operating point: the direct operating point of this
* block fails at ff_cold, and each fallback costs a 12 ms transient.
tran 5u 16m 0 5u
let bias = i(vreset)[0]
let centre = v($REPLICA)[0]-v(vcm)[0]
let low = v(vrefl)[0]/v(vdd)[0]
let high = v(vrefh)[0]/v(vdd)[0]
let offset = v(vcm)[0]-v(vdd)[0]/2
echo "reset_bias_a = $&bias"
echo "window_centre_v = $&centre"
echo "boost_low = $&low"
echo "boost_high = $&high"
echo "vcm_offset_v = $&offset"
wrdata reset_ramp.txt v(vint)-v(vcm) v($GATE)-v(vcm)
.endc
