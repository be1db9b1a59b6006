abbintdiff current front end
============================

abbintdiff is the continuous-time current front end of one microelectrode impedance channel in
IHP SG13G2, built from sg13_hv MOS, rppd resistors and cmim capacitors on a 3.0 to 3.6 V supply.
It holds the electrode at mid-rail and gives OUT = VCM + 1 MOhm x i_in from below 2 kHz to beyond
1 MHz, with under 100 fA/rtHz of input noise at 100 kHz. A continuous active-reset loop returns up
to +-10 nA of electrode DC current, so the channel needs no reset switch, clock or logic.

Design
------

The electrode current is integrated on C_F = 1 pF by ota_int, a two-stage Miller amplifier with a
large PMOS input pair and a cascoded tail, whose non-inverting input sits at VCM, the node that the
sensor returns to. Its output
VINT drives C_D = 10 pF into the summing node of the differentiator, where R_FD = 100 kOhm with
C_FD = 0.9 pF closes the loop of ota_diff. The gain is R_FD x C_D / C_F, and because C_D is ten
units of C_F it depends only on R_FD, which the three trim pins set. The upper pole is R_FD x C_FD
near 1.8 MHz.

The reset loop senses VINT through a 1/41 rppd attenuator and integrates the tap's error in a
40 nA gm-C filter, with a 20 pF capacitor from the tap as the proportional path. The gate node
drives a source follower and a PMOS diode, which set the quiescent current of two sub-threshold
devices at IN translinearly to 3.4 to 3.7 nA (the model bench's fit, 2026-12-21): an NMOS from VDD that sources current into IN and a
PMOS to VSS that sinks it. Both gates have their own 1 MOhm and 10 pF filter returned to VCM. The
lower -3 dB
corner is the loop's crossover, which grows with the DC current through the class-AB law and stays
below 2 kHz at +-10 nA.

Large errors are handled by two mechanisms outside the loop's linear range. A 10 nA boost moves
the gate node while VINT is outside 0.2 VDD to 0.8 VDD, and while a boost is on, a window
comparator against a replica of the follower adds 20 times its current in the same direction if
the gate node is more than about 0.1 V from its quiescent level. Inside VINT's window the loop alone
holds the gate, so the channel holds three times its specified DC current. Both depend only on the
state of the loop, so a supply ramp of any length, an EN toggle or a step of the DC current starts
them, and each settles within 5 ms.

VCM comes from a 1.2 MOhm divider through a replica servo and three RC sections of 22 MOhm and
60 pF to a PMOS follower whose drain node sits on VSS, so it follows the supply by under 0.001 V/V
at 1 kHz. A window comparator between the filter and the servo precharges the filter while they
differ, so VCM follows a supply ramp and settles within microseconds of EN rising.

::

                 +----------------------------- reset -----------------------------+
                 |  class-AB pair at IN <-- gate filters <-- gm-C loop filter,      |
                 |  (sub-threshold)                          boost, precharge <-- 1/41 <--+
                 v                                                                   |
 sensor   IN ----+----------[ C_F 1p ]----------+                                    |
 i || 5p         |                              |                                    |
                 +---(-)                        |                                    |
                      ota_int ------------------+-- VINT --+-------------------------+
         VCM ----(+)                                       |
                                                       [ C_D 10p ]
                                                           |      +--[ R_FD 100k, trim ]--+
                                                           +------+--[ C_FD 0.9p ]--------+
                                                           +---(-)                        |
                                                                ota_diff -----------------+-- OUT
                                            VCM -----------(+)
 IREF -> bias (cascoded mirrors, EN) -> every block    VDD/2 rppd divider -> 3 RC sections -> VCM

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - type
     - range and use
   * - IN
     - input
     - analog
     - electrode; held at VCM within a few millivolts. DC current up to +-10 nA (+-30 nA held)
   * - OUT
     - output
     - analog
     - VCM + 1 MOhm x i_in; drives 10 pF. 0.5 Vpp at 100 kHz and above
   * - VCM
     - output
     - analog
     - VDD/2, buffered and filtered; returns the sensor (counter electrode) and references the next
       stage, which should take OUT against it. Add no capacitor to VCM: its buffer is compensated
       for the sensor's return and the channel's own load, and a decoupling capacitor takes its
       phase margin below 45 degrees
   * - IREF
     - input
     - current
     - 10 uA sunk by the IP; sits near 1.2 V. Held low with EN low, so the reference keeps a path
   * - EN
     - input
     - static logic, VDD domain
     - high (within 0.3 V of VDD): on; low (within 0.3 V of VSS): every branch off
   * - TRIM2, TRIM1, TRIM0
     - input
     - static logic, VDD domain
     - gain trim, R_FD = 85.6 kOhm + 3.6 kOhm x code, code = 4 TRIM2 + 2 TRIM1 + TRIM0. Each pin
       has a 100 nA pull to code 4 (TRIM2 up, the others down), so open pins give code 4
   * - VDD, VSS
     - supply
     - power
     - 3.0 to 3.6 V

Operating conditions
--------------------

Every figure below holds for these conditions unless a row names others.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 3.0 to 3.6 V (3.3 V typical)
   * - temperature
     - -40 to 85 C
   * - reference
     - 10 uA into IREF from a source with 10 MOhm in parallel
   * - sensor
     - a current source with 5 pF in parallel, returned to VCM; DC current -10 to +10 nA
   * - electrode wiring
     - 150 fF from IN to VSS
   * - load
     - 10 pF from OUT to VSS
   * - VCM load
     - the sensor's return and a next stage's input; no decoupling capacitor
   * - trim
     - code 4 unless a row names another

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, rppd and cmim high), ss_cold (3.0 V,
-40 C, rppd and cmim high) and ff_cold (3.6 V, -40 C, rppd and cmim low). Every block is drawn,
and the channel runs the four blocks (bias, vcm, intcore and the differentiator) as their
extracted netlists with all wiring capacitance. The routes between the blocks are not drawn yet,
so they carry no capacitance in these runs.

Results
-------

The table is written by ``make datasheet`` from the reports of the last sign-off, ``signoff run``
on ``signoff/abbintdiff.toml`` and on each drawn block's configuration (``make check``, @RUNDATE@).
Each row gives its worst value and where it occurred, then the range over every run of that row.
The rows from ``gain`` to ``pm_reset``, the stretch row ``noise_no_dc`` and the drawn core's
``pm_core`` are the specification's. The rows from ``pm_integrator_nosensor`` on are the project's
own: the design review's cases, the trim, the model and one row on each drawn block alone.

@RESULTS@

The other checks of the same run, with each drawn block's DRC, LVS and extraction and the planted
faults, each of which must make its row or check fail. ``rfd_length`` draws R_FD's fixed part
200 um short, which LVS does not see and the fitted model's gain does. ``trim_bit_order`` crosses
TRIM0 and TRIM2 in the schematic and the layout alike. ``intcore_in_via`` and ``bias_mirror_via``
leave out one via, which LVS finds:

@CHECKS@

Layout
------

Each block is drawn from the kit's PCells by its own script in ``layout/`` and extracted by Magic
(``make extracted``, 2026-12-21). The capacitances are the C elements of the merged netlists,
summed per net. Every part of N+ active lies within 14.1 um of a substrate tie in every block,
against the 20 um of the kit's LU.b (``make ties``, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - matching
     - extracted figures
   * - intcore
     - 446.9 x 267.8
     - input pair in common centroid (AB, BA, BA, AB) with dummies; each translinear pair of the
       reset block side by side in one orientation
     - IN 170 fF of wiring, IN to VINT 2.1 fF (0.2 % of C_F)
   * - differentiator
     - 200.0 x 199.6
     - C_D as 2 x 5 units in a ring of 18 dummies; ota_diff's pair in common centroid (AB over
       BA) with dummies
     - summing node 121 fF, of which 67 fF to VINT (0.67 % of C_D) and 2.8 fF to OUT (0.3 % of
       C_FD)
   * - vcm
     - 697.9 x 642.0
     - divider interdigitated (1 10 3 8 5 6 7 4 9 2) with end dummies; replica between two halves
       of the follower; servo pair ABBA
     - VCM 386 fF; no coupling past a filter section above 2.1 fF
   * - bias
     - 250.0 x 26.6
     - mirror outputs split around the reference so every centroid falls on one strip, dummies at
       both ends
     - 12 to 35 fF on each output

Curves
------

These plots are drawn by ``make plots`` (``scripts/datasheet_plots.py``) from its own runs of the
benches at the four corners, on the same netlists. The pictures after them are the drawn blocks
(``make picture``).

.. image:: gain.png
   :alt: transimpedance against frequency at the four corners

.. image:: noise.png
   :alt: input-referred current noise against frequency at the four corners

.. image:: low_corner.png
   :alt: lower -3 dB corner against the DC input current

.. image:: input_range.png
   :alt: largest input current that keeps VINT within its swing, against frequency

.. image:: intcore.png
   :alt: the drawn integrator core, 446.9 x 267.8 um

.. image:: differentiator.png
   :alt: the drawn differentiator, 200.0 x 199.6 um

.. image:: vcm.png
   :alt: the drawn mid-rail block, 697.9 x 642.0 um

.. image:: bias.png
   :alt: the drawn bias block, 250.0 x 26.6 um

VINT carries the input current divided by 2 pi f C_F, so the largest input that keeps VINT
between 0.4 V and VDD - 0.4 V rises in proportion to frequency: about 8 nA peak at 1 kHz and
800 nA at 100 kHz. Near the reset loop's crossover (200 to 400 Hz) it falls to 2 to 5 nA, because
the loop's peaking adds to VINT there. From 100 kHz up the output limits first: the THD rows hold
0.5 Vpp at OUT, which is 250 nA peak.

@SUMMARY@

The summary names the commit that its runs started from.

Gain trim
---------

The gain at 100 kHz at every code (``trim`` in the last sign-off). Choose the code whose gain is
nearest 1 MOhm at the temperature where you trim. Adjacent codes are 3.0 to 4.3 % apart, and the
best code lands within 2.3 % of 1 MOhm at every corner (row ``trim_best``). rppd's temperature
coefficient (170 ppm/K) adds about 1.1 % when a part trimmed at one temperature runs at either end
of the range.

@TRIM@

Supply rejection
----------------

An AC source on VDD alone, from the operating point at code 4 with no DC input (``psrr`` in the
last sign-off, @RUNDATE@). The rows ``psrr_vcm_1k`` and ``psrr_vcm_100k`` hold (OUT - VCM)/VDD at
-60 dB or better with -10, 0 and +10 nA at every corner. OUT taken against VSS carries VCM's own
ripple as well, and the input-referred columns divide it by the same run's transimpedance. The
bench feeds IREF from 10 uA with 10 MOhm to VDD, so the reference current itself moves by 1 % per
volt of supply.

@SUPPLY@

Model
-----

A Verilog-A model (``model/abbintdiff.va``, ``doc/model.rst``) is fitted at each corner from block
runs of the same netlists and compared with the transistors in the sign-off's ``model`` bench:

@MODEL@

Long records on the model are kept in ``doc/model_records.rst``.

Not met and not run
-------------------

- The model settles 1.4 ms sooner than the transistors after a 10 nA step at tt, against the
  project's own limit of 1 ms (row ``model_recovery``, in ``signoff/pending``).
- No row covers yet the ringing of the reset loop's large-signal acquisition, the operating point
  over mismatch at the cold corners, recovery from a 100 nA overrange, IN's input impedance or a
  drifting DC input (design review, cases 24 to 28).
- Noise is from ``.noise`` on the operating point. ngspice's devices are silent in transient, so
  no noise is simulated in a time-domain run.
- The electrode's DC voltage and the curves are not rows and are not run in CI. They come from
  ``make plots`` on the date given with each.
- A part trimmed once at 27 C and then run at -40 C and 85 C is not a simulated corner. The margin
  for it was worked by hand (design review T2).
- The four blocks are drawn and extracted one by one. The top cell that joins them is not drawn
  yet, so the top-level routes and their capacitance are in no row.
- Magic extracts the substrate capacitance of each rppd body as wiring, and the kit's rppd model
  adds its own body capacitance from the resistor's area and perimeter, so the resistors'
  capacitance is counted about twice (about 9.5 pF of the mid-rail block's 18 pF of wiring). The
  filters and the attenuator are therefore simulated with somewhat more capacitance than drawn.
