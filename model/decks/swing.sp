* swing: output ranges of both amplifiers, driven open loop
vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg
ren vdd en 1k

* bias and mid-rail as in the channel
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm vrefl vrefh rep rep vdd 0 vcm

* integrator amplifier with IN driven, differentiator amplifier with its + input driven and OUT held at VCM
xcore in vcm amp vcm vcm vcm vrefl vrefh ib_int ib_rst vdd 0 intcore
vin in vcm dc 0
ehold $GATE hold_offset $REPLICA 0 1
vhold hold_offset 0 dc 0
cload_int amp 0 11p
rload_int amp vcm 1Meg
xdiff vcm vcm diff_out diff_inp trim2 0 0 ib_diff vdd 0 differentiator
vtrim2 trim2 0 {vdd}
vinp diff_inp vcm dc 0
cload_diff diff_out 0 11p
rload_diff diff_out vcm 100k

.control
set num_threads=1

* each amplifier driven 50 mV past either side
dc vin -50m 50m 100m
let int_low = v(amp)[1]
let int_high = v(amp)[0]
echo "int_low_v = $&int_low"
echo "int_high_v = $&int_high"
dc vinp -50m 50m 100m
let diff_low = v(diff_out)[0]
let diff_high = v(diff_out)[1]
echo "diff_low_v = $&diff_low"
echo "diff_high_v = $&diff_high"
.endc
