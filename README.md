# abbintdiff

abbintdiff is the continuous-time current front end of one microelectrode impedance channel of a
cell-counting chip, in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim) on a 3.0 to 3.6 V supply from
-40 to 85 C. It holds the electrode at VCM, integrates the electrode current on C_F = 1 pF and
differentiates the integrator output with C_D = 10 pF into R_FD = 100 kOhm, so OUT is
VCM + 1 MOhm x i_in from 2 kHz to beyond 1 MHz. A continuous sub-threshold active-reset loop
returns up to +-10 nA of electrode DC current, so the integrator needs no reset switch.

```
                 +----------------------------- reset -----------------------------+
                 |  source-connected class-AB pair <-- gate filters <-- gm-C loop   |
                 |  (sub-threshold, sources at IN)     filter, boost,    <-- 1/41 <--+
                 |                                     window precharge             |
                 v                                                                  |
 sensor   IN ----+----------[ C_F 1p ]----------+                                   |
i_s || 5p        |                              |                                   |
 to VCM          +---(-)                        |                                   |
                      ota_int ------------------+-- VINT --+------------------------+
         VCM ----(+)                                       |
                                                       [ C_D 10p ]
                                                           |      +--[ R_FD 100k, trim ]--+
                                                           +------+--[ C_FD 0.9p ]--------+
                                                           +---(-)                        |
                                                                ota_diff -----------------+-- OUT
                                            VCM -----------(+)
 IREF -> bias (cascoded mirrors) -> every block    VDD/2 rppd divider -> 3 RC sections -> VCM buffer
```

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | electrode, held at VCM by the integrator |
| OUT | output | VCM + 1 MOhm x i_in, drives 10 pF |
| VCM | output | buffered mid-rail for the counter electrode (the sensor's return) and the next stage. Add no capacitor to VCM: its buffer is compensated for the sensor's return and the channel's own load, and a decoupling capacitor takes its phase margin below 45 degrees |
| IREF | input | 10 uA reference current, sunk by the IP |
| EN | input | high: on; low: every branch off and IREF held low |
| TRIM2, TRIM1, TRIM0 | input | static gain trim, R_FD = 85.6 kOhm + 3.6 kOhm x code, code 4 (100 kOhm) when the pins are open |
| VDD, VSS | supply | 3.0 to 3.6 V |

The electrode, the sensor's return and both amplifiers' non-inverting inputs sit on the one node
VCM, so VCM's noise and ripple appear across the sensor only through IN's own capacitance to
ground. Return the counter electrode to the VCM pin and reference the next stage to it.

## Mid-rail

A 1.2 MOhm rppd divider sets VDD/2. A replica servo with a PMOS input pair holds a one-twentieth
replica of the output follower at the divider's tap, and its output reaches the follower's gate
through three RC sections of 22 MOhm and 60 pF (120 Hz each), so VCM follows VDD by less than
0.001 V/V at 1 kHz. The output follower is a PMOS with its body on VCM whose drain node, shunt
device and compensation capacitor all sit on VSS, so the supply does not reach its gate-source
voltage. At 100 kHz VCM follows VDD by about 2e-4 V/V.

The filter would take milliseconds to follow a supply ramp, so a window comparator compares the
filter's output with the servo's output, each shifted up by an alike PMOS follower, and switches
10 uA onto every filter capacitor while the two differ by more than about n U_T ln 4. The
comparators run at 2 uA, so they turn the precharge off well within the window although their
output routes carry about 0.25 pF in the drawn block. A second
comparator shorts the sink's bias filter while it lags its reference. Both act on the state of the
filters, not on a timer, so a supply ramp of any length and every EN rising start them, and VCM is
within 0.15 V of VDD/2 a few microseconds after EN rises (row `vcm_wake`).

## Reset loop and acquisition

The reset loop senses VINT through a 1/41 rppd attenuator, integrates the tap's error in a gm-C
filter (a 40 nA PMOS pair whose output mirrors feed the gate node) and couples the tap straight to
the gate node through a 20 pF capacitor, which is the proportional path. The gate node drives a
source follower and a PMOS diode that set the quiescent current of the two sub-threshold reset
devices at IN translinearly, and each gate has its own 1 MOhm and 10 pF filter near 16 kHz, its
capacitor returned to VCM so that the gates follow the electrode when VCM moves. The source device
is four of the follower's 4/4 um units, two in parallel and two in series, and the follower and its
replica are 4 um long, because shorter devices let the supply on their drains move their
sub-threshold current.

The loop is too slow for large errors, so two mechanisms act outside its linear range. A boost
adds 10 nA into the gate node while VINT is outside 0.2 VDD to 0.8 VDD. A window comparator
compares the gate node with a replica of the follower at VCM (half the follower's current, which
centres the window on the gate levels of -10 and +10 nA) and precharges the gate node while it is
outside about n U_T ln 24 (77 to 126 mV over the corners). The precharge sources mirror the boost
diodes 20 times, so the precharge pushes only in the boost's direction and only while VINT is
outside its window. Inside that window the loop alone holds the gate, which lies beyond the
comparator's window above about 24 nA of DC input, so the channel holds +-30 nA (row
`dc_range`). The `range` bench sweeps the DC input from -30 to +30 nA and back, each point
starting from the one before, so a railed second state would show in one direction only (rows
`dc_range_sweep_up` and `dc_range_sweep_down`). Each boost diode has a 2.5 nA bleed in parallel, because the diode's junction leakage
mirrored 20 times would otherwise offset the gate node. A supply ramp of any length, an enable
toggle or a lost gate all rail VINT, which starts the boost and with it the precharge. While the
gate node is brought up, IN moves away from VCM: by up to 0.33 V after a 10 us supply ramp, 0.12 V
after a 1 ms ramp and 2 mV after a 10 ms ramp, measured from 0.2 ms after the ramp (`settle`,
figure `in_offset_mv`, every corner with +-10 nA, `make check` of 2026-12-21). The earlier
precharge, which pushed in either direction, kept it to 44 mV after a 10 us ramp at tt with
+10 nA (`function`, 2026-12-21), at the cost of the DC range.

## Gain trim

R_FD is split into a fixed 85.1 kOhm and segments of 3.6, 7.2 and 14.4 kOhm at the summing node,
each shorted by a PMOS switch (its body at VCM) while its pin is low. The 3.6 kOhm step puts the
best code within 2.3 % of 1 MOhm at every corner (row trim_best), and code 7 still reaches
0.977 MOhm where rppd is lowest (ff_cold). Each pin carries a 100 nA pull to code 4, mirrored from
ota_diff's bias, so open pins give the default gain and the pulls are off with EN low.

A pin never drives a switch gate directly. Each pin feeds an inverter on VDD, and that inverter
drives a second one that runs from VCM, so a switch gate sits at VSS while its pin is low and at
VCM (Vsg = 0, off) while it is high. A high pin carries the supply's ripple, and on the gate of an
off switch its overlap capacitance would put that ripple on the resistor taps.

## Supply rejection

(OUT - VCM)/VDD is held below -60 dB at 1 kHz and 100 kHz at every corner with -10, 0 and +10 nA
(bench `psrr`). With IN and the sensor's return on VCM, three paths were left, and each has its
fix:

| path | fix |
|---|---|
| VCM itself follows VDD, and the reset devices' body effect turns that into electrode current | three filter sections and the PMOS follower above |
| the supply on the drains of the reset source and the follower moves their sub-threshold currents | 8 um of series length in the source device, 4 um in the follower and its replica |
| ota_int's tail current follows VDD, and the input pair's 2.2 pF to IN passes TAIL's movement through C_F | a cascoded tail fed from a PMOS diode at 40 uA, which an NMOS copy of IBIAS filtered near 16 kHz against VSS sinks |

The bench drives IREF from 10 uA with 10 MOhm in parallel to VDD, so the reference current itself
moves 1 % per volt of supply. `doc/design_failures.rst` gives the steps that found each path.

## Operating point

Every bench finds its operating point by Newton, gmin or source stepping at every corner and
mismatch sample, and the configurations switch ngspice's transient fallback off, so a failed
operating point fails its run. No nodeset is needed. The parts that defeated gmin stepping were a
timed start-up switch in the mid-rail and the reset precharge driven from an always-on source.

## Model

`model/abbintdiff.va` is a Verilog-A model of the whole channel with the IP's ports, compiled by
OpenVAF (`make model`). The `model` bench fits it at each corner from block runs of the same
extracted netlists (the core's passives, the differentiator's network at every code, both
amplifiers open loop, their output ranges, the reset devices' class-AB law from a slow ramp of the
electrode current, and both boosts and precharges from sweeps of VINT with the gate node held) and
compares it with the transistors on the 100 kHz gain and on the settling after a 10 nA step.
`doc/model.rst` gives its equations and fit, and `doc/model_records.rst` the long records made on
it.

## Drawn blocks

Every block of the channel is drawn by a short script in `layout/` that places the kit's PCells
one at a time and wires them itself (`make layout`, with the shared pen, MOS, serpentine and cmim
array helpers in `layout/draw.py`). Each block has a configuration of its own in `signoff/`, which
checks DRC, LVS and extraction and holds one row on that block alone, and the channel
configuration simulates the four extracted netlists together. `make extracted` merges each
extraction's parallel MOS fingers and parallel MIM units (all wiring capacitance kept), so that the
channel's transients fit in CI. The wiring capacitances in this section are the C elements of
those netlists, summed per net (`make extracted` of 2026-12-21).

The kit's DRC deck flags an N+ active shape under LU.b only when no part of it lies within 20 um of
a substrate tie, so a long device can pass with its far end out of reach. `make ties`, which `make
check` runs, measures the farthest point of every N+ active from a tie on each block and fails
above 20 um. The last column is its figure (`make ties` of 2026-12-24).

| block | size (um) | row on the block alone | wiring capacitance | N+ active to a tie |
|---|---|---|---|---|
| intcore | 446.9 x 267.8 | `pm_core` | 3.9 pF | 14.1 um |
| differentiator | 200.0 x 199.6 | `pm_differentiator_block` | 0.9 pF | 11.3 um |
| vcm | 697.9 x 642.0 | `pm_vcm_block` | 17.8 pF | 12.3 um |
| bias | 250.0 x 26.6 | `bias_accuracy` | 0.4 pF | 10.5 um |

intcore (ota_int, C_F and the reset block) is drawn by `layout/intcore.py` from the leaf scripts
`layout/ota_int.py` and `layout/reset.py`. The input pair is four units of 30 fingers a side in a
common-centroid pattern (AB, BA, BA, AB) with dummies at the row ends, inside an ntap ring on its
tail and a ptap ring on VSS. The mirror pair is interleaved with dummies. The tail's cascodes sit in
their own row under the bias row, with an ntap between the two, and the filtered sink is placed
above the VDD rail with its own VSS rail, which a Metal3 riser on the left edge joins to the bottom
one. A ptap bar over the sink's filter capacitor keeps its top edge within reach of a tie. C_F is
the 25.8 um cmim unit that C_D uses ten times, with its bottom plate on VINT. Each translinear pair
of the reset block (follower with the reset source device, diode with the reset sink) sits side by
side in one orientation, the two gate filters are identical and side by side, and the reset devices
sit in their own guard rings next to the IN port. The loop filter's pair sits side by side in its
own well, its diodes are ten rows of units with xnd1 beside xnd2, and each output sits under its own
diode. intcore keeps a VCMF pin for ota_int's + input, which the top level and every bench join to
VCM. The extracted coupling between IN and VINT is 2.1 fF (0.2 % of C_F), and IN carries 170 fF of
wiring capacitance, most of it the input pair's gate routes.

The differentiator (`layout/differentiator.py` with the leaf `layout/ota_diff.py`) places C_D as
2 x 5 units inside a ring of 18 dummy units on one VINT plate, which reaches the left edge as the
VINT pin. The summing node leaves the ring through a gap in its right column, past C_FD, to the
trim switches, which sit in their own well on VCM right above their resistor heads. R_FD's fixed
part and the three trim segments are 2 um rppd strips in one field, and the trim logic and the
pulls run along the bottom edge with the three TRIM pins side by side. ota_diff's input pair is
2 x 2 units of 15 fingers in a common centroid (AB over BA) with dummies, in an ntap ring on its
tail and a ptap ring on VSS. The summing node carries 121 fF of wiring, of which 67 fF goes to
VINT (0.67 % more C_D, so the gain reads about 0.7 % higher than on the schematic) and 2.8 fF to
OUT (0.3 % of C_FD).

The mid-rail block (`layout/vcm.py`) stacks, from the bottom, an NMOS row, a row of PMOS current
sources and a PMOS row with the switches, the servo pair and the follower, then the band of 37
serpentine rppd units of 2 MOhm and the filter capacitors (each 60 pF is 4 x 4 units of 50 um,
because one MIM may not exceed 5625 um^2). The ten divider units are interdigitated in one row
(1 10 3 8 5 6 7 4 9 2) with a dummy at each end, so VREFH and VREFL are exactly centred and the mid
tap sits 0.2 unit pitches off. The replica's fingers sit between two halves of the follower in
their own well, the replica's source among the output source's fingers, and the servo pair is
ABBA. The filter nodes f1, f2 and gin and the servo output gr run between VSS shields, so no
coupling past a filter section exceeds 2.1 fF (gr to f1). VCM carries 386 fF of wiring, and VCM
sits 3.9 to 5.8 mV below VDD/2 over the corners (`vcm_loop` in `make check`).

The bias block (`layout/bias.py`) is one mirror row: dummy, 20 fingers, xmrst, an off finger,
20 fingers, dummy, with the 20 drain strips of the three 10 uA outputs split five to each copy
around the reference, so every copy's centroid falls on xmrst's strip. The cascodes are two-finger
units right over their mirror fingers. Each output carries 12 to 35 fF of wiring, half of it to
the neighbouring output's track.

![intcore layout](doc/intcore.png)

![differentiator layout](doc/differentiator.png)

![mid-rail layout](doc/vcm.png)

![bias layout](doc/bias.png)

## Results

Every figure below comes from the clean-clone `.ci/run` of 2026-12-24 on the final cells (`signoff
run` on `signoff/abbintdiff.toml` and on each drawn block's configuration, 802 s of wall time on 8
cores, the same figures as `make check` in the working tree),
at the four corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, R and C high), ss_cold (3.0 V, -40 C,
R and C high) and ff_cold (3.6 V, -40 C, R and C low). The channel runs every block as its
extracted netlist (merged fingers and MIM units, all wiring capacitance), so every row below
depends on the layout. The routes between the blocks are not drawn yet and carry no capacitance.
`doc/datasheet.rst` gives every row with its range, written from the same reports by
`make datasheet`.

| row | figure | worst | at | limit | status |
|---|---|---|---|---|---|
| gain | transimpedance at 100 kHz | 1.112 MOhm (0.891 to 1.112) | ss_hot | 0.8 to 1.2 | met, every block extracted |
| bandwidth | upper -3 dB, 5 pF source | 1.69 MHz | ss_cold | at least 1 MHz | met, every block extracted |
| noise | input noise at 100 kHz, +-10 nA | 83.4 fA/rtHz | ss_hot, -10 nA | at most 200 | met, every block extracted |
| noise_no_dc | input noise at 100 kHz, no DC (stretch) | 69.9 fA/rtHz | ss_hot | at most 100 | met, every block extracted |
| thd | THD at 100 kHz, 0.5 Vpp out | -87.4 dB | ff_cold, -10 nA | at most -60 dB | met, every block extracted |
| low_corner | lower -3 dB, -10 to +10 nA | 955 Hz | ff_cold, -10 nA | at most 2000 Hz | met, every block extracted |
| gain_flatness | 100 kHz gain move across +-10 nA | 0.176 % | ff_cold | at most 1 % | met, every block extracted |
| power | supply power with IREF, 3.3 V | 3.20 mW | tt, +10 nA | at most 6 mW | met, every block extracted |
| model | model against transistors at 100 kHz | 0.0145 dB | ff_cold | at most 0.5 dB | met, model against every block extracted |
| function_tt | transient gain after power-up, +10 nA | 0.999 MOhm | tt, +10 nA | 0.8 to 1.2 | met, every block extracted |
| function | the same at every corner | 1.11 MOhm | ss_hot, +10 nA | 0.8 to 1.2 | met, every block extracted |
| gain_mismatch | gain, 20 mismatch samples | 0.998 MOhm | tt, sample 12 | 0.8 to 1.2 | met, every block extracted |
| thd_mismatch | THD at +10 nA, 10 samples | -98.5 dB | tt, +10 nA, sample 4 | at most -60 dB | met, every block extracted |
| low_corner_mismatch | lower corner at +-10 nA, 10 samples | 978 Hz | ff_cold, -10 nA, sample 1 | at most 2000 Hz | met, every block extracted |
| pm_integrator | integrator loop, 5 pF source | 88.7 deg | ff_cold | at least 45 | met, every block extracted |
| pm_differentiator | differentiator loop | 78.1 deg | ff_cold | at least 45 | met, every block extracted |
| pm_vcm | mid-rail buffer loop | 87.9 deg | ff_cold | at least 45 | met, every block extracted |
| pm_reset | reset loop at -10, 0, +10 nA | 59.5 deg | ff_cold, 0 nA | at least 45 | met, every block extracted |
| pm_core | drawn core's amplifier loop alone | 88.6 deg | ff_cold | at least 45 | met, extracted core alone |
| pm_differentiator_block | drawn differentiator's amplifier loop alone | 78.6 deg | ff_cold | at least 45 | met, extracted differentiator alone |
| pm_vcm_block | drawn mid-rail buffer's loop alone | 88.0 deg | ff_cold | at least 45 | met, extracted mid-rail alone |
| bias_accuracy | bias outputs against the current into IREF | 0.238 % | ff_cold | at most 10 % | met, extracted bias alone |
| pm_integrator_nosensor | integrator loop, no sensor | 105 deg | ss_hot | at least 45 | met, every block extracted |
| pm_vcm_servo | mid-rail replica servo loop | 73.9 deg | ff_cold | at least 45 | met, every block extracted |
| vint_offset | VINT - VCM at the operating point, 20 samples | 58.4 mV | tt, sample 15 | at most 150 mV | met, every block extracted |
| settle | power-up until VINT within 0.25 V, ramps of 10 us, 1 ms, 10 ms, +-10 nA | 3.99 ms | ss_hot, +10 nA, 10 us | at most 5 ms | met, every block extracted |
| settle_mismatch | the same, 8 samples at ss_hot, +10 nA, 1 ms ramp | 3.75 ms | ss_hot, +10 nA, 1 ms, sample 4 | at most 5 ms | met, every block extracted |
| dc_range | VINT - VCM at the operating point with +-30 nA | 31.2 mV | ss_hot, -30 nA | at most 250 mV | met, every block extracted |
| dc_range_sweep_up | largest VINT - VCM, DC input swept from -30 to +30 nA | 31.2 mV | ss_hot | at most 250 mV | met, every block extracted |
| dc_range_sweep_down | the same, swept from +30 to -30 nA | 31.2 mV | ss_hot | at most 250 mV | met, every block extracted |
| vcm_wake | EN rising until VCM within 0.15 V of VDD/2 | 2.86 us | tt, 1 ms | at most 50 us | met, every block extracted |
| psrr_vcm_1k | (OUT - VCM)/VDD at 1 kHz, -10, 0, +10 nA | -60.9 dB | ss_cold, -10 nA | at most -60 dB | met, every block extracted |
| psrr_vcm_100k | (OUT - VCM)/VDD at 100 kHz, -10, 0, +10 nA | -67.3 dB | ss_cold, -10 nA | at most -60 dB | met, every block extracted |
| recovery | DC steps 0, +10, 0, -10, 0 nA | 3.66 ms | ss_hot | at most 5 ms | met, every block extracted |
| thd_swing | output swing of the THD runs | 0.500 V | every corner | 0.49 to 0.51 V | met, every block extracted |
| enable_wake | EN low for 1 ms, then high, until VINT within 0.25 V | 4.04 ms | ss_hot, +10 nA | at most 5 ms | met, every block extracted |
| enable_off_current | supply current of the IP with EN low | 0.0176 uA | ss_hot, -10 nA | at most 1 uA | met, every block extracted |
| thd_trim | THD at codes 0 and 7 | -96.9 dB | ss_cold, code 0 | at most -60 dB | met, every block extracted |
| trim_step | smallest step between adjacent codes | 3.07 % | ff_cold | at least 1.5 % | met, every block extracted |
| trim_step_max | largest step between adjacent codes | 4.27 % | ss_hot | at most 6 % | met, every block extracted |
| trim_best | gain at the best code | 0.985 MOhm | ff_cold | 0.97 to 1.03 | met, every block extracted |
| trim_default | gain with every trim pin open against code 4 | 3.56e-08 % | tt | at most 0.5 % | met, every block extracted |
| model_gain | the model's own 100 kHz gain | 1.11 MOhm | ss_hot | 0.8 to 1.2 | met, model |
| model_recovery | model against transistors, settling after +10 nA | 1.40 ms | tt | at most 1 ms | not met, pending |

pm_core, pm_differentiator_block, pm_vcm_block and bias_accuracy come from the drawn blocks' own
configurations, each of which also passes DRC (no violation), LVS and extraction. The rows from
pm_differentiator_block down are the project's own. The planted faults are caught in the same
run. R_FD's fixed part sized 200 um short in the schematic and the layout alike (`rfd_length`)
moves the fitted model's gain to 0.661 MOhm at ff_cold and 0.741 MOhm at tt (row model_gain).
TRIM0 and TRIM2 crossed in the schematic and the layout (`trim_bit_order`) make the trim fall by up
to 19.6 % between codes (row trim_step). A via left out of the IN route of the core
(`intcore_in_via`) or of the bias mirror's gate line (`bias_mirror_via`) is found by LVS. Every
operating point of the run was found by Newton, gmin or source stepping, because the
configurations switch the transient fallback off.

At the operating point with no DC input, V(IN) - V(VCM) is -3.4 to +0.3 mV over 20 mismatch
samples at tt (`make plots`, 2026-12-24).

The noise bench also splits the input noise by block (`scripts/noise_shares.py` on the per-device
noise of the same run, with the extracted core's devices assigned by the nets they touch and the
other blocks' devices by their instance). At the worst case, ss_hot with -10 nA:

| block | input-referred share at 100 kHz |
|---|---|
| reset branch, shot noise of the sink and source included | 63.9 fA/rtHz |
| differentiator (R_FD and ota_diff) | 44.2 fA/rtHz |
| ota_int | 30.0 fA/rtHz |
| vcm | 3.7 fA/rtHz |
| total | 83.4 fA/rtHz |

The crossed corners (slow and cold at 3.6 V, fast and hot at 3.0 V, typical MOS with the passives
crossed) are recorded in `doc/crossings.rst` (`make crossings`, started 2026-12-21 15:55 on the
final cells, every block extracted), where every row is met except model_recovery (1.48 ms at
tt_rlow_chigh). Everything
that is not met or not built stands in `signoff/pending`, which `make check` prints at the end.

## Using the project

You need ngspice 45, OpenVAF, Python 3 with NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and the
`signoff` command, which is the project's sign-off and is installed on the design machines.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

| command | what it runs |
|---|---|
| `make` | the function bench at the typical corner, with its figures; it first builds the model, netlists, layout and extraction that the bench reads |
| `make sim BENCH=ac CORNER=ff_cold` | one bench at one corner, after the same builds |
| `make layout` | `build/gds/NAME.gds` of every drawn block from its layout script (needs a Python with the klayout module, `PYTHON_EXE`) |
| `make extracted` | Magic's extraction of every drawn block and its merged netlist, `build/extracted/NAME.merged.spice` |
| `make ties` | the farthest point of N+ active from a substrate tie on every drawn block, against LU.b's 20 um |
| `make picture` | `doc/NAME.png` of every drawn block from its GDS |
| `make crossings` | each block's short benches at the crossed corners, recorded in `doc/crossings.rst` (outside CI, about 20 minutes) |
| `make model` | the Verilog-A model, `build/model/abbintdiff.osdi`, with OpenVAF |
| `make model-records` | the model's response from 10 Hz to 100 MHz and its DC-step recovery at every corner, recorded in `doc/model_records.rst` (outside CI, about 5 minutes) |
| `make plots` | the datasheet's curves (`doc/*.png`) and the electrode's DC voltage over mismatch (outside CI, about 10 minutes); it installs matplotlib from PyPI into `build/venv` |
| `make datasheet` | `doc/datasheet.rst` from `doc/datasheet.in.rst`, the reports of the last `make check` and the runs of `make plots` |
| `make check` | the test command: the unit tests, the layout, its tie reach and its extraction, then `signoff run` on each configuration in `signoff/`, then the pending list |

The benches are plain ngspice decks in `benches/`, and every cell is a hand-written subcircuit in
`cells/`. The limits in `signoff/*.limits.toml` are locked copies and are never edited.

## Documents

- `doc/datasheet.rst`: the datasheet, with pins, operating conditions, every row of the last
  sign-off, the curves, the trim table, the supply rejection and the model's agreement.
- `doc/model.rst` and `doc/model_records.rst`: the model, its fit and its long records.
- `doc/design_review.rst`: the cases found in the plan, their fixes and the runs that cover them.
- `doc/design_failures.rst`: designs that did not work at first, with cause and fix.
- `doc/crossings.rst`: the crossed-corner runs, written by `make crossings`.
- The reference tutorial is cited as "Low-Noise Impedance Sensing: Circuits and
  Micro-Technological Applications" (IEEE RTSI 2015), section on continuous-time active reset.
