* channel: 100 kHz gain and a 10 nA step, transistors
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}
ren vdd en 1k
isen vcm in dc 0 ac 1 pwl(0 0 0.1m 0 0.1001m 10n)
xdut in out vcm iref_pin en trim2 trim1 trim0 vdd 0 abbintdiff
.save v(out) v(vcm) v(xdut.vint)

.control
set num_threads=1
set wr_singlescale
op
ac lin 1 100k 100k
let gain = mag(v(out))
echo "gain_ohm = $&gain"

* step of +10 nA at 0.1 ms
tran 1u 6.1m 0 1u
wrdata channel_step.txt v(xdut.vint)-v(vcm)
.endc
