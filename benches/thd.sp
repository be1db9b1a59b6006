* thd: distortion at 100 kHz and 0.5 Vpp output
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
.param idc=0 peak=250n
vdd vdd 0 {vdd}

* tone in cosine phase from the operating point, so that the integrator carries no offset
bsen vcm in i={idc}+{peak}*cos(2*pi*1e5*time)*u(time-1p)
iprobe vcm in dc 0 ac 1
.option reltol=1e-5 method=gear
.save v(out)

.control
set num_threads=1

* set the tone for 0.5 Vpp at OUT from this run's gain at 100 kHz
op
ac lin 1 100k 100k
let peak_a = 0.25/mag(v(out))
echo "tone peak $&peak_a A"
alterparam peak = $&peak_a
reset

* settle 3 periods, keep 10 on a uniform 10 ns grid
tran 10n 130u 30u 50n
linearize v(out)

* Fourier sums of harmonics 1 to 7 over whole periods, end point dropped, mean removed
let last = length(time)-2
let window = v(out)[0,$&last]
let swing = window-mean(window)
let phase = 2*pi*1e5*time[0,$&last]
let harmonics = 0
let order = 1
while order le 7
  let cosine = mean(swing*cos(order*phase))
  let sine = mean(swing*sin(order*phase))
  let amplitude = 2*sqrt(cosine^2+sine^2)
  if order = 1
    let fundamental = amplitude
  else
    let harmonics = harmonics+amplitude^2
  end
  let order = order+1
end
let thd_db = 10*log10(harmonics)-20*log10(fundamental)
let out_vpp = 2*fundamental
echo "out_vpp = $&out_vpp"
echo "thd_db = $&thd_db"
.endc
.end
