* settle: power-up with DC input until VINT holds near VCM
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=1e-8 ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
isen vcm in dc {idc}
.csparam ramp_end={ramp}
.option method=gear reltol=1e-4
.save v(in) v(vcm) v(xdut.vint)

.control
set num_threads=1

* ramp the supply with the sensor current flowing, then watch 5.5 ms
let stop = ramp_end+5.5m
tran 1u $&stop 0 1u uic

* settling: last time |VINT - VCM| leaves 0.25 V
let error = abs(v(xdut.vint)-v(vcm))
let outside = error gt 0.25
let last = vecmax(outside*time)-ramp_end
let settle_ms = 1e3*last*(last gt 0)

* electrode DC error once VCM has settled, 0.2 ms after the ramp
let electrode = abs(v(in)-v(vcm))*(time gt ramp_end+0.2m)
let in_offset_mv = 1e3*vecmax(electrode)

echo "settle_ms = $&settle_ms"
echo "in_offset_mv = $&in_offset_mv"
.endc
.end
