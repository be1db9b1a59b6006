* vcm_loop: phase margin of the mid-rail buffer's loop with the channel as its load, Tian's method
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ota_int.spice
.include $ROOT/cells/reset.spice
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/ota_diff.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}
ren vdd en 1k
isen vcm in dc 0

* mid-rail block under test, opened between AMP and VCM, with the channel around it
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm_drive vrefl vrefh rep rep vdd 0 vcm
xcore in vint vint vint vcm vcm vrefl vrefh ib_int ib_rst vdd 0 intcore
xdiff vint out out vcm trim2 trim1 trim0 ib_diff vdd 0 differentiator
vprobe_vcm vcm_drive vcm dc 0 ac 0
iprobe_vcm 0 vcm_drive dc 0 ac 0

.control
set num_threads=1

* operating point, VCM against half the supply
op
let vcm_offset_mv = 1000*(v(vcm)-v(vdd)/2)
echo "vcm_offset_mv = $&vcm_offset_mv"

* voltage injection
alter @vprobe_vcm[acmag]=1
ac dec 20 10 1g
let drive = v(vcm_drive)
let ratio_v = -drive/(drive-1)
set voltage_plot = $curplot
alter @vprobe_vcm[acmag]=0

* current injection
alter @iprobe_vcm[acmag]=1
ac dec 20 10 1g
let current = i(vprobe_vcm)
let ratio_i = -(current-1)/current
let ratio_v = {$voltage_plot}.ratio_v

* combine, start the phase within +-180 degrees, read the margin at the last unity crossing
let loop_gain = (ratio_v*ratio_i-1)/(ratio_v+ratio_i+2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let phase_deg = phase_deg-360*floor((phase_deg[0]+180)/360)
meas ac crossover_hz when gain_db=0 fall=last
meas ac phase_at find phase_deg at=crossover_hz
let pm_deg = 180+phase_at
let pm_deg = pm_deg-360*(pm_deg gt 180)
echo "crossover_hz = $&crossover_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
