* function: power-up with DC input, then the 100 kHz tone
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=1e-8 ramp=10u
.param tone={ramp+5.2m}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
bsen vcm in i={idc}+250n*cos(2*pi*1e5*(time-{tone}))*u(time-{tone})
.csparam supply={vdd}
.csparam ramp_end={ramp}
.csparam tone_start={tone}
.option method=gear reltol=1e-4
.save v(out) v(in) v(vcm) v(xdut.vint) i(vdd)

.control
set num_threads=1

* ramp the supply with the sensor current flowing
let stop = tone_start+0.3m
tran 100n $&stop 0 200n uic

* settling: last time |VINT - VCM| leaves 0.25 V before the tone, which comes 5.2 ms after the ramp
let error = abs(v(xdut.vint)-v(vcm))
let outside = (error gt 0.25)*(time lt tone_start)
let last = vecmax(outside*time)-ramp_end
let settle_ms = 1e3*last*(last gt 0)

* electrode DC error once VCM has settled, 0.2 ms after the ramp
let electrode = abs(v(in)-v(vcm))*(time gt ramp_end+0.2m)*(time lt tone_start)
let in_offset_mv = 1e3*vecmax(electrode)

* supply power before the tone
let window_start = tone_start-0.2m
meas tran current avg i(vdd) from=$&window_start to=$&tone_start
let power_mw = -current*supply*1e3

* tone amplitude over the last 20 periods, mean removed
let fit_start = tone_start+0.1m
meas tran level avg v(out) from=$&fit_start to=$&stop
let inphase = (v(out)-level)*cos(2*pi*1e5*(time-tone_start))
let quadrature = (v(out)-level)*sin(2*pi*1e5*(time-tone_start))
meas tran ai integ inphase from=$&fit_start to=$&stop
meas tran aq integ quadrature from=$&fit_start to=$&stop
let amplitude = sqrt(ai^2+aq^2)*2/0.2m
let gain_mohm = amplitude/250n/1e6

echo "settle_ms = $&settle_ms"
echo "in_offset_mv = $&in_offset_mv"
echo "power_mw = $&power_mw"
echo "gain_mohm = $&gain_mohm"
.endc
.end
