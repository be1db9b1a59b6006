* enable: supply current and IREF with EN low, reacquisition after EN rises
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/fixture.inc
.param idc=1e-8 fall=0.1m rise=1.1m
vdd vdd 0 {vdd}
isen vcm in dc {idc}
.csparam en_fall={fall}
.csparam en_rise={rise}
.option method=gear reltol=1e-4
.save v(in) v(vcm) v(xdut.vint) v(iref_pin) i(vdd) v(vdd)

* EN low for 1 ms with 100 ns edges, through the pin's 1 kOhm
ven en_drive 0 pwl(0 {vdd} {fall} {vdd} {fall+100n} 0 {rise} 0 {rise+100n} {vdd})
ren en_drive en 1k
xdut in out vcm iref_pin en trim2 trim1 trim0 vdd 0 abbintdiff

.control
set num_threads=1
op
let stop = en_rise+6m
tran 1u $&stop 0 1u

* IP current with EN low, bench reference and its 10 MOhm taken out
let reference = 10u+(v(vdd)-v(iref_pin))/10Meg
let supply = -i(vdd)-reference
let window_start = en_rise-0.2m
meas tran idle avg supply from=$&window_start to=$&en_rise
meas tran iref_off_v avg v(iref_pin) from=$&window_start to=$&en_rise
let supply_off_ua = idle*1e6

* reacquisition: last time |VINT - VCM| leaves 0.25 V after EN rises, within 6 ms
let error = abs(v(xdut.vint)-v(vcm))
let outside = (error gt 0.25)*(time gt en_rise)
let last = vecmax(outside*time)-en_rise
let wake_ms = 1e3*last*(last gt 0)

* electrode DC error once VCM has settled, 0.2 ms after EN rises
let electrode = abs(v(in)-v(vcm))*(time gt en_rise+0.2m)
let in_offset_mv = 1e3*vecmax(electrode)

echo "supply_off_ua = $&supply_off_ua"
echo "iref_off_v = $&iref_off_v"
echo "wake_ms = $&wake_ms"
echo "in_offset_mv = $&in_offset_mv"
.endc
.end
