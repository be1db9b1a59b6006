* noise: input-referred current noise at 100 kHz
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=1e-8
vdd vdd 0 {vdd}
isen vcm in dc {idc} ac 1

.control
set num_threads=1
op
noise v(out) isen lin 1 100k 100k 1

* refer to the input
setplot noise1
let in_fa = inoise_spectrum*1e15
echo "in_fa = $&in_fa"

* keep every source for the block shares
set filetype=ascii
write noise_contributions.raw

* sweep the input-referred spectrum
noise v(out) isen dec 10 1k 10Meg

* Step back from the integrated noise to the spectrum by position, because the
* plot's number depends on the analyses that ran before it.
setplot previous
let in_spectrum = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt in_spectrum
.endc
.end
