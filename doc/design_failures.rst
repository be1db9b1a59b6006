Design failures
===============

Each entry is a design that did not work on its first simulation, with the cause and the fix now
in the cells. Figures of single blocks come from sizing benches of that block alone, run on
2026-12-20 at the corner named and not kept in the project. Figures of the channel come from the
project's benches named beside them.

Reset loop sign
---------------

The planned reset branch had its NMOS sink and PMOS source at the rails (common source), driven
from the attenuator tap through the integrating capacitor. A rising electrode current lowers VINT
and the tap, the gates follow through the capacitor, and the sink then conducts less, so the
proportional path is positive feedback. A capacitor cannot invert, and an inverter at the gates
would bring back the unity-gain noise that the structure avoids. The fix turns both devices round:
their sources sit at IN, the NMOS drain at VDD and the PMOS drain at VSS. A falling gate now sinks
more, so the non-inverting tap has the right sign. The class-AB level shift became a source
follower and a PMOS diode carrying 40 nA, which also sets the quiescent current translinearly.
``servo`` at tt gives 78 to 83 degrees at -10, 0 and +10 nA (signoff run of 2026-12-20).

Integrator amplifier bandwidth
------------------------------

The first ota_int (Cc = 3 pF, Rz = 1.5 kOhm) reached only 64 MHz GBW at ss_hot and crossed unity
at 51 MHz into its 11 pF load, because the nulling zero sat near 40 MHz, above the output pole,
and did not cancel it. Cc was cut to 2.6 pF and Rz raised to 2 kOhm to put the zero on the output
pole. GBW at ss_hot rose to 74 MHz with at least 70 degrees of margin (open-loop sizing bench).

Differentiator amplifier bandwidth
----------------------------------

The first ota_diff (Cc = 1.2 pF, Rz = 2 kOhm) gave 82 MHz GBW but crossed unity at only 47 MHz at
ss_hot, for the same reason. Cc = 1 pF, Rz = 5 kOhm and a 200 uA second stage give 98 MHz and
80 MHz at 312 uA (open-loop sizing bench).

Supply current with the bias off
--------------------------------

A first check of the amplifiers with no bias current read -4.8 uA of supply current at ss_cold.
With every node floating at -40 C the operating point failed gmin and source stepping, and
ngspice fell back to a transient operating point that was wrong. A supply-ramp transient, or an
operating point with ``rshunt=1e12``, reads 5 nA or less. Supply currents with a block off are
taken from a transient.

Reset boost limit cycle at power-up
-----------------------------------

The first boost gave 100 nA into the 30 pF gate node once VINT left the 0.2 VDD to 0.8 VDD
window, and the gate node started at VSS with the supply. In ``function`` at tt with +10 nA the
boost ramped the gate for 0.5 ms, and VINT then swung from rail to rail with a 0.5 ms period and
never settled. While VINT is railed the integrator is saturated and IN drifts by hundreds of
millivolts, so the boost keeps ramping the gate long after the reset current has reversed. The
fix has two parts. A replica of the class-AB follower (400 nA, source at VCM) precharges the gate
node through a PMOS switch for the first 0.3 ms after the bias arrives, so the gate starts within
about 70 mV of any operating point. The boost was then cut to 10 nA, which moves the gate by less
than the proportional path does across the window. ``function`` at tt now settles in 1.6 ms with
+10 nA and 3.2 ms with -10 nA (signoff run of 2026-12-20).

Weak precharge replica
----------------------

The first precharge replica carried the 40 nA of the level shift, and through the switch it
could charge the 30 pF gate node at only 1.3 mV/us, so the gate was still 1 V low when the switch
opened. The replica now carries 400 nA in a device ten times wider, which keeps its gate-source
voltage and charges the node in about 0.2 ms.

Mid-rail buffer topology
------------------------

A single-stage OTA as the VCM buffer needs about 3.3 mS for 5 nV/rtHz and 300 Ohm, which is over
300 uA against the 200 uA budget. The vcm block uses a super source follower instead: one 100 uA
NMOS (1600/2 um) sets the noise, a shunt PMOS closes a local loop that sets the output impedance,
and a 1/10 replica with a small servo amplifier holds the DC level at the divider midpoint.

Mid-rail output impedance
-------------------------

The follower's gate-drain overlap coupled the swing at its drain into the filtered gate, so the
gate tracked VCM at 0.8 and the output impedance stayed near 100 Ohm. Widening the shunt PMOS from
16 um to 100 um, at 30 to 40 uA, cut that swing, and the impedance fell to 44 to 61 Ohm at
100 kHz over the four corners (ac sizing bench of vcm alone).

Mid-rail bias-line noise
------------------------

The mirror that sets the follower current copied the reference noise, and the first gate filter
(2 MOhm into 5 pF) added 2 nV/rtHz of its own. A separate reference branch with 0.5 V across the
source resistors and a 15 pF gate-capacitance filter removed both.

Two netlist slips in vcm
------------------------

An NMOS used as a capacitor had drain and gate swapped (the kit's port order is d g s b). The
per-device noise breakdown showed that it filtered nothing and added 3 nV/rtHz. The replica was
first sized 1/40 instead of 1/10, because ``w`` is the total width when ``ng`` is given, which
gave a 60 mV offset at VCM.

Mid-rail power-up
-----------------

The 150 to 200 us filter time constants took 2 ms to settle to 1 mV, so a timed bypass shorts the
three filters for 60 to 100 us after IB appears. A PMOS bypass with its well at VDD barely
conducted at ss_cold, and one with its well on VCM broke the operating point of the channel, so
VCMF uses an NMOS switch. Bypass switches driven by the weak timer node then made gmin stepping
fail and left the block half started, so the switches now close only on a start node whose
pull-up is weaker than the timer's.

Mid-rail block with IB stopped
------------------------------

The charge held on the filter capacitor kept the follower alive with IB stopped, and the shunt
PMOS sourced about 0.8 uA at ss_cold. A limiter gated by IB and an idle reset of the follower gate
fixed it. The check is a transient, because the DC solution in that state is not physical. On EN
rising VCM then jumped to 2.5 to 3.5 V because the shunt turned on before its drive node was
pulled up. Grounding the follower gate while idle makes re-enabling behave like power-up.

Operating point of the whole channel
------------------------------------

At ss_cold the operating point of the whole channel failed gmin and source stepping, even with an
ideal mid-rail, and ngspice fell back to a transient operating point that left VINT at the rail.
The gate nodes of the reset loop carry a few nanoamperes at impedances of tens of gigaohms, where
the sub-threshold slope at -40 C is about 55 mV per decade. Every configuration now sets
``rshunt=1e13`` and ``itl1=500``. A 10 TOhm shunt puts at most 0.3 pA on a gate node, which moves
VINT by about 1 mV through the 10 nS integral path, and the operating point then converges at all
four corners.

Bench measurement errors
------------------------

Two first versions of the benches measured wrongly. The first ``thd`` took an FFT of 2001 points,
which ngspice pads to 2048, and then a Fourier sum that counted the end point twice; both leak the
fundamental into the harmonic bins and read -35 dB and -66 dB where the waveform holds about
-93 dB (``thd`` at tt). The bench now sums over exactly ten periods on a uniform 10 ns grid with
the end point dropped and the mean removed. The first ``function`` ended its settling window at
4.7 ms, so a channel still outside 0.25 V at the tone would have read 4.7 ms and passed the 5 ms
limit. The tone now starts at 5.2 ms, and ``recovery`` holds each step for 6 ms, so an unsettled
channel reads above the limit.

Precharge timed from the bias
-----------------------------

The first precharge closed its switch for 0.3 ms after the bias arrived. With a supply ramp of 1 or
2 ms and 10 nA flowing, the timer ran out while the supply was still low, the gate node was left
about 1 V under its level, and VINT had not settled 5.2 ms after the ramp, with IN up to 1 V away
from VCM (``function`` at tt with ``ramp`` of 1 and 2 ms, 2026-12-20). The timer was removed. A
window comparator now watches the gate node against the quiescent replica, and the precharge acts
only while the gate is outside that window, so it acts at whatever point of a ramp or an enable
sequence the gate is lost.

Precharge switch in the operating point
---------------------------------------

The first state-driven precharge closed a PMOS switch from the replica to the gate node while the
comparator saw the gate outside its window. The circuit had one operating point, but ngspice
failed gmin and source stepping at ss_cold with -10 nA, and, once the switch was made weaker, at
ss_hot with -10 nA, and fell back to a transient operating point with the bias not started. The
switch was replaced by two bounded sources of 400 nA, one pushing the gate up while it is below the
window and one pulling it down while it is above. The operating point then converged at all four
corners with -10, 0 and +10 nA (operating-point sizing deck, 2026-12-20).

Retriggered precharge to the replica
------------------------------------

A version that let the comparator restart a 0.3 ms timer, which held the gate at the replica level,
fought the loop: the gate was pulled back to the replica each time the proportional path swung it
out of the window, IN sat up to 0.85 V from VCM, and settling exceeded 5.2 ms at ss_hot with
+10 nA (``function``, 10 us and 1 ms ramps, 2026-12-20). The precharge now stops at the window edge
and leaves the rest to the boost and the loop.

Window threshold
----------------

A 48:1 pair on the low side put the lower threshold at -147 mV at ss_hot, 62 mV under the gate
level that +10 nA needs, and a 10 us ramp at ss_hot with +10 nA settled in 4.94 ms. Both pairs are
now 24:1 (about n U_T ln 24, from +-77 mV at ff_cold to +-121 mV at ss_hot), and the same case
settles in 2.1 ms. The worst of the 24 ramp cases is 4.19 ms (ss_cold, +10 nA, 1 ms ramp). The
settling that remains is set by the loop's zero (about 2 ms), which any overshoot of VINT must
decay through.

Supply current with EN low
--------------------------

The enable bench read 7.7 uA (+10 nA) and 17.9 uA (-10 nA) of supply current at tt 1 ms after EN
fell. EN switched off the NMOS mirrors only, so the PMOS bias lines of the amplifiers and the reset
block floated down and their output devices conducted more as the lines leaked. PMOS switches on
EN now hold every PMOS bias line at VDD while EN is low, which gave 0.3 uA at tt but still 2.5 uA
at ss_hot. There the unbiased high-side comparator output of the reset precharge drifted to
mid-supply and its inverter conducted from rail to rail. The inverter's pull-down is now starved
by a 20 nA source from the block's NMOS bias line, and the supply current with EN low is 12 nA at
ss_hot with -10 nA (``enable``, 2026-12-20).

Operating point after the loop-filter mirrors grew
--------------------------------------------------

Making the loop filter's output mirrors eight times larger (5.6/28 um, design review A4) cut the
spread of VINT's offset from 82 mV to 34 mV (sigma, 20 samples at ff_cold), but ngspice's direct,
gmin and source steps then failed at ff_cold and in several mismatch samples at ss_cold and
ff_cold, and the built-in fallback, a 10 us transient, left the mid-rail buffer half started (VCM
at 0.5 V). The same deck converged with an ideal mid-rail or with the small mirrors. The longer
channels raise the already huge DC gain of the reset loop at nanoamperes, which the Newton steps
cannot follow. Every configuration now sets ``rshunt=1e12`` (in place of ``1e13``) with
``gmin=1e-13``, which lets source stepping through more often and moves VINT by about 10 mV, and
sets the last fallback to a 12 ms power-up transient, which reaches the physical steady state. In
132 runs of ``ac`` at ff_cold and ss_cold with -10, 0 and +10 nA and 20 mismatch samples, 44
needed that fallback (then with a 1 us step) and every one converged, with VINT within 132 mV of
VCM (``signoff sim ... ac --schematic --samples 20``, 2026-12-20). The first clean-clone
``.ci/run`` then stopped one of its 16 fallbacks with "timestep too small" (``ac``, ff_cold,
+10 nA, mismatch sample 8). All 16 passed with a 500 ns step and with a 2 us step (each operating
point rerun alone, 2026-12-20), so the configurations use ``optran 1 1 1 500n 12m 0``, about 80 s
for each fallback. The row ``vint_offset`` would show a run whose operating point had not settled,
because its VINT would sit far from VCM. In the failing sample, removing only the vcm block's
bypass switch between VCM and VCMF (or the one in its input filter) also let the direct steps
converge, which points at the timed start-up logic of that block (design review A5) as the part
that the Newton steps cannot follow.

Settling after the window was centred
-------------------------------------

Centring the precharge window (design review A3) moved the lower window edge 61 mV below the gate
level that +10 nA needs at ss_hot, where it had been 36 mV below. The gate now lands further from
its level after a power-up or an enable, the boost drives VINT into a larger overshoot, and that
overshoot decays through the loop's zero. ``signoff run`` of the extracted core gave 4.93 ms for
``settle``, 5.00 ms for ``recovery`` and 5.07 ms for ``enable_wake``, all at ss_hot with +10 nA.
The loop filter's tail was doubled to 40 nA (a 1/5 um unit), which doubles the integral path's
gm and moves the zero from about 75 Hz to about 150 Hz. The reset loop's margin fell from at least
74 degrees to at least 65 degrees (``servo`` on the schematic at ss_cold, ff_cold and ss_hot,
-10, 0 and +10 nA), and the three figures became 4.05, 3.66 and 3.71 ms (``signoff sim`` of the
extracted core at ss_hot, 2026-12-20). The zero now sits above the plan's f_c(min)/4, which the
measured margin allows.

Trim range at the fast cold corner
----------------------------------

The first trim law, R_FD = 88 kOhm + 3 kOhm x code, covers -12 % to +9 % around code 4. At
ff_cold rppd is 10 % low and another 1 % low from the cold, so code 4 gives 0.884 MOhm and code 7
only 0.955 MOhm, 4.5 % short of 1 MOhm (``trim`` at ff_cold, 2026-12-21). The segments are now
3.6, 7.2 and 14.4 kOhm with 85.1 kOhm fixed, R_FD = 85.6 kOhm + 3.6 kOhm x code with code 4
still 100 kOhm, so code 7 reaches 0.977 MOhm at ff_cold. The steps are 3.0 to 3.3 % of 1 MOhm
there (design review T2 gives the reason for the step size).

Model recovery from a 10 nA step
--------------------------------

The first fitted model matched the transistors' 100 kHz gain within 0.02 dB at every corner, but
settled 0.64 ms sooner than the transistors after a 0 to +10 nA step at tt (the model bench,
2026-12-21). Three causes were found by running the model and the transistors side by side with
the gate node saved. The amplifier's soft output clamp drew microamperes 60 mV inside its limit, so
the model's VINT stopped at 0.27 V where the transistors reach 0.17 V. The internal amplifier
nodes now work at nanofarads, the clamp knee is 2 mV, and the limits come from a block run of
each amplifier driven open loop. The sink's gate reaches it through the level shift, whose
follower and diode carry 40 nA, so under slew it lags the source's gate by their 1/gm. The model
adds that resistance to the sink's gate filter. The window precharge switched over 5 mV, so
6 nA of its 400 nA pushed the gate up while the gate was still 21 mV inside the window, where the
transistors' comparator gives nothing. Its edge is now 1 mV wide. The error at tt fell to
0.28 ms (clean-clone sign-off, 2026-12-21). At ss_hot the model still settles 1.39 ms sooner
(2.22 against 3.61 ms in the same run): the waveforms
agree to within 0.1 V for 1.9 ms, and then the transistors' third lobe crosses 0.25 V where the
model's stays below it, because the low boost sits at its threshold in the second lobe. A lag of
30 to 60 us on half of the loop filter's output, for the slow PMOS output mirror, was tried and
made the ss_hot error larger, so it was not kept.

When the precharge was tied to the boosts, the boosts were fitted from a block run in place of
their nominal thresholds and widths: the reset block's VINT input is swept from mid-supply to
either rail with the gate node held at the replica and 0.3 V either side, which gives each boost's
current, threshold and width and each precharge's current. With the gate first held by a voltage
source against the replica node itself, the pull-down read 10 nA in place of about 360 nA, because
the replica's 20 nA diode was part of the hold and the held pair sank to 0.2 V. The hold is now a
controlled source that follows the replica without loading it. The class-AB ramp of the reset run
was also too fast for ss_hot with the new cells: VINT reached the high boost's threshold during
the ramp, and the gate level stopped rising with the current. With the old 8 ms ramp the model
settled within 0.52 ms of the transistors at tt and 0.17 ms at ff_cold. With a 12 ms ramp every
corner fits, and the model settles within 0.17 to 0.71 ms of the transistors at ss_hot, ss_cold
and ff_cold but 1.53 ms sooner at tt, where its third lobe stays inside 0.25 V while the
transistors' reaches -0.59 V (``make check``, 2026-12-21). This is the fifth recorded attempt at
the row, which stays in ``signoff/pending``. The gate node's capacitance was checked against the
model on the way: 32.9 pF from an AC run of the held gate at ss_hot against 33.1 pF in the card.

Class-AB fit from a DC sweep
----------------------------

The reset block run first swept the electrode current from 0 to +10 nA and from 0 to -10 nA with
``dc``. At ff_cold the second sweep failed every Newton method, even in 0.5 nA steps, and each
point fell back to the 12 ms transient operating point, so the run took over 4 minutes and still
timed out (the model bench at ff_cold, 2026-12-21). The block run is now one transient: the
current ramps to +10 nA, holds, and falls slowly to -10 nA over 8 ms, and the fit takes the reset
current as the sensor current less the current into C_F at 21 points of the falling ramp. Its
first point is the operating point, so it needs one fallback at most.

Supply rejection of the channel
-------------------------------

With the electrode on VCMF and the sensor's return on VCM, (OUT - VCM)/VDD was -27 to -31 dB
(``psrr``, 2026-12-21). Tying ota_int's + input to VCM took the 100 kHz figure to -54 dB at tt
but left -32 dB at 1 kHz, where VINT - VCM still moved 5 V/V. A sweep from 10 Hz showed VINT's
ripple rising with frequency up to a peak of 15 V/V near 250 Hz, the reset loop's band-pass, so
the disturbance sat inside the reset loop rather than at the amplifier's input (IN - VCM moved
only 0.5 mV/V). It had three parts, each found by giving one group of devices a quiet supply on
the schematic at tt.

- The gate filters' capacitors returned to VSS while the electrode moved with VCM. They now
  return to VCM, which gave -39 dB at 1 kHz.
- VCM itself followed VDD by 0.30 V/V at 1 kHz. The rebuilt mid-rail block (a PMOS follower
  whose drain node sits on VSS, behind 22 MOhm and 60 pF sections) brought that to 0.004 to
  0.010 V/V with two sections, which gave -54 dB at tt with no DC input but only -57 dB at
  ss_cold with -10 nA, where the source device conducts and its body effect turns VCM's
  movement into current. A third section brings VCM/VDD to 0.0004 to 0.0009 V/V at 1 kHz.
- The source device xmn and the level-shift follower xmf, both 1 um long with their drains on
  VDD, change their sub-threshold current with the supply through drain-induced barrier
  lowering. Giving only xmn's drain a quiet supply halved VINT's ripple. With two filter sections,
  lengths of 4, 8 and 16 um for all three left -57.3, -59.0 and -59.8 dB at -10 nA, worst corner
  each. The source device is now four of the follower's 4/4 um units, two in parallel and two in
  series (8 um of series length), and the follower and the replica xmrep that must match it are
  4 um long, at the same W/L ratio of 13:1. With three sections, 4 um for all three left
  -60.6 dB at ss_cold and -10 nA, and the two by two source device -64.2 dB (both on the
  schematic).

With all three parts the 1 kHz figure is -62.4 dB at worst (ss_cold, -10 nA) on the extracted
core (``make check``, 2026-12-21). At 100 kHz ota_int's own
tail current was the remaining path (next two entries).

Integrator bias filtered against VDD
------------------------------------

The first fix for the integrator's supply rejection filtered the gate line of ota_int's PMOS
sources against VDD (1 MOhm of rppd and a 4.6 pF PMOS capacitor). (OUT - VCM)/VDD at 100 kHz fell
from -57.5 dB to -37.1 dB at ss_hot, because the resistor's substrate capacitance ties its body to
VSS, so the filtered node moved 2.5 % of the ripple against VDD. The filter now sits on an NMOS
copy of IBIAS, referred to VSS, which feeds a PMOS diode for the sources (``psrr``, ss_hot,
schematic, 2026-12-21).

Noise of the bias filter
------------------------

With the sink at L = 2 um, the 2 MOhm filter resistor's noise, passed by the sink's transconductance
into the tail and through the input pair's gate capacitance into IN, added 25 fA/rtHz at the
input, and the input noise with no DC rose from 74.2 to 76.3 fA/rtHz at ss_hot. The sink and its
NMOS diode now run at L = 8 um, which lowers their gm per amp, and the figure is 72.6 fA/rtHz
(``noise``, ss_hot, schematic, 2026-12-21).

Operating point without the transient fallback
----------------------------------------------

With ngspice's transient fallback switched off, ``ac``, ``noise``, ``thd``, ``dcsweep`` and
``loops`` failed their operating points at ff_cold and ss_cold (``signoff sim ... --schematic``,
2026-12-21). In a failing ``noise`` deck at ss_cold, removing either the mid-rail block's timed
bypass switches or the reset block's precharge switches let dynamic gmin stepping converge, and
simulator options (more gmin or source steps, another rshunt or gmin, a longer itl1) did not. The
mid-rail block was rebuilt without a timer, and the reset precharge became a mirror of the boost,
so that it carries no current in any state near the solution. Every bench then solved directly at
every corner. The model bench's block runs needed two more changes: the open-loop deck held the
reset gate node at the replica's level, which it otherwise lacked with the reset loop open, and
ota_diff's open-loop run moved to a deck of its own, because at ss_cold the two amplifiers in one
deck defeated gmin and source stepping while each alone converged.

Settling behind the slower mid-rail filter
------------------------------------------

With the third filter section, ``settle`` over 8 mismatch samples at ss_hot, +10 nA and a 1 ms
ramp read 5.5 ms in three samples, that is, never within 0.25 V (``signoff run`` of the extracted
core, 2026-12-21). The mid-rail window released the filter about 0.1 V from its level, and the
three sections then closed that gap with a time constant near 8 ms. While VCM drifts, the reset
gates must follow it n times over because of the source device's body effect, and the loop
filter's integral path supplies that charge only with an offset at its input, 41 times larger at
VINT. With a sample's own offset of about 0.1 V, VINT sat 0.25 to 0.28 V from VCM for several
milliseconds. The window comparator's ratio is now 4:1, so it releases the filter about 50 mV from
its level, twice the 4 mV by which the shifted filter output and the servo output differ at the
operating point. The worst sample then settles in 3.8 ms, and every nominal case in 3.7 ms
(``signoff sim ... settle``, 2026-12-21).

Precharge mirrors at the diodes' leakage
----------------------------------------

The first precharge that followed the boost mirrored each boost diode 20 times. With the boost
off, the high-side diode still carried its pair's junction leakage and the simulator's rshunt,
a few picoamperes, and the mirror put 0.22 to 0.25 nA onto the gate node. That held VINT 0.26 to
0.50 V from VCM with +30 nA flowing, where the gate sits below the comparator's window and the
precharge switch is closed (``ac`` at every corner with +30 nA, 2026-12-21). A 2.5 nA bleed beside
each boost diode now takes that leakage, so the mirrors stay off until the boost really conducts,
and the offset is 15 to 42 mV (row ``dc_range``).

Mid-rail start-up
-----------------

Four versions of the new mid-rail start-up failed on the schematic before the one in the cell
(``vcm_startup`` and ``function``, 2026-12-21).

- A sink driven straight from a filtered mirror added 5 nV/rtHz of gate-filter noise at VCM. The
  sink and its reference are now degenerated by rppd.
- With only a slow filter on the sink's bias, the sink had no current at enable, the shunt held
  VCM low and the filter node was driven to VDD. A second 24:1 window bypasses that filter while
  it lags its reference.
- Window tails of 1 uA put the comparator pairs into moderate inversion, where they tripped far
  beyond n U_T ln 24 and the pull-down barely switched on. The tails are 0.5 uA.
- A window that compared VCM with the divider tap failed on fast ramps, because below about 2 V
  of supply the follower clamps VCM near 0.96 V and the comparator drove the filter to 0 V. The
  window now compares the filter's output with the servo's output, each shifted by an alike
  follower.

Integrator bias resistor in the layout
--------------------------------------

The 40 kOhm rppd of ota_int's new bias chain was first drawn with three bends and failed LVS by
1.8 % in length, because Magic counts 1.18 um of length per bend where the model's bend correction
is 0.73 um. It is drawn with one bend, which stays within the tolerance (``signoff run
signoff/intcore.toml``, 2026-12-21).

Mid-rail window after extraction
--------------------------------

The drawn mid-rail block ran in a limit cycle once it was extracted. After a 10 us supply ramp,
VCM swung between 1.0 and 2.1 V with a period of 10 to 35 us and never settled, so VINT stayed
railed (``function`` and ``vcm_startup`` with ``ramp=1e-5`` at tt, 2026-12-21). The schematic
settled in 2.4 us. The window comparators' output nodes carry about 0.25 pF of route capacitance
in the 0.7 mm block, and their 0.5 uA tails slewed those nodes in about a microsecond, while the
40 uA precharge moved the 60 pF filter capacitors at 0.67 V/us. The precharge therefore carried the
filter far through the 50 mV window before the comparator turned it off, and then the opposite
side pulled it back. The tails are now 2 uA and the precharge 10 uA, so the overshoot is a small
part of the window. VCM settles within 0.15 V in 2.9 us after a 10 us ramp (was 500 us, that is,
never within the run), and the row ``vcm_wake`` reads 2.6 to 2.8 us.

Loop filter offset
------------------

The row ``vint_offset`` read 139 mV against 150 mV over its 20 fixed samples, but only by the
draw. With the bias block extracted, its devices changed the order of the mismatch draws and one
sample read 227 mV (``ac`` at tt, 2026-12-21). A sweep of 120 seeds of the operating point gave
0.62 mV mean and 1.34 mV sigma at the attenuator tap, so 26 mV and 56 mV at VINT and about
190 mV at three sigma. The kit gives 7 mV um of threshold mismatch for the HV NMOS and 4.5 mV um
for the HV PMOS, and the weak-inversion mirror chain of the loop filter (diodes, outputs and the
PMOS load) carried most of it. A first fix made the pair 56/14 um, the diodes 50 units of
2.4/12 um, the outputs 22.4/56 um and the PMOS load 11.2/56 um, with every current and the 1:25
ratio kept, and brought the tap's sigma to 0.56 mV. Its larger diode, output and load capacitances
slowed the fd and fm nodes and cost the loop 7.5 degrees at ff_cold (``servo``), and the loop's
peaking near 1 kHz then raised ``psrr_vcm_1k`` at ss_cold with -10 nA from -62.4 to -59.9 dB,
over its limit (``make check`` of 2026-12-21). Runs of the schematic at that case showed the diodes
and outputs to cost 1.5 dB and the load 0.3 dB, while the pair cost nothing. The cell keeps the
56/14 um pair and uses 25 diode units of 2.4/12 um, 11.2/56 um outputs and the old 5.6/28 um load.
A sweep of 100 seeds on the schematic gives 0.85 mV sigma at the tap, 36 mV at VINT and 123 mV at
three sigma, and the extracted channel reads 84 mV over the row's 20 samples and -60.9 dB at
ss_cold (``ac`` at tt and ``psrr`` at every corner, 2026-12-21). The reset block grew from 207.8 to
267.8 um in height.

Bent wide resistors in LVS
--------------------------

Resistors of 2 um width drawn with bends failed LVS: ota_diff's nulling resistor read 40.14 um
against 38.31 um, and the bias block's 40 kOhm serpentine 339.2 um against 308 um. The LVS deck
counts each bend as 2 w + 0.18 um of length (4.18 um at w = 2 um), where the rppd model counts
2.35 um, so the error that stays below 1 % at w = 0.5 um grows to 5 to 10 % at 2 um. Bent wide
resistors are written in the schematics with the drawn stripe length and bend count (``l`` and
``b`` of the PCell), which simulates the same resistance as the old straight length
(``signoff run`` of the differentiator and bias configurations, 2026-12-21).

Mid-rail filter coupling in the layout
--------------------------------------

The first mid-rail layout ran the filter nodes f1, f2 and gin, and the servo output gr, side by
side in sorted track order for about 600 um. Each pair coupled 119 to 143 fF past its filter
section, about 0.2 % of 60 pF, which bypasses the section above a few kilohertz, and nd coupled
121 fF to nbf past the sink's bias filter. Every such net now runs between VSS shields in each
channel, with its spine kept apart from the others, and every coupling past a filter section is
2 fF or less (extraction of the drawn block, 2026-12-21).

Layout rules met in the new blocks
----------------------------------

- A single MIM may be at most 5625 um^2 (MIM.g), so each 60 pF of the mid-rail filter is 16 units
  of 50 um on one bottom plate.
- PMOS fingers of 20 um with a tap on one side only break the 20 um latch-up distance (LU.a). The
  mid-rail block draws them as 15 or 16 um fingers, with the schematic's ng changed and W kept.
- The summing node cannot leave the ring of dummy C_D units at the 1.2 um unit spacing, because
  TopMetal1 must stay 1.64 um from the dummies' plates. The right column of the ring opens by
  5 um above its fourth row for the exit.
- 41 fingers on one active of the bias mirror leave a drain strip with a single finger, so an off
  finger (gate on VSS) shares xmrst's strip, drawn and in the schematic.
- The larger reset loop filter left N+ more than 20 um from a tie (LU.b), and the new tap rows
  ended too close to the thick oxide's edge (TGO.a). Tap rows were added after the fifth diode
  row and above the outputs, 0.3 um inside the oxide.
- The top edge of ota_int's 100 um sink filter capacitor lay 21.5 um from the tap under the sink's
  VSS rail (LU.b, `make ties` of 2026-12-24 on the earlier layout). The kit's deck flags an N+
  shape only when all of it is beyond reach, so the signoff DRC passed it. A ptap bar now runs over
  the capacitor's gate bar, joined to the rail down the left edge, and `make ties` measures every
  part of N+ active on each drawn block.
