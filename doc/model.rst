Behavioural model
=================

``model/abbintdiff.va`` holds one Verilog-A module, ``abbintdiff_model``, with the same ports as
the transistor subcircuit ``abbintdiff`` (IN, OUT, VCM, IREF, EN, TRIM2, TRIM1, TRIM0, VDD, VSS).
OpenVAF compiles it (``make model`` writes ``build/model/abbintdiff.osdi``), and ngspice loads it
with ``pre_osdi``. It is written in continuous-time constructs only, so it runs in DC, AC and
transient analyses and its operating point holds the reset loop's steady state, as the
transistors' does.

Equations
---------

The integrator is ota_int as a single pole (DC gain ``a0_int``, unity-gain frequency
``gbw_int``) on a nanofarad internal node whose output is clamped to the amplifier's measured
range, driving VINT through 100 ohm. C_F (``cf``) joins IN and VINT, and ``cin`` is the amplifier's
own input capacitance. The sensor's 5 pF and the pad are the testbench's, as for the transistors.

The differentiator is C_D (``cd``) from VINT into the summing node, R_FD and C_FD (``cfd``) from
there to OUT, the summing node's own capacitance (``csum``) and ota_diff as a second single pole
(``a0_diff``, ``gbw_diff``) with its own clamp. R_FD is ``rfd0 + rfd_step x code``, where the code
is read from the three pins against VDD/2.

The reset loop divides VINT towards VCM through ``rtop`` and ``rbot``. The tap drives the gate node
through ``cz`` (the proportional path) and through a transconductor of ``gm_filter`` that limits at
``if_max`` (the integral path). The low boost takes ``ib_low`` from the gate node through a
logistic step of width ``width_low`` centred where VINT crosses ``frac_low`` of the supply, and the
high boost adds ``ib_high`` above ``frac_high`` with ``width_high``. The precharge pushes
``ipre_up`` towards the window while the gate is more than ``vwin`` below ``vwin_centre``, scaled
by the high boost's step, and pulls ``ipre_down`` while it is more than ``vwin`` above, scaled by
the low boost's step, as the cell's precharge mirrors the boost diodes. The source's gate follows
the gate node through ``rg`` and ``cg``, and the sink's through ``rg + rshift`` and ``cg``, both
capacitors returned to VCM. The devices at IN then follow the class-AB law

    I(into IN) = iq (exp((V_gn - vq) / (n_source U_T) - V_IN / U_T) - exp((V_IN - V_gp + vq) / (n_sink U_T)))

with V_IN, V_gn and V_gp taken from VCM. With equal slope factors and IN at VCM this is the sinh
law 2 iq sinh((V_g - vq) / (n U_T)). The sink's slope factor comes out at 2.3 to 2.5 (the model
bench at the four corners, 2026-12-21) because its gate is driven through the follower and the
diode of the level shift, and the fit gives each side its own.

VCM is VDD/2 plus ``vcm_offset`` behind 20 ohm, IREF is a resistor ``riref`` to VSS, and the supply
draws ``idd``. EN scales every current and transconductance through a smooth step at VDD/2.

What the model leaves out
-------------------------

The model carries no noise, no supply rejection, no mismatch, and none of the vcm block's filter
or its start-up precharge. EN is a smooth gate on every current, not the bias block's wake-up,
and a supply ramp is not modelled beyond the currents' dependence on VDD. Use the transistor
benches for those figures.

Fitting
-------

The ``model`` bench (``model/bench.py``, a command bench of ``signoff/abbintdiff.toml``) fits the
model at each corner from block runs on the netlist that sign-off supplies (every block
extracted), writes the model card ``model_card.spice`` into its run folder,
and then runs the transistor channel and the model with the same fixture.

.. list-table::
   :header-rows: 1

   * - block run
     - what it gives
   * - ``passives`` (the core's capacitors and resistors as netlisted or extracted, each group alone)
     - ``cf`` (wiring across C_F included), ``cz``, ``cg``, ``rtop``, ``rbot``, ``rg``
   * - ``feedback`` (the extracted differentiator with its amplifier's devices taken out and its
       inner nets grounded, at every code)
     - ``rfd0``, ``rfd_step``, ``cd``, ``cfd``, ``csum``
   * - ``amplifiers`` and ``amplifier_diff`` (both amplifiers open loop with their bias and load,
       ota_diff in its block with OUT held at AC ground behind a 1 GH inductor from AMP)
     - ``a0_int``, ``gbw_int``, ``a0_diff``, ``gbw_diff``, ``cin``, ``idd``, ``riref``
   * - ``swing`` (both amplifiers driven 50 mV past either side)
     - ``vlow_int``, ``vhigh_int``, ``vlow_diff``, ``vhigh_diff``
   * - ``reset`` (the core closed as in the channel, the electrode current ramped from +10 to -10 nA)
     - ``iq``, ``n_source``, ``n_sink``, ``vq``, ``vwin_centre``, ``vcm_offset``, and the reset
       bias current, from which ``if_max``, ``gm_filter`` and ``rshift`` follow by the cell's
       mirror ratios
   * - ``boost`` (the reset block's VINT input swept from mid-supply to either rail, the gate node
       held at the replica and 0.3 V below and above it)
     - ``ib_low``, ``frac_low``, ``width_low``, ``ib_high``, ``frac_high``, ``width_high`` from the
       sweep at the replica (the loop filter's output on each side of VCM taken out as a plateau, each
       side's median), and ``ipre_up`` and ``ipre_down`` from the difference the held offsets make

``vwin`` is 1.3 U_T ln 24, the comparator's trip point. The bench prints the model's and the
transistors' 100 kHz gain and their difference (row ``model``), the model's own gain (row
``model_gain``), their settling after a 0 to +10 nA step (row ``model_recovery``) and the main
fitted parameters. The fit code is tested by ``tests/test_model_fit.py``.

To use a fitted model in your own deck, load ``build/model/abbintdiff.osdi`` with ``pre_osdi``,
include the ``model_card.spice`` of the corner you want (``signoff sim signoff/abbintdiff.toml
model --corner tt --out DIR`` leaves it in ``DIR/spec/model/tt``), and place the model as
``N1 in out vcm iref en trim2 trim1 trim0 vdd 0 abbintdiff_fit``.

Agreement
---------

The ``model`` bench in ``make check`` of 2026-12-21 (every block extracted) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - model gain (MOhm)
     - transistors (MOhm)
     - difference (dB)
     - model settling (ms)
     - transistors (ms)
     - difference (ms)
   * - tt
     - 1.0004
     - 0.9995
     - 0.008
     - 1.14
     - 2.55
     - 1.40
   * - ss_hot
     - 1.1118
     - 1.1115
     - 0.003
     - 2.96
     - 2.26
     - 0.70
   * - ss_cold
     - 1.0894
     - 1.0883
     - 0.008
     - 1.42
     - 2.12
     - 0.70
   * - ff_cold
     - 0.8929
     - 0.8914
     - 0.014
     - 1.45
     - 1.44
     - 0.02

The gain row ``model`` (at most 0.5 dB) is met at every corner. The settling row
``model_recovery`` (at most 1 ms, the project's own) is met except at tt, where it stands in
``signoff/pending``: the transistors' large-signal acquisition rings (design review, case 24), and
the 0.25 V threshold cuts one of its lobes, so the model is inside 0.25 V 1.4 ms sooner.
``doc/design_failures.rst`` (model recovery from a 10 nA step) describes the attempts so far.

Long records on the model (the response from 10 Hz to 100 MHz at -10, 0 and +10 nA, and the
recovery from DC steps at each corner) are made by ``make model-records`` and kept in
``doc/model_records.rst``.
