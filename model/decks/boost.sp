* boost: gate-node current against VINT with the gate held at and beside the replica
vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg
ren vdd en 1k
.csparam supply={vdd}

* bias, mid-rail and the core, the reset block's VINT input driven on its own
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm vrefl vrefh rep rep vdd 0 vcm
xcore in vint vint sense vcm vcm vrefl vrefh ib_int ib_rst vdd 0 intcore
vsense sense 0 {vdd/2}

* IN held at VCM, so that the reset devices' currents under the held gate do not move it
vin in vcm dc 0

* the gate node held at the replica's level without loading it; its current is what the loop filter
* and acquisition drive
ehold $GATE hold_offset $REPLICA 0 1
vhold hold_offset 0 dc 0

.control
set num_threads=1
set wr_singlescale
let step = supply/200
let half = supply/2
let down = -step

* Sweep VINT with the gate at the replica, then 0.3 V below and above it. Each sweep starts at
* mid-supply and runs out to one rail, so that its first operating point is the quiet one.
foreach offset 0 -0.3 0.3
  alter vhold dc=$offset
  dc vsense $&half 0 $&down
  wrdata boost_{$offset}_low.txt i(vhold)
  dc vsense $&half $&supply $&step
  wrdata boost_{$offset}_high.txt i(vhold)
end

.endc
