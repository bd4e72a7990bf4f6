AUTREG design notes
===================

Each entry is a design failure met while building the converter, with its cause and the fix taken.
Figures name the simulation that made them. All are schematic simulations.

Comparator decided "output low" every cycle
-------------------------------------------

The first StrongARM decided that the tap was low in every cycle, even with 10 mV of overdrive.
Evaluation pulls the tap down by about 100 mV through the input pair's gate charge, while vref,
decoupled by 40 pF, does not move. The kickback therefore acted as a large offset. The vref input
is now fed through a replica of the tap's source (28 string units, a MIM stand-in for the string's
poly capacitance and a copy of both selector ranks), so both inputs see the same kick. The replica
assumes the 5 fF tap wire load of the top level, and a change to the tap wiring or the selector
must be carried into it. A residue of about 4 mV at the output remains between codes 0 and 31,
which a ratio-only step figure does not show (comparator and divider together at tt, codes 0,
13, 14 and 31).

Tap time constant above its budget
----------------------------------

The tap time constant is 4.16 ns at ss_cold (small-signal, clock low), against a budget of 2.5 ns.
The poly string alone gives 1.27 ns, and the rest comes from the two selector ranks in series and
their junctions. An earlier selector that left every idle group connected gave 8.1 ns; opening
only the selected group brought it down. The settling error 75 ns after an 8-code step is still
far below 1 mV (trim bench), so trim is not affected, but the tap lag at 1 mA is about 1.8 mV at
the output instead of the 1 mV booked in the valley budget. The budget item stays open.

Second transient loses the trim logic
-------------------------------------

A second ``tran`` in one ngspice process after ``reset`` or ``alterparam`` left every output of
the d_cosim trim logic at 0, with only a message about mismatched XSPICE input counts and an exit
code of 0. Icarus can't be restarted inside one process. Benches that need the logic and another
analysis now run two ngspice processes on one netlist that differs only in XSPICE lines and
parameters, which draw no mismatch. With the same seed both processes then draw the same sample
(checked on a poly resistor and a MOS with seeds 7 and 8, and in every trim run by comparing the
tap at the first operating point). The regulation bench searches with the divider, comparator and
logic alone, placed in the order of the top level, and compares the first tap ratio of both
processes. Another sample moves that ratio by about 1e-3 (seeds 3 and 4 at tt, 27 C, both decks),
while the search's 27 C against the corner's 85 C moved it by 4.2e-5 (seed 5), so the check allows
2e-4. A first limit of 1e-5 failed a good sample for that reason. Every bench fails on the
mismatch message of XSPICE.

Full-circuit simulation time
----------------------------

The whole converter at tt cost about 85 s of CPU per simulated microsecond (function bench, 4 us in
348 s, about 700 transistors, 16 ms a time point). KLU failed the operating point. Device bypass
cut the time by only 10% over 4 us and moved the valley by 10 mV, so it is not used. The regulation
bench was shortened instead: a mismatch sample starts from initial conditions near regulation and
skips start-up and the load step, whose rows do not read mismatch samples.

ngspice control traps in the benches
------------------------------------

In a control section ``>`` is an output redirect, so comparisons are written ``gt``. A vector made
by ``let`` is lost when ``tran`` opens a new plot, so the bisection in the trim bench keeps its
bounds in shell variables. Messages on stderr landed inside printed numbers (``1.Note: ...``),
which made the divider ratio look non-monotonic, so the benches write stderr to a file of its own
and scan both.

trim_ref reaches vout while vddl is off
---------------------------------------

The supply-order bench first held trim_ref at 1.35 V throughout and found vout at 0.94 V in both
supply orders with en low. With vddl at 0 V both divider select switches (thin-oxide PMOS, gates
from vddl inverters) conduct, so trim_ref charges vout through the two switches. The gate driver's
hold-off kept every power switch off, so vin never reached vout (the bench's own figure). trim_ref
must therefore stay low while vddl is off, which the bench now does. A select switch that opens
without vddl would remove the condition and stays open.

Soft-start timeout never fired
------------------------------

In the first cut of the phase generator the last counter stage had a floating D input, so the
64-clock timeout never ended soft start. At ss_hot, 3.0 V and 1 mA the weak soft-start stage
stalls near 1.13 V and never skips a cycle, so the output stayed there. D is tied to vddl. With a
behavioural comparator in the gate-driver testbench, soft start then ends 3.30 us after enable at
ss_hot and the valley stays at or above 1.32 V from 3.57 us. The counter was later rebuilt from
single-phase-clock stages of 10 transistors (362 transistors in the block before, 205 after), which
cut the whole converter's simulation time by about 40% with dead times unchanged within 3 ps.

cb below -0.3 V after a faster S4 turn-off
------------------------------------------

A faster S4 turn-off left cb floating while the S1 and S3 gate edges coupled into it, and cb
reached -0.357 V in regulation at ff_cold. The final stages are now sized so that S4 turns on
before S3 and off after it, and S2 turns on before S1, which gave -0.244 V (gate-driver testbench,
ff_cold, 3.6 V, 1 mA).

Dead time too short in the first driver
---------------------------------------

The first cut gave 0.63 ns of dead time at tt. The delay lines of the non-overlap generator were
lengthened to 1.54 to 1.85 ns at tt and 1.14 ns at ff_cold, the lowest corner.

Switched charge per pulse
-------------------------

The driver and switches draw 11.8 pC from vin per pulse at tt (3.57 pF at 3.3 V), of which the
driver alone takes 5.3 pC. Cross-conduction accounts for only about 0.5 pC, so the charge is in
the final stages' gate and junction capacitance. Narrower final stages need the dead times and
the switching order tuned again, and this stays open against the 2.0 pF budget.

Function bench read during soft start at ss_hot
-----------------------------------------------

The first function bench read the valley from 3 to 4 us after the start. At ss_hot the soft-start
stage cannot reach the threshold, so soft start lasts its full 64 clocks (3.2 us after enable), and
the bench read 1.222 V at 3.0 us, under the 1.30 V row, while tt (1.352 V), ss_cold (1.309 V) and
ff_cold (1.348 V) passed (first full sign-off run). The valley is now read from 4.5 to 5.5 us,
after soft start has ended at every corner.

CI time over its aim
--------------------

The whole converter simulates at about 2.5 CPU-minutes per microsecond at 3.6 V and more at 3.0 V,
where it pulses more often (regulation bench, sign-off run of commit 44ce266, relative tolerance
2e-3). A 9.8 us load sequence at 3.0 V did not finish within its 40-minute limit. The 41
regulation runs alone then exceed the 30 minutes that CI aims at. The load sequences were cut to
8.8 us for a corner run and 1.7 us for a mismatch sample, the relative tolerance was raised to
3e-3 and the time limits to 60 minutes. A whole run is still estimated at 60 to 90 minutes.
Faster benches need fewer transistors in the divider's decoder and the gate driver, or a shorter
soft-start timeout, which shortens every run from enable. A second sign-off run in this work was
slowed to half speed by simulations left over from a stopped run, so its times are not used here.
