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
let electrode = 1e3*(v(in)-v(vcm))
set electrode_dc = $&electrode

* keep the levels for the swing
let vint_level = v(xdut.vint)
let vdd_level = v(vdd)
set vint_level = $&vint_level
set vdd_level = $&vdd_level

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
echo "electrode_dc_mv = $electrode_dc"

* write the curves per ampere of input
let out_ohm = mag(v(out))
let vint_ohm = mag(v(xdut.vint))
set wr_singlescale
set wr_vecnames
wrdata ac_curves.txt out_ohm vint_ohm
echo "vint_v = $vint_level" > ac_levels.txt
echo "vdd_v = $vdd_level" >> ac_levels.txt
.endc
.end
