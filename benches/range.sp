* range: DC current held by the reset loop
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=3e-8
vdd vdd 0 {vdd}
isen vcm in dc {idc}

.control
set num_threads=1

* operating point at the bench's current
op
let vint_offset_mv = 1e3*abs(v(xdut.vint)-v(vcm))
let in_offset_mv = 1e3*abs(v(in)-v(vcm))
echo "vint_offset_mv = $&vint_offset_mv"
echo "in_offset_mv = $&in_offset_mv"

* Sweep the current up and then down over +-30 nA. Each point starts from the one before, so a
* second, railed solution would show as a large offset in one direction only.
dc isen -30n 30n 0.5n
let offset = 1e3*abs(v(xdut.vint)-v(vcm))
let largest = vecmax(offset)
set sweep_up = $&largest
dc isen 30n -30n -0.5n
let offset = 1e3*abs(v(xdut.vint)-v(vcm))
let largest = vecmax(offset)
echo "sweep_up_mv = $sweep_up"
echo "sweep_down_mv = $&largest"
.endc
.end
