* vcm_startup: mid-rail start-up on a supply ramp and on enable
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vcm.spice
.param ramp=1m
.param enable_at={ramp+3m}
.csparam ramp_end={ramp}
.csparam enable_high={ramp+3m}
.csparam enable_low={ramp+2m}

* supply ramp from zero with EN high, then EN low for 1 ms; with ramp=0 the supply is steady and
* EN is low from the operating point until 3 ms
vdd vdd 0 pwl(0 {vdd*(ramp==0)} {max(ramp,1u)} {vdd})
venable enable 0 pwl(0 {ramp>0} {ramp+2m} {ramp>0} {ramp+2m+1u} 0 {ramp+3m} 0 {ramp+3m+1u} 1)
ben en_drive 0 v=v(vdd)*v(enable)
ren en_drive en 1k

* reference current as in the channel
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg

* mid-rail with the channel's load: sensor, amplifier inputs and gate filters
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm vrefl vrefh rep rep vdd 0 vcm
cload vcm 0 20p
.save v(vdd) v(vcm) v(iref_pin) i(vdd)

.control
set num_threads=1
let stop = enable_high+0.5m
tran 1u $&stop 0 1u
let error = abs(v(vcm)-v(vdd)/2)
let reference = 10u+(v(vdd)-v(iref_pin))/10Meg
let supply = -i(vdd)-reference

* largest error once the supply is above 2.5 V, up to EN falling
if ramp_end > 0
  meas tran supply_up when v(vdd)=2.5 rise=1
  let tracked = error*(time gt supply_up)*(time lt enable_low)
  let vcm_track_mv = 1e3*vecmax(tracked)
  echo "vcm_track_mv = $&vcm_track_mv"
  let window_start = enable_low-0.1m
  meas tran current avg supply from=$&window_start to=$&enable_low
  let supply_ua = 1e6*current
  echo "supply_ua = $&supply_ua"
end

* block current with EN low
let window_start = enable_high-0.1m
meas tran idle avg supply from=$&window_start to=$&enable_high
let supply_off_ua = 1e6*idle
echo "supply_off_ua = $&supply_off_ua"

* time after EN rises until VCM stays within 0.15 V of half the supply, and the error at the end
let outside = (error gt 0.15)*(time gt enable_high)
let last = vecmax(outside*time)-enable_high
let vcm_settle_us = 1e6*last*(last gt 0)
echo "vcm_settle_us = $&vcm_settle_us"
let vcm_end_mv = 1e3*error[length(error)-1]
echo "vcm_end_mv = $&vcm_end_mv"
.endc
.end
