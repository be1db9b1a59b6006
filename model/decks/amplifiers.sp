* amplifiers: ota_int open loop, input capacitance and C_F
vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10Meg
ren vdd en 1k

* bias and mid-rail as in the channel
xbias iref_pin en ib_int ib_diff ib_vcm ib_rst vdd 0 bias
xvcm ib_vcm vcm vcm vrefl vrefh rep rep vdd 0 vcm

* integrator amplifier in the core, its loop opened by an inductor
xcore in plate amp sense vcm inp_drive vrefl vrefh ib_int ib_rst vdd 0 intcore
vdrive_int inp_drive vcm dc 0 ac 0
lopen_int amp in 1g
cground_int in ground_int 1
vground_int ground_int vcm dc 0
iinject vcm in dc 0 ac 0
vplate plate vcm dc 0 ac 0
vsense sense vcm dc 0

* hold the reset gate node at the replica's level, because with the reset loop open it has no level
* of its own
ehold $GATE hold_offset $REPLICA 0 1
vhold hold_offset 0 dc 0
cload_int amp 0 11p
rload_int amp vcm 1Meg

.control
set num_threads=1
set wr_singlescale
op

* supply current less the reference, reference pin
let reference = 10u+(v(vdd)-v(iref_pin))/10meg
let supply = -i(vdd)-reference
let iref_ohm = v(iref_pin)/reference
echo "supply_a = $&supply"
echo "iref_ohm = $&iref_ohm"

* open-loop gain
alter @vdrive_int[acmag]=1
ac dec 20 10 1g
wrdata amplifiers_open.txt mag(v(amp))
alter @vdrive_int[acmag]=0

* capacitance at IN with the integrator open and VINT's plate held
alter cground_int = 1e-18
alter @iinject[acmag]=1
ac lin 1 100k 100k
let cin_total = imag(1/v(in))/(2*pi*100k)
echo "cin_total_f = $&cin_total"
alter cground_int = 1
alter @iinject[acmag]=0

* C_F from the plate
alter @vplate[acmag]=1
ac lin 1 100k 100k
let cf = abs(imag(i(vground_int)))/(2*pi*100k)
echo "cf_f = $&cf"
.endc
