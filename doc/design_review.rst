Design review
=============

The plan was reviewed before the first circuit, once for ordinary operation, once for limits,
errors and mode changes, and once for its budgets, each by hand calculation on concrete cases.
A second reading of the plan and the specification added four cases (R1 to R4). Every case below
held for the plan as written. Cases 9 to 12 were found in the first circuit. Cases A1 to A5 were found in
the acquisition scheme that replaced its timed precharge, by a separate pass that had no part in
the scheme and worked its cases by hand and with simulations of the schematic. Cases T1 and T2
were found in the gain trim, when its law was widened from 88 kOhm + 3 kOhm x code (which cannot
reach 1 MOhm within 3 % at ff_cold: code 7 gives 0.955 MOhm), by a separate pass that worked the
proposed 84 kOhm + 4 kOhm x code by hand and with two simulations at ss_cold and ss_hot. Cases
13 to 16 were found in the drawn core, the model and the datasheet, by a rerun of the sign-off on a
clean clone, a reading of every run log and a trace of one supply path. Cases 17 to 23 were found
in the scheme that moved the electrode onto VCM, quietened the mid-rail and gated the reset
precharge, by a separate pass that had no part in it and worked its cases by hand and with
simulations of the schematic. Cases 24 to 28 were found by a rerun of the sign-off on a clean
clone, two plotted waveforms and cases run beyond the project's benches on the extracted core. They
are open: no fix is in the design yet, and no row covers them. Their figures come from that
rerun, before the reset loop filter was enlarged for its offset and the other blocks were drawn. The table gives the failing case,
its severity, the fix now in the design, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-up with +10 nA at tt: VINT rails within 0.15 ms and the integral path alone needs
       12 to 130 ms to bring the reset gates to the new current.
     - blocks ``function``
     - Quiescent current set translinearly (class-AB follower and diode), so the zero can sit near
       150 Hz. A window comparator precharges the gate node from 400 nA sources while it is far
       from a replica of the follower's level (case 9). A normally-off boost (10 nA from
       differential pairs against VREFL = 0.2 VDD and VREFH = 0.8 VDD) drives the gate node once
       VINT leaves that window.
     - ``function`` prints ``settle_ms``, held by the row ``settle`` at -10 and +10 nA at every
       corner. ``recovery`` steps the DC input and is held by the row ``recovery``.
   * - 2
     - Noise at 10 nA with the sensor returned to VCM: an unfiltered divider and buffer give
       80 to 200 fA/rtHz through the sensor's 5 pF.
     - blocks ``noise``
     - The divider is filtered ahead of a low-noise buffer, VCMF is filtered again, and every
       bench returns the sensor to VCM.
     - ``noise`` at every corner, which prints ``vcm_share_fa``.
   * - 3
     - Noise at ff_cold and 10 nA: loop-filter noise at unity gain on the gates gives
       70 to 90 fA/rtHz against a 20 fA/rtHz line.
     - eats the noise margin
     - The proportional path is the attenuator tap through the integrating capacitor, so the
       filter amplifier only supplies the integral current. Each gate has its own 1 MOhm and 10 pF
       pole near 16 kHz.
     - ``noise`` at -10, 0 and +10 nA, which prints ``reset_share_fa``; ``servo`` for the margin.
   * - 4
     - ac at ff_cold and 10 nA: C_F at its low corner and both class-AB devices conducting push the
       crossover to 2 kHz.
     - eats ``low_corner`` margin
     - Effective attenuation of 1/60 (1/41 resistive, 2/3 capacitive into the gate filter), sized
       at the hottest corner with both devices counted.
     - ``ac`` at ff_cold with -10 and +10 nA, ``low_corner_mismatch``.
   * - 5
     - thd at ss_cold with the trim switches at the output end of R_FD: their on-resistance moves
       with the output and gives HD2 of -34 to -48 dB.
     - blocks ``thd``
     - The switched segments sit at the summing-node end. Each switch is a 40/0.4 um PMOS in its
       own n-well tied to VCM, and its on-resistance is part of the 100 kOhm at code 4.
     - ``thd`` at every corner at code 4. Codes 0 and 7 are not run yet and are listed in
       ``signoff/pending``.
   * - 6
     - loops at tt with no sensor on IN: the integrator's feedback factor rises from 1/8.5 to
       1/3.5 and an amplifier compensated for the sensor keeps only 30 degrees.
     - unchecked margin
     - ota_int is compensated for the dry electrode.
     - ``loops`` prints ``pm_nosensor_deg``, held by the row ``pm_integrator_nosensor``.
   * - 7
     - Enable bench with EN low: every branch off leaves the bench's 10 uA reference with no path.
     - minor
     - EN low closes a switch from IREF to VSS and pulls the mirror gates low separately. PMOS
       switches on EN also hold every PMOS bias line at VDD, so no output device conducts while
       its bias line leaks down.
     - ``enable`` prints ``iref_off_v`` and ``supply_off_ua`` (row ``enable_off_current``, at most
       1 uA) and ``wake_ms`` (row ``enable_wake``, at most 5 ms) at every corner with -10 and
       +10 nA.
   * - 8
     - 26 ramped transients of 30 to 60 ms take 16 to 33 minutes of CI before the short runs.
     - blocks CI time
     - Only ``function`` ramps the supply, with its tone in the last 0.3 ms. ``thd`` starts from the
       operating point with the tone in cosine phase, so the integrator carries no offset.
     - ``.ci/run`` prints its wall time.
   * - R1
     - A rising electrode current lowers VINT, the tap and, through the capacitor, the gates. With
       the sink and source at the rails (common source) that sinks less and sources more, so the
       proportional path is positive feedback.
     - blocks every row
     - The reset devices have their sources at IN: the NMOS (drain at VDD) sources current and the
       PMOS (drain at VSS) sinks it. A falling gate then sinks more, so the tap reaches the gates
       with the right sign and no inverter. The filter amplifier takes the tap at its + input.
     - ``servo`` at -10, 0 and +10 nA (a wrong sign shows no positive margin), ``function``.
   * - R2
     - The model has no boost, so its recovery from a 10 nA step takes the integral path's 12 to
       130 ms while the transistors recover in under 5 ms. The gain row cannot see this.
     - model fidelity
     - The model is not built yet. Its entry in ``signoff/pending`` carries the rule: the boost with
       its threshold and current fitted per corner, and a row comparing the settling times.
     - Not covered yet.
   * - R3
     - Power-up and DC steps with -10 nA are never simulated, so a dead high-side boost passes
       every row.
     - hides a dead channel
     - The settling row runs at -10 and +10 nA at every corner.
     - ``function`` at both signs, and ``recovery`` (0 to +10 nA, back to 0, to -10 nA, back to 0,
       each held 6 ms) at every corner against the 5 ms limit.
   * - R4
     - The bandwidth row uses the schematic core, so layout parasitics that lower the integrator's
       closed-loop pole are never seen by it.
     - hides a ``bandwidth`` miss
     - Once intcore is drawn it gets its layout key in the models configuration, so ``ac`` and the
       bandwidth row simulate the extracted core, and the figure is labelled as extracted.
     - intcore is drawn (``layout/intcore.py``) and every bench of the models configuration runs
       its extracted netlist.
   * - 9
     - Power-up with +10 nA and a supply ramp of 1 to 2 ms at tt: the precharge timer starts with
       the bias, runs out while the supply is still low and leaves the gate node about 1 V low.
       VINT has not settled 5.2 ms after the ramp, and IN sits up to 1 V from VCM.
     - misses ``settle``
     - The timer is gone. A window comparator (two 24:1 pairs, about n U_T ln 24 either side of
       the quiescent replica) switches a 400 nA source onto the gate node while the gate is outside
       the window, whatever the supply or EN is doing. The boost and the loop do the rest.
     - ``function`` at every corner with ``ramp`` of 10 us, 1 ms and 10 ms and -10 and +10 nA
       (row ``settle``); it also prints ``in_offset_mv``. ``enable`` (row ``enable_wake``).
   * - 10
     - thd at ff_cold with a fixed 250 nA tone: the gain is 0.88 MOhm, so OUT swings 0.44 Vpp, not
       0.5 Vpp.
     - judges ``thd`` at the wrong swing
     - The tone is set from the same run's 100 kHz gain.
     - ``thd`` prints ``out_vpp``, held between 0.49 and 0.51 V by the row ``thd_swing``.
   * - 11
     - The replica servo loop in vcm (servo amplifier, replica follower, 1 pF) is closed in every
       bench but opened by none.
     - unchecked margin
     - vcm brings the replica output and the servo input out as pins (REP and REPSENSE), which the
       top level joins.
     - ``loops`` prints ``pm_servo_deg``, held by the row ``pm_vcm_servo`` (at least 45 degrees).
   * - 12
     - The sign of the proportional path, found while building. This is case R1.
     - blocks every row
     - As in R1.
     - As in R1.
   * - A1
     - A first version of the window precharge at tt: the high-side comparator output can only
       fall to about VCM (1.5 to 1.8 V), below the threshold of the inverter that drives the sink
       switch, so the sink never turns on and a gate above the window is left to the 10 nA boost.
     - defeats the precharge
     - The inverter's pull-down is starved by a 20 nA source from the block's NMOS bias line, so it
       switches at a much lower input. The sink then carries 408 to 416 nA above the window.
     - ``enable`` and ``function`` at every corner. The DC sweeps of the gate node were run once,
       outside CI.
   * - A2
     - The same version with EN low at tt and -10 nA: the unbiased comparator output floats to
       2.2 V and the inverter draws 3.45 uA from rail to rail.
     - blocks ``enable_off_current``
     - The starved inverter of A1 carries no current with the bias off: 11 to 12 nA with EN low
       at every corner.
     - ``enable`` (row ``enable_off_current``) at every corner with -10 and +10 nA.
   * - A3
     - Mismatch at ff_cold and ss_cold with +10 nA: the gate sits only 22 +- 6 mV inside the lower
       window edge (4 to 6 mV at 3 sigma), because the replica sits 13 mV above the quiescent gate
       level and +10 nA needs the gate lower than -10 nA needs it higher. At +20 nA the precharge
       holds the gate against the boost and VINT sticks 1.5 to 1.8 V below VCM.
     - eats the window's margin
     - The replica runs at half the follower's current, which moves the window down by
       n U_T ln 2 (about 23 mV at tt) and centres it on the operating points of -10 and +10 nA.
     - ``function`` and ``enable`` at every corner. The mismatch margin of the window is not a row;
       it was computed once from 80 mismatch operating points outside CI.
   * - A4
     - Mismatch of the loop filter's output mirrors (xno1, xno2, xpm1, xpm2, 20 um2 each) gives
       sigma(VINT - VCM) of 124 mV at ff_cold and ss_cold, 370 mV at 3 sigma against the plan's
       0.15 V. A channel 0.2 V off VCM does not settle within 0.25 V in 5.2 ms (3 of 14 mismatch
       runs of ``function``). The first cut has the same offsets.
     - blocks ``settle`` in mismatch
     - The four output devices are eight times larger at the same W/L.
     - ``ac`` prints ``vint_offset_mv``, held at 150 mV by the row ``vint_offset`` over 20
       mismatch samples.
   * - A5
     - ss_cold, +10 nA, 1 ms ramp: the timed bypass of the vcm filters (60 to 100 us) runs out
       during the ramp, VCM is still 0.5 V low at the ramp's end, and the window, which follows VCM,
       precharges against the boost for 1.3 ms. Settling takes 4.2 ms of the 5 ms.
     - eats ``settle`` margin
     - None yet. The vcm bypass should follow the state (VCMF against VCM) rather than a timer,
       in the same way as the reset precharge. It stands in ``signoff/pending``.
     - ``function`` at every corner with ``ramp`` of 1 ms (row ``settle``).
   * - T1
     - Every trim pin drives its switch gate straight from the pin, so code 4 is a default only
       where the pins are tied. An open gate can sit part-way on: at 3.0 V the switch is part-way
       on for gates at 0.80 to 0.98 V, and with TRIM2 where its on-resistance equals its segment,
       THD is -39.3 dB at ss_cold and -42.4 dB at ss_hot.
     - blocks ``thd`` on a part with an open trim pin
     - Each pin has a 100 nA pull to its code-4 level (TRIM2 up, TRIM1 and TRIM0 down), mirrored
       from ota_diff's 10 uA bias, so the pulls are off with EN low and draw nothing from a pin
       driven to a rail of its own side.
     - ``trim`` leaves every pin open and prints the gain against code 4, held within 0.5 % by the
       row ``trim_default``.
   * - T2
     - A part trimmed once at 27 C: with a 4 % step the best code can be 2.2 % off, and rppd moves
       the gain by -0.96 % to -40 C and +1.12 % to 85 C, so a part at 266.9 ohm/sq trimmed to
       +2.15 % reads +3.33 % at 85 C.
     - eats margin (the per-corner row passes)
     - The step is 3.6 kOhm with code 4 still 100 kOhm: R_FD = 85.6 kOhm + 3.6 kOhm x code, so the
       best code is within 1.8 % at 27 C and within 2.9 % after the temperature drift, and code 7
       (110.8 kOhm) still reaches ff_cold. A fourth trim bit would give real margin at the cost of
       a pin.
     - ``trim`` at every corner (rows ``trim_best``, ``trim_step`` and ``trim_step_max``). A part
       trimmed at 27 C and run at -40 C and 85 C is not a locked corner and was worked by hand
       only.
   * - 13
     - ac at ff_cold and ss_cold with +-10 nA and +-1 nA, and in mismatch samples: Newton, gmin and
       source stepping all failed, and 21 of 170 runs took their operating point from a 12 ms
       transient, 250 to 660 s each. A deck at ff_cold with +10 nA failed that transient too.
     - CI over its time, and an integrator's own deck may not solve
     - The timed start-up of the mid-rail block and the precharge switches of the reset block
       were the parts that gmin stepping could not follow (each removed alone let the failing
       decks converge). The mid-rail start-up now follows the state, and the reset precharge flows
       only with its boost. The configurations switch ngspice's transient fallback off.
     - Every run of ``signoff run``, in which a failed operating point fails its run.
   * - 14
     - psrr at tt: the electrode sat on VCMF and the sensor returned to VCM, so 0.205 V/V of supply
       sat across the sensor's 5 pF, and (OUT - VCM)/VDD was -27 to -31 dB.
     - supply rejection, VINT swing lost to ripple
     - IN is held at VCM itself (VCMF is gone), the gate filters return to VCM, VCM is filtered by
       three sections of 22 MOhm and 60 pF behind a PMOS follower whose drain node sits on VSS,
       the reset source device has 8 um of series length and the follower and replica 4 um
       (cases 17 and 18), and ota_int's tail is cascoded and fed from a bias filtered against VSS.
     - ``psrr`` at every corner with -10, 0 and +10 nA, rows ``psrr_vcm_1k`` and
       ``psrr_vcm_100k`` (at most -60 dB).
   * - 15
     - function at ss_hot, +10 nA, 1 ms ramp, 8 mismatch samples: 3.97 to 4.71 ms against 5 ms.
     - misses ``settle`` on a few percent of parts
     - The mid-rail start-up follows the state, so VCM no longer lags the ramp.
     - ``settle`` over 8 mismatch samples at ss_hot, +10 nA and a 1 ms ramp (row
       ``settle_mismatch``).
   * - 16
     - +30 nA at ss_hot and ff_cold: the 400 nA precharge held the sink's gate at the window edge
       against the 10 nA boost, and VINT railed.
     - DC range of little margin
     - The precharge flows only in the direction of the boost that is on, so inside VINT's window
       the gate is left to the loop and can sit beyond the precharge window.
     - ``ac`` at every corner with -30 and +30 nA (row ``dc_range``, at most 250 mV).
   * - 17
     - psrr with changes 1 and 2 and a quieter VCM, -10 nA at ss_cold: -48.3 dB at 1 kHz. The
       drains of the source device xmn and the follower xmf sit on VDD, and their sub-threshold
       currents follow it. At -10 nA the source device dominates, at +10 nA the follower.
     - blocks ``psrr_vcm_1k``
     - The source device is four of the follower's 4/4 um units, two in parallel and two in
       series (8 um of series length), the follower and the replica xmrep are 4 um long at the old
       W/L ratio of 13:1, and the third filter section brings VCM's 1 kHz ripple under
       0.001 V/V, which leaves the body effect of the same devices small.
     - ``psrr`` at every corner with -10, 0 and +10 nA.
   * - 18
     - psrr with a slower filter: VCM/VDD at 100 kHz stays near 0.01, because the old NMOS
       follower's drain node followed VDD and coupled into the filter node through its gate-drain
       capacitance.
     - blocks ``psrr_vcm_100k``
     - A PMOS follower with its drain node and shunt device on VSS and its body on VCM. VCM/VDD is
       about 2e-4 at 100 kHz.
     - ``psrr``, which prints ``vcm_100k_db``.
   * - 19
     - +30 nA with the configuration's rshunt: the boost diodes carry only leakage while off, and
       the x20 precharge mirrors turned 3 pA into 0.22 to 0.25 nA onto the gate node. VINT sat
       0.26 to 0.50 V off.
     - fails ``dc_range``
     - A 2.5 nA bleed beside each boost diode keeps its precharge mirror off until the boost
       really conducts.
     - ``ac`` at every corner with -30 and +30 nA (row ``dc_range``).
   * - 20
     - loops at ff_cold with no sensor, first draft: Newton, gmin and source stepping failed, and
       so did a nodeset of the twelve top-level nets.
     - blocks CI
     - The circuit fixes of case 13. No nodeset is used.
     - Every run of ``signoff run`` with the transient fallback off. ``range`` sweeps the DC
       input from -30 to +30 nA and back, each point starting from the one before, so a railed
       second state would show in one direction (rows ``dc_range_sweep_up`` and
       ``dc_range_sweep_down``).
   * - 21
     - loops, servo and core instantiated intcore with the old VCMF on its + input, so the margins
       were measured on a circuit that is not the product.
     - gap in the stability rows
     - Every bench joins intcore's VCMF pin to VCM, as the top level does.
     - ``loops``, ``servo`` and ``core`` at every corner.
   * - 22
     - The proposed mid-rail window compared the divider tap with the filter output, which sits a
       follower's gate-source voltage (about 1 V) away, so it would have tripped at the correct
       operating point and held VCM 1 V low.
     - would block every row
     - The window compares the filter output and the replica servo's output, each shifted by an
       alike PMOS follower.
     - ``vcm_startup`` at every corner (row ``vcm_wake``), ``settle`` and ``enable``.
   * - 23
     - enable at ss_hot with +10 nA: the draft woke in 4.04 ms where the previous cells took
       3.55 ms, and on EN rising the timed bypass joined VCM to a discharged VCMF, so VCM fell to
       0 V for about 2 us.
     - margin, minor
     - The bypass and VCMF are gone with the new mid-rail block.
     - ``enable`` at every corner with -10 and +10 nA (row ``enable_wake``).
   * - 24
     - recovery at tt, 0 to +10 nA: VINT - VCM falls to -1.6 V, overshoots to +1.1 V and swings
       back to -0.59 V before it stays within 0.25 V at 2.7 ms; power-up at ss_hot with +10 nA after
       a 10 us ramp rings through three lobes of about 1 V, and IN leaves VCM by 0.29 V.
     - blocks ``model_recovery``; settling margin
     - Open.
     - None yet. ``recovery`` and ``settle`` hold the settling time only.
   * - 25
     - psrr at ss_cold with -10 nA over 8 mismatch samples: one sample fails dynamic gmin, true gmin
       and source stepping, and the run stops.
     - an integrator's own Monte Carlo stops
     - Open.
     - None yet. CI runs mismatch at tt, at ss_hot and for one row at ff_cold only.
   * - 26
     - Steps to +100 nA and -100 nA at ff_cold: the transient stops with "timestep too small" at
       iref_pin 0.1 ms after the -100 nA step.
     - recovery from overrange unknown there
     - Open.
     - None yet.
   * - 27
     - IN's input impedance is about 1/(2 pi GBW C_F), 1.5 to 2.3 kOhm, and no document states it;
       a sensor return of 10 kOhm and 200 pF takes 10 % of the 100 kHz gain at tt.
     - gain and bandwidth lost with a low source impedance
     - Open.
     - None yet.
   * - 28
     - The DC input ramped from -10 to +10 nA at 1 nA/ms moves VINT up to 0.69 V from VCM at
       ss_hot, which leaves no room for the THD row's swing at 3.0 V.
     - THD swing lost while the current drifts
     - Open.
     - None yet.
   * - 29
     - A decoupling capacitor on VCM brings the buffer's output pole down to its crossover; pm_vcm
       falls below 45 degrees.
     - the documents did not forbid it
     - Documents only: pin tables and operating conditions forbid it.
     - None; still fails.
