* amplifier_diff: ota_diff open loop with its own supply
vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg
ren vdd en 1k

* bias as in the channel; the amplifier's common mode from a plain source at half the supply
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
vvcm vcm 0 {vdd/2}

* differentiator amplifier with its own supply, its loop opened by an inductor
vdd_diff vdd_diff 0 {vdd}
xdiffamp diff_inp diff_inn diff_out ib_diff vdd_diff 0 ota_diff
vdrive_diff diff_inp vcm dc 0 ac 0
lopen_diff diff_out diff_inn 1g
cground_diff diff_inn ground_diff 1
vground_diff ground_diff vcm dc 0
cload_diff diff_out 0 11p

.control
set num_threads=1
set wr_singlescale
op
let supply = -i(vdd_diff)
echo "diff_supply_a = $&supply"

* open-loop gain
alter @vdrive_diff[acmag]=1
ac dec 20 10 1g
wrdata amplifier_diff_open.txt mag(v(diff_out))
.endc
