* differentiator_loop: phase margin of the drawn differentiator's amplifier loop, Tian's method
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vcm.spice
.include $ROOT/cells/ota_int.spice
.include $ROOT/cells/reset.spice
.include $ROOT/cells/intcore.spice
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}
ren vdd en 1k
isen vcm in dc 0

* channel as in abbintdiff, the differentiator's loop opened between AMP and OUT
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm vrefl vrefh rep rep vdd 0 vcm
xcore in vint vint vint vcm vcm vrefl vrefh ib_int ib_rst vdd 0 intcore
xdiff vint out drive vcm trim2 trim1 trim0 ib_diff vdd 0 differentiator
vprobe drive out dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
set num_threads=1

* voltage injection
alter @vprobe[acmag]=1
ac dec 20 10 1g
let drive_v = v(drive)
let ratio_v = -drive_v/(drive_v-1)
set voltage_plot = $curplot
alter @vprobe[acmag]=0

* current injection
alter @iprobe[acmag]=1
ac dec 20 10 1g
let current = i(vprobe)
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
