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
tap at the first operating point). Every bench fails on the mismatch message.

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
