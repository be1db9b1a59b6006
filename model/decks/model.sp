* model: 100 kHz gain and a 10 nA step, fitted model
.include $ROOT/benches/fixture.inc
.include $CARD
vdd vdd 0 {vdd}
ren vdd en 1k
isen vcm in dc 0 ac 1 pwl(0 0 0.1m 0 0.1001m 10n)
ndut in out vcm iref_pin en trim2 trim1 trim0 vdd 0 abbintdiff_fit

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
op
ac lin 1 100k 100k
let gain = mag(v(out))
echo "gain_ohm = $&gain"

* step of +10 nA at 0.1 ms
tran 1u 6.1m 0 1u
wrdata model_step.txt v(ndut#vint)-v(vcm)
.endc
