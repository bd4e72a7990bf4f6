AUTREG design review
====================

The plan and the design were reviewed five times. The first three readers had only the
specification and the plan and worked concrete cases through it by hand; the third also had the
first circuit and its results, and its case L6 comes from a simulation of that circuit. The fourth
review read the circuits, layout scripts, benches, model, logic, flow and documents after the
specification stood on the drawn core; one of its readers ran a short simulation, and decks kept
outside the project were run on the extracted core. The fifth read the plan's sections on the
supplies, the drive and the whole macro, and ran device operating points and the gate-driver and
power-stage schematics. The table keeps each failing case that held, its severity, the change
made and the bench, row or run that covers it now. Rows marked open are listed in
``signoff/pending``; cases of the fifth review that belong to work not yet built are marked so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 2 uA divider leaves 150 kohm behind the tap, so its time constant with the comparator and
       selector is 4 to 14 ns. Valleys land 2 to 5 mV low at 1 mA and a SAR decision can read a
       moving tap. A capacitive divider cannot follow the code.
     - serious
     - The string carries 8 to 12 uA (about 135 kohm), has no capacitive divider, and the tap
       time constant is held under 2.5 ns at ss_cold. The trim logic holds every trial code for
       two clocks.
     - open: ``tap_time_constant`` in ``signoff/pending``, 7.05 ns at ss_cold and 1.71 V against
       2.5 ns (trim bench, schematic). ``trim.tap_error_mv`` at every corner with its own row
       ``tap_settling`` (at most 1 mV) shows that trim reads a settled tap, but the tap lags a
       1 mA discharge by about 3 mV against the 1 mV booked.
   * - R2
     - From enable at 3.6 V and ff_cold the first phase-2 intervals drive cb toward -2.5 V, and
       the S2 and S4 drains clamp it near -0.8 V with peaks near 200 mA.
     - serious
     - Soft start: S3 is split into a 60 um segment and a 160 um main segment, and only the
       segment conducts in phase 2 while the output is below the coarse threshold (L6). S4 is
       wider than S3, so cb also stays up in steady phase 2 at 3.6 V.
     - ``regulation.cb_min_v`` at every corner and both inputs, own row ``cb_floor``
       (at least -0.3 V)
   * - R3
     - At ff_cold, 1 mA, with mismatch, rounding, droop, drift and tap lag put the valley at
       1.319 to 1.323 V, on or under the 1.32 V row.
     - serious
     - The tap lag is cut by R1 and the run code is the found code plus four.
     - rows ``regulation_low`` and ``regulation_high`` at every corner, and their mismatch rows
   * - R4
     - The sampled rows and the no-load run could make CI three times its plan.
     - serious (confirmed: the whole run of commit 9430d80 took 45 min 48 s on 8 cores, and
       clean-clone ``.ci/run`` runs took 30 min 5 s and 41 min 3 s; with the drawn core a
       clean-clone runs of commits 221c31c, 758bd3d and 8c7dfae took 26 min 1 s, 26 min 33 s and
       24 min 24 s; with the model, logic and flow benches that of commit 4977a43 took 41 min 45 s,
       and with the supply benches those of commits 0cce0c5, e421b07 and b05c1af took 45 min
       54 s, 35 min 20 s and 36 min 43 s, the last clean-clone run)
     - The sampled rows run at the typical corner only. A mismatch run of the regulation bench
       skips the load step, and the divider current shortens the no-load skip period. The KLU
       solver and a shorter no-load run cut the whole run from 18,300 to 15,700 CPU-seconds, with
       the truncation-error factor of 1 in every bench adding to it. Then the function bench
       from near regulation, the merged extraction of the core and the phase generator without
       its counter brought CI under the 30-minute aim (L3). After the supply benches a trim
       mismatch sample leaves out the tap settling and the regulation bench's 1 mA window starts
       earlier (P4).
     - wall time of each configuration, printed by ``.ci/run``; the README and the design notes
       ("CI time over its aim", "CI time with the supplies") give the whole-run times
   * - R5
     - Ripple at ff_cold, 3.6 V with a 170 pF flying capacitor and 0.2 ohm of output capacitor
       resistance comes to about 140 mV against 150 mV.
     - minor
     - C_fly is 150 pF (25 units of 6 pF) and C_out 2.5 nF, a ratio of 0.06. The kit's MIM model
       carries no plate resistance, so the output capacitor's series resistance is not simulated
       until it is extracted.
     - row ``ripple`` at every corner and both inputs
   * - R6
     - With incomplete transfer and 4 pF of switched and plate capacitance the efficiency at
       3.0 V, ss_hot is 64 to 67%.
     - minor
     - Full loss table in the plan. The first-cut switches alone exceed the 2.0 pF budget of
       switched gate capacitance, see the design notes.
     - row ``efficiency`` at every corner and both inputs
   * - R7
     - Steps were checked only at codes 0, 31 and beside the result.
     - minor
     - The trim bench solves the divider ratio at all 32 codes in every sample and takes the
       steps from adjacent ratios.
     - row ``trim_step``
   * - R8
     - Timing budgets were set at ss_cold only, while the thick-oxide drivers are slowest hot.
     - minor
     - Dead time of 1 to 3 ns and at most 5 ns from decision to phase 1 at every corner.
     - row ``decision_to_phase1`` of ``signoff/phase_gen.toml`` and the dead-time rows of
       ``signoff/core.toml``, at every corner on the extracted layouts
   * - R9
     - A thin-oxide NMOS tap selector has no overdrive at ss_cold and 1.71 V.
     - minor
     - Transmission-gate selector, at least 0.3 V of overdrive there.
     - ``trim.tap_error_mv`` at ss_cold
   * - R10
     - The reference talk prints the duty-cycle factor of the output resistance inverted.
     - minor
     - The plan and the model use the corrected form.
     - ``make model-test`` (tests/model/autreg_model_tb.sv), which checks the duty-cycle form
       with unequal phases and loops against the model's output resistance (M2)
   * - R11
     - The first pulses after enable peak near 200 mA at ff_cold.
     - minor
     - Soft start of R2.
     - ``regulation.startup_peak_ma`` at every corner and both inputs

Second review
-------------

Its cases were numbered S1 to S4 until the fourth review, whose cases are S1 to S8 in the plan's
review table; they are B1 to B4 here so that each id names one case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - With vin up and vddl at 0 V every cross-coupled level shifter is undefined, and S1 with
       S3 on would put vin on the core rail.
     - serious
     - A hold-off on vin in the gate driver keeps every switch off until vddl is valid. Since
       the hold-off tracks the shifters (S1 below), a power-on assist makes it follow a fast vin
       ramp while vddl is missing (design notes, "Power-on with vddl missing").
     - row ``supply_order`` (bench ``supply_order``, both orders, trim_ref low and high) at every
       corner
   * - B2
     - A code written back through the load port could get the four-code offset twice or not
       at all.
     - serious
     - The stored code is the final ``trim[4:0]``, loaded with nothing added.
     - Icarus testbench (trim, read, reset, reload, compare); the regulation bench reloads the
       code read after its own search
   * - B3
     - Soft start that ends only on a skipped cycle may never end at ss_hot, 3.0 V and 1 mA.
     - serious
     - First a 64-clock timeout. Now soft start ends when the output passes the coarse
       threshold (L6), and the 60 um soft segment carries 1 mA to 1.34 V at ss_hot and 3.0 V,
       above that threshold.
     - own row ``soft_release`` (``regulation.soft_release_us``, at most 4 us) at every corner
       and both inputs
   * - B4
     - Pulses lock to the clock, so loads of 0.1 and 1 mA alone can miss the worst valley and
       ripple in between.
     - minor
     - The regulation bench ramps the load slowly from 1 to 0.8 mA and takes its valleys and
       pulse-to-pulse ripple into the reported extremes.
     - rows ``regulation_low``, ``regulation_high`` and ``ripple``

Third review: drawn core, model and the first circuit
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Three separately drawn blocks leave every route between them (phase lines, gate lines)
       in no layout, so their load and the symmetry of the phase paths are never extracted.
     - serious
     - A fourth drawn cell, core, places power_stage, gate_driver and phase_gen and draws every
       route between them. The switches sit in one row under the array, the driver channels
       under the switches and the phase generator under the driver's phase pins.
     - ``signoff/core.toml`` (DRC, LVS, dead times and route skew on the extraction); every row
       of ``signoff/autreg.toml`` runs on the core's extraction
   * - L2
     - Mirror-image channels would undo the deliberate skews that hold cb up.
     - serious
     - Only ph1 and ph2 are matched, from identical inv_2 buffers to three nand2 inputs each
       (a load twin on ph1) on equal routes. The channels keep their own skews.
     - rows ``dead_time_min``, ``dead_time_max`` (1 to 3 ns) and ``route_skew`` (50 ps) of
       ``signoff/core.toml`` at every corner
   * - L3
     - Finger-level extraction makes the whole-circuit runs slower.
     - serious
     - Measured: the function bench at tt took 41 s on the schematic, 108 s on Magic's
       finger-level extraction and 49 s on the extraction with its fingers merged by
       ``scripts/merge_fingers.py`` (``extracted = "build/extracted/core_merged.spice"``).
       Benches start near regulation where their rows allow.
     - wall time of each configuration, printed by ``.ci/run`` and given in the README
   * - L4
     - Efficiency at ff_cold and 3.6 V was 62.8%, 0.8 points over the row.
     - serious
     - The figure was low by about four points because of how it was measured (design notes,
       "Efficiency read up to four points low"). Switches were narrowed to the 55 ohm loop
       budget at ss_hot and the drivers scaled with them. The extracted netlist is read for the
       capacitance of the switch gates, ct and cb.
     - row ``efficiency`` at every corner and both inputs on the extracted core; the
       ``switched_charge`` row of ``signoff/gate_driver.toml``; the capacitance bench of
       ``signoff/core.toml`` (each switch gate, ct, cb) and the core bench's driver charge
   * - L5
     - About 170 uW at ff_cold and 3.6 V were not explained by the plan's loss terms.
     - serious
     - The missing power was the bias of the trapezoid rule on saved current spikes under the
       damped integration. Charge and energy now come from integrators inside the simulation,
       and the regulation bench prints the loss budget at every corner.
     - regulation figures ``loss_ratio_uw``, ``loss_stage_uw``, ``loss_driver_uw``,
       ``loss_logic_uw``, ``stage_charge_pc``, ``driver_charge_pc``; row ``model_agreement``
       (bench ``model``) at every corner, whose model has a parameter for each of these losses
       and agrees with the transistors within 0.5 points
   * - L6
     - After a stopped clock the first full-drive pulses took cb to -0.383 V at ff_cold, 3.6 V.
     - serious
     - A second comparator on a fixed string node (about 1.27 V of output), evaluated at the
       falling clock edge just before phase 2, holds the main S3 off while the output is below
       it. This replaces the soft-start flop and its 64-clock timeout. The soft segment is
       60 um so that it still carries 1 mA above the coarse threshold at ss_hot and 3.0 V.
     - own rows ``cb_recovery`` (bench ``recovery``: clock stop, overload, en low) and
       ``recovery_events`` (each event at least 250 mV down), and ``cb_floor``, at every corner
       and both inputs
   * - M1
     - The array's met3 bottom plate with the S2 and S4 drains puts about 2 pF on cb.
     - minor
     - Nothing runs under the array.
     - own row ``cb_capacitance`` of ``signoff/core.toml`` (at most 2 pF; 1.58 to 1.62 pF on the
       extracted core)
   * - M2
     - The coth form holds only for equal phases and equal loop resistances.
     - minor
     - The model's own test checks the coth form with equal phases and equal loops, and the
       duty-cycle form (1 - ab) / (4fC (1 - a)(1 - b)) with 17 and 33 ns phases and loops of
       120 and 40 ohm, which tells a swapped phase apart.
     - ``make model-test`` (tests/model/autreg_model_tb.sv) and tests/test_model.py, which
       plants a doubled flying capacitor, doubled switches, a swapped phase, a wrong offset sign
       and a lost gate charge in copies of the model and sees each fail
   * - M3
     - Capacitance-only extraction hides strap resistance in the phase loops.
     - minor
     - Straps are wide and short. Their resistance is estimated by hand in the design notes.
     - row ``output_current`` of ``signoff/power_stage.toml`` on its extraction

Fourth review: the drawn converter and its supplies
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With en high and the clock running, vddl falling slowly through the window between the
       level shifters' limit (about 1.29 V at ss_cold) and the hold-off's trip (about 1.10 V)
       left all four switches on. The brownout bench on that driver read 3,493 pC through S1
       and S3 and 6,655 pC through S2 and S4 at ss_cold and 3.0 V (design notes, "Logic-rail
       brown-out").
     - serious
     - The hold-off's detector is a ratio of thick-oxide devices like the shifters, trips 50 mV
       or more above their limit and releases with 50 to 63 mV of hysteresis. A power-on assist
       keeps it following a fast vin ramp while vddl is missing.
     - rows ``brownout_13`` and ``brownout_24`` (bench ``brownout``, at most 1 pC each) at every
       corner and both inputs; row ``supply_order``
   * - S2
     - The board capacitor sat across an ideal source and the die's vss on the bench ground, so
       the die's vin rang from 3.32 to 3.84 V at ff_cold and 3.6 V.
     - serious
     - The board and package network of benches/include/board_supply.spice feeds every
       whole-converter bench and the core bench, output figures are read against the die's
       vss, and the block vin_decap (348 pF behind 2 ohm) decouples the die.
     - row ``vin_swing`` (``regulation.vin_swing_v``, at most 0.3 V) at every corner and both
       inputs
   * - S3
     - The driver's ground reached the core's vss pin through about 21 ohm and the phase
       generator's rails through about 30 ohm each, in no simulation.
     - serious
     - met4 and met5 buses with via arrays, 0.84 ohm to the driver's ground, 0.83 ohm to its
       supply and at most 1.19 ohm on the phase generator's rails, and a 2.36 pF decoupling
       capacitor at the driver.
     - the table in the design notes ("Supply wiring of the core") and ``make core-rc``, the core
       bench on a resistance-and-capacitance extraction, beside the capacitance-only figures
       ("Core on a resistance extraction")
   * - S4
     - The trim logic was clocked at 20 MHz all the time, about 28 uW at tt, and no bench
       counted it.
     - serious
     - The registers are clocked through the kit's sky130_fd_sc_hd__dlclkp_1 outside a search or
       a load. The no-load bench adds the idle logic's power from a deck of its synthesised
       netlist.
     - row ``no_load_power`` (``no_load.power_uw`` with ``logic_power_uw`` in it); the logic bench,
       the reset test and ``make flow``, whose report fails without exactly one clock gate
   * - S5
     - The coarse threshold, which sets the phase-2 limit, was measured by no bench and its
       mismatch never sampled.
     - serious
     - The trim bench prints it referred to the output at every corner and in each sample.
     - rows ``coarse_threshold`` (at most 1.30 V at three sigma over 30 samples) and
       ``coarse_threshold_corners``; ``recovery_events``, ``cb_recovery`` and ``soft_release``
       show that it sits high enough
   * - S6
     - The table here said R1 was met, left R10 open and cited a CI time that was not the last.
     - serious
     - Entries R1, R4 and R10 corrected.
     - reading of this table against ``signoff/pending`` and the README
   * - S7
     - The fault that must move a figure of the model was judged on the transistors' trim step.
     - serious
     - The model bench prints the model's own trim step.
     - row ``model_trim_step`` at tt and the fault ``divider_segments_halved_model``
   * - S8
     - The logic bench's model parameters were described as typical-corner figures, and comments
       on the removed soft-start timeout and the coarse decision's clock edge were stale.
     - minor
     - tests/cases/model_params_tt.txt is described as typed-in test values. Comments mended.
     - reading

Fifth review: plan for the supplies, the drive and the whole macro
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A thin-oxide S4 on vddl would see 2.04 to 2.19 V across its gate and drain against its
       1.95 V rating.
     - serious
     - S4 stays thick-oxide on the vin driver. The lean drive is not built yet.
     - rows ``cb_floor`` and ``cb_recovery`` as before; the drive step's notes when it is built
   * - P2
     - An S4 chain on vddl would let go of cb before S3.
     - serious
     - Removed with P1.
     - dead-time rows of ``signoff/core.toml`` and the cb rows
   * - P3
     - After a deep vddl dip the trim logic could come back with en and sel_ref high and pulse
       the stage on every clock against trim_ref.
     - serious
     - ready, the hold-off's vddl-good signal on vddl, resets the trim logic; en and sel_ref come
       out of reset low until a search or a load completes; sel_ref high blocks phase 1.
     - rows ``logic_bench`` and ``logic_reset`` (ready dropped during searches and after loads,
       20 output bits in the reset test); bench ``brownout``
   * - P4
     - New benches could take CI from about 42 minutes to 47 to 69 minutes on 8 cores.
     - serious
     - The brownout deck runs on the core with short ramps, the logic's idle power comes from
       its own 1 us deck, and each new bench's CPU time was measured at one corner first.
     - wall time of each configuration, printed by ``.ci/run``; the estimate and the clean-clone
       run in the design notes ("CI time with the supplies") and the README
   * - P5
     - The output capacitor's strap resistance cannot fail on a capacitance-only extraction.
     - serious
     - Not built: the output capacitor is still a schematic, so no row reads its straps yet.
     - not built; no row stands for it until the output capacitor is drawn
   * - P6
     - The stretch efficiency needs about 1.5 pF of switched charge, not 2.0 pF.
     - minor
     - Not built: the switched charge is 2.83 to 3.15 pF.
     - open: ``gate_driver:spec:switched_charge`` in ``signoff/pending``
   * - P7
     - The power stage's row binds at ss_hot, where narrower S1 to S3 still leave margin.
     - minor
     - Not built: the switches keep their widths.
     - row ``output_current`` of ``signoff/power_stage.toml`` at every corner
   * - P8
     - Charge through S1 and S3 together is swamped by normal conduction.
     - minor
     - The brownout bench counts only the charge that flows while both gates of a pair are on.
     - rows ``brownout_13`` and ``brownout_24``

Datasheet against the runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The datasheet gave 4.52 mV as the smallest trim step, called the valley-to-peak ripple
       mVpp, and left out that the vin swing is read with damped integration.
     - minor
     - Datasheet and README reworded.
     - rows ``trim_step``, ``ripple`` and ``vin_swing``
