* psrr: supply rejection at 1 kHz and 100 kHz
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=0
vdd vdd 0 dc {vdd} ac 1
isen vcm in dc {idc} ac 0

.control
set num_threads=1
op
let vcm_offset_mv = 1e3*(v(vcm)-v(vdd)/2)
set offset_figure = "vcm_offset_mv = $&vcm_offset_mv"

* drive the supply alone
ac dec 10 1k 100k
let supply = mag(v(out))/mag(v(vdd))
meas ac supply_1k find supply at=1k
meas ac supply_100k find supply at=100k
set supply_low = $&supply_1k
set supply_high = $&supply_100k

* the same against VCM, which the next stage references, VINT's share of it and VCM itself
let differential = mag(v(out)-v(vcm))/mag(v(vdd))
let integrator = mag(v(xdut.vint)-v(vcm))/mag(v(vdd))
let mid = mag(v(vcm))/mag(v(vdd))
meas ac differential_1k find differential at=1k
meas ac differential_100k find differential at=100k
meas ac vint_vcm_1k find integrator at=1k
meas ac vcm_1k find mid at=1k
meas ac vcm_100k find mid at=100k
let psrr_vcm_1k_db = 20*log10(differential_1k)
let psrr_vcm_100k_db = 20*log10(differential_100k)
let vcm_1k_db = 20*log10(vcm_1k)
let vcm_100k_db = 20*log10(vcm_100k)
set vcm_figures = "psrr_vcm_1k_db = $&psrr_vcm_1k_db"
set vcm_figures_high = "psrr_vcm_100k_db = $&psrr_vcm_100k_db"
set integrator_figure = "vint_vcm_1k_v_per_v = $&vint_vcm_1k"
set mid_figure = "vcm_1k_db = $&vcm_1k_db"
set mid_figure_high = "vcm_100k_db = $&vcm_100k_db"

* drive the sensor alone for the transimpedance
alter vdd acmag=0
alter isen acmag=1
ac dec 10 1k 100k
let z = mag(v(out))
meas ac z_1k find z at=1k
meas ac z_100k find z at=100k

* report
let psrr_1k_db = 20*log10($supply_low)
let psrr_100k_db = 20*log10($supply_high)
let psrr_1k_na_per_v = 1e9*$supply_low/z_1k
let psrr_100k_na_per_v = 1e9*$supply_high/z_100k
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1k_na_per_v = $&psrr_1k_na_per_v"
echo "psrr_100k_na_per_v = $&psrr_100k_na_per_v"
echo "$vcm_figures"
echo "$vcm_figures_high"
echo "$integrator_figure"
echo "$mid_figure"
echo "$mid_figure_high"
echo "$offset_figure"
.endc
.end
