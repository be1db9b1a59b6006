* trim: 100 kHz transimpedance at every trim code
.include $ROOT/cells/intcore.spice
.include $ROOT/cells/differentiator.spice
.include $ROOT/cells/abbintdiff.spice
.include $ROOT/benches/channel.inc
vdd vdd 0 {vdd}
isen vcm in dc 0 ac 1

.control
set num_threads=1

* keep the results in the const plot, which survives destroy
setplot const
let gains = vector(8)
let code = 0

* set the pins for each code, then operating point and one AC point
* Old plots are destroyed before each run, so a failed analysis leaves no v(out) to read.
while code le 7
  let bit2 = code ge 4
  let bit1 = (code-4*bit2) ge 2
  let bit0 = code-4*bit2-2*bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim1[gain] = $&bit1
  alter @etrim0[gain] = $&bit0
  destroy all
  op
  ac lin 1 100k 100k
  let gain = mag(v(out))/1e6
  let gains[code] = gain
  echo "gain_code{$&code}_mohm = $&gain"
  let code = code+1
end

* leave every pin open, where the cell's pulls must give code 4
alter rtrim2 = 1e12
alter rtrim1 = 1e12
alter rtrim0 = 1e12
destroy all
op
ac lin 1 100k 100k
let gain_open = mag(v(out))/1e6
let open_error = 100*abs(gain_open/gains[4]-1)
echo "gain_open_mohm = $&gain_open"

* find the smallest and largest step between adjacent codes
let step = 100*(gains[1]-gains[0])
let step_min = step
let step_max = step
let code = 1
while code le 6
  let step = 100*(gains[code+1]-gains[code])
  if step lt step_min
    let step_min = step
  end
  if step gt step_max
    let step_max = step
  end
  let code = code+1
end

* pick the code nearest 1 MOhm
let best = 0
let code = 1
while code le 7
  if abs(gains[code]-1) lt abs(gains[best]-1)
    let best = code
  end
  let code = code+1
end
let best_gain = gains[best]

* report
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
echo "trim_best_code = $&best"
echo "trim_best_mohm = $&best_gain"
echo "trim_open_error_pct = $&open_error"
.endc
.end
