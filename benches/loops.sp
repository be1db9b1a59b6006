* loops: phase margin of every amplifier loop, Tian's method
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}
ren vdd en 1k
isen vcm in dc 0

* channel as in abbintdiff, each loop opened by a probe
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm_drive vrefl vrefh servo_drive servo_sense vdd 0 vcm
xcore in vint integrator_drive vint vcm vcm vrefl vrefh ib_int ib_rst vdd 0 intcore
xdiff vint out differentiator_drive vcm trim2 trim1 trim0 ib_diff vdd 0 differentiator
vprobe_vcm vcm_drive vcm dc 0 ac 0
iprobe_vcm 0 vcm_drive dc 0 ac 0
vprobe_servo servo_drive servo_sense dc 0 ac 0
iprobe_servo 0 servo_drive dc 0 ac 0
vprobe_integrator integrator_drive vint dc 0 ac 0
iprobe_integrator 0 integrator_drive dc 0 ac 0
vprobe_differentiator differentiator_drive out dc 0 ac 0
iprobe_differentiator 0 differentiator_drive dc 0 ac 0

.control
set num_threads=1
op

* measure each loop with the sensor, then the integrator without it
set pass = 0
foreach loop vcm servo integrator differentiator nosensor
  let next = $pass + 1
  set pass = $&next
  set probe = $loop
  if $pass = 5
    set probe = integrator
    alter csen 1e-18
  end

* voltage injection
  alter @vprobe_{$probe}[acmag]=1
  alter @iprobe_{$probe}[acmag]=0
  ac dec 20 10 1g
  let drive = v({$probe}_drive)
  let ratio_v = -drive/(drive-1)
  set voltage_plot = $curplot
  alter @vprobe_{$probe}[acmag]=0

* current injection
  alter @iprobe_{$probe}[acmag]=1
  ac dec 20 10 1g
  let current = i(vprobe_{$probe})
  let ratio_i = -(current-1)/current
  let ratio_v = {$voltage_plot}.ratio_v
  alter @iprobe_{$probe}[acmag]=0

* combine, start the phase within +-180 degrees, read the margin at the last unity crossing
  let loop_gain = (ratio_v*ratio_i-1)/(ratio_v+ratio_i+2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let phase_deg = phase_deg-360*floor((phase_deg[0]+180)/360)
  meas ac crossover when gain_db=0 fall=last
  meas ac phase_at find phase_deg at=crossover
  let margin = 180+phase_at
  let margin = margin-360*(margin gt 180)
  echo "crossover_{$loop}_hz = $&crossover"
  echo "pm_{$loop}_deg = $&margin"
end
.endc
.end
