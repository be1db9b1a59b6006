* ac: transimpedance and band edges
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=0
vdd vdd 0 {vdd}
isen vcm in dc {idc} ac 1

.control
set num_threads=1
op
let offset = 1e3*abs(v(xdut.vint)-v(vcm))
set vint_offset = $&offset

* sweep the transimpedance
ac dec 40 100 30Meg
let z = mag(v(out))
meas ac zmid find z at=100k
let zedge = zmid/sqrt(2)
meas ac flow when z=zedge rise=1
meas ac fhigh when z=zedge fall=last

* report
let gain_mohm = zmid/1e6
echo "gain_mohm = $&gain_mohm"
echo "f_low_hz = $&flow"
echo "f_high_hz = $&fhigh"
echo "vint_offset_mv = $vint_offset"
.endc
.end
