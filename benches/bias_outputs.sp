* bias_outputs: accuracy of the bias block's outputs against the reference current
vdd vdd 0 {vdd}
ren vdd en 1k

* reference current as in benches/fixture.inc
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg

* reference current measured on its way into the pin
viref iref_pin iref dc 0
xbias iref en ib_int ib_diff ib_vcm ib_rst vdd 0 bias

* each output into the input diode of the block it feeds, sized as in cells/
vint ib_int load_int dc 0
xlint load_int load_int vdd vdd sg13_hv_pmos w=10u l=4u ng=1
vdiff ib_diff load_diff dc 0
xldiff load_diff load_diff vdd vdd sg13_hv_pmos w=10u l=1u ng=1
vvcm ib_vcm load_vcm dc 0
xlvcm load_vcm load_vcm vdd vdd sg13_hv_pmos w=120u l=2u ng=6
vrst ib_rst load_rst dc 0
xlrst load_rst load_rst vdd vdd sg13_hv_pmos w=1u l=10u m=50

.control
set num_threads=1
op

* the loads source current into the outputs, so each probe reads it negative
let i_iref = i(viref)
let err_int = 100*abs(-i(vint)/i_iref-1)
let err_diff = 100*abs(-i(vdiff)/i_iref-1)
let err_vcm = 100*abs(-i(vvcm)/i_iref-1)
let err_rst = 100*abs(-i(vrst)/(0.1*i_iref)-1)
let error_pct = max(max(err_int, err_diff), max(err_vcm, err_rst))
let i_iref_ua = 1e6*i_iref
echo "i_iref_ua = $&i_iref_ua"
echo "err_int_pct = $&err_int"
echo "err_diff_pct = $&err_diff"
echo "err_vcm_pct = $&err_vcm"
echo "err_rst_pct = $&err_rst"
echo "error_pct = $&error_pct"
.endc
.end
