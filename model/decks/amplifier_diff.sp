* amplifier_diff: ota_diff open loop in its block, with its own supply
vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg
ren vdd en 1k

* bias as in the channel; the amplifier's common mode from a plain source at half the supply
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
vvcm vcm 0 {vdd/2}

* differentiator with its own supply at code 4, the loop opened between AMP and OUT by an inductor
* OUT is held at AC ground, so the summing node sits at AC ground behind C_D and R_FD, and VCM
* drives the amplifier's + input.
vdd_diff vdd_diff 0 {vdd}
xdiff vcm diff_out diff_amp diff_inp trim2 0 0 ib_diff vdd_diff 0 differentiator
vtrim2 trim2 0 {vdd}
vdrive_diff diff_inp vcm dc 0 ac 0
lopen_diff diff_amp diff_out 1g
cground_diff diff_out ground_diff 1
vground_diff ground_diff vcm dc 0
cload_diff diff_amp 0 11p

.control
set num_threads=1
set wr_singlescale
op
let supply = -i(vdd_diff)
echo "diff_supply_a = $&supply"

* open-loop gain
alter @vdrive_diff[acmag]=1
ac dec 20 10 1g
wrdata amplifier_diff_open.txt mag(v(diff_amp))
.endc
