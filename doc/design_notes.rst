AUTREG design notes
===================

Each entry is a design failure met while building the converter, with its cause and the fix taken.
Figures name the simulation that made them, and say where they come from the drawn core's
extraction; the others are schematic simulations.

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
the output instead of the 1 mV booked in the valley budget. The pick decoders were later removed,
so the idle groups' nodes load the string again, and the trim bench reads 7.05 ns at ss_cold
(whole sign-off run of commit 8c7dfae), a lag of about 3 mV at 1 mA. Every valley row is met with
it. The budget item stays open in signoff/pending with these three figures.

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
was then held low in that bench while vddl was off. The select switches are now thick-oxide nmos
devices with their gates on vin through level shifters, and a vddl detector pulls both gates low
while vddl is missing. With trim_ref held at 1.35 V in both supply orders (cases c and d of the
supply-order bench) vout stays at 0.092 mV at tt (`signoff sim` of the supply_order bench on the
schematic).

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

The whole converter simulated at about 2.5 CPU-minutes per microsecond at 3.6 V and more at 3.0 V,
where it pulses more often (regulation bench, sign-off run of commit 44ce266, relative tolerance
2e-3). A 9.8 us load sequence at 3.0 V did not finish within its 40-minute limit. The load
sequences were cut to 8.8 us for a corner run and 1.7 us for a mismatch sample, the relative
tolerance was raised to 3e-3 and the time limits to 60 minutes. A CI run of that state failed after
91 minutes without naming the rows that failed (its log was cut to the pending list); the next
entry shows the cause. Two further cuts followed:

- The divider's 32 pick decoders (a nand2 and an inverter per tap, 192 transistors) were removed.
  The first selector rank is now driven by the three low code bits alone, so one switch is on in
  every group and the idle group nodes sit on their taps. The cost is about 15 fF more on the
  string during a code change; the trim bench's tap error stays under its 1 mV row (0.26 mV at
  ss_cold in the first whole sign-off run of this change, 0.072 mV in the second). The converter fell from 749 to 557 transistors and
  a Newton iteration from 2.9 to 2.1 ms (function bench at tt, 1.5 us, profiled by hand).
- The largest time step of the function and regulation benches was raised from 0.5 and 1 ns to
  2 ns, which the clock edges and pulses still bound. On the function bench at tt this cut the
  run from 193 s to 136 s; the valley moved from 1.349 V to 1.347 V, inside the 10 mV that the
  pulse pattern moves it from run to run.

``scripts/run_signoff.sh`` now keeps each configuration's output in build/ and repeats its failing
lines after the wall times, so a cut CI log still names the failures.

Later cuts: the KLU solver (30% less time on the function bench, same figures to 0.3 mV) and a
no-load run of 18 us instead of 30 us. The truncation-error factor of 1 in every bench ("No-load
power read seven times too high") then added time to the plain decks. The whole sign-off run of
commit 9430d80 took 45 min 48 s on 8 cores and 15,700 CPU-seconds (against 18,300 for the run
of 2da81fb, which also held one run at its 60-minute limit): 35.5 minutes for the specification
rows, where the corner regulation runs take 9 to 17 minutes each and the one at tt and 3.3 V, which
only the stretch rows read, starts last; then 10 minutes for the planted fault's function run
alone. Clean clones then ran `.ci/run` in 30 min 5 s (commit e0d2a25: specification rows
1,376 s, planted fault 417 s) and in 41 min 3 s (commit b79f941: 1,838 s and 614 s), both with the
same table of figures, so the same work takes 30 to 46 minutes on this machine. The 30-minute aim
is not met.

Regulation runs that never finished
-----------------------------------

In the first whole sign-off run after those cuts, 39 of 41 regulation runs took 2 to 23 minutes,
but the corner run at tt and 3.0 V and mismatch sample 2 at -40 C and 3.0 V were still running at
the 60-minute limit and failed it. Run by hand with ngspice's progress output, sample 2 went on
normally up to 211.5 ns, 11.5 ns after enable, and from there advanced in steps of 0.3 to 0.6 ps,
with body nodes of the logic cells alternating by nanovolts from point to point: the ringing of
the undamped trapezoidal rule, which the truncation-error control then follows. ngspice lowers
the truncation-error factor to 1 wherever XSPICE devices are present, here the trim logic in
d_cosim, which makes that control tight. The same deck under the same sign-off settings got past
the point with method=gear (66 s to 0.3 us), with rshunt=1e12 (62 s), with reltol=1e-3 (104 s)
and with xmu=0.4 (51 s); the undamped deck had not reached 212.3 ns after 400 s. xmu=0.4 mixes a
little backward Euler into the trapezoidal rule, and is now in the project's ngspice options. Over
the whole 1.7 us of sample 2, xmu=0.4, rshunt=1e12 and gear gave lowest valleys of 1.3419,
1.3420 and 1.3421 V.

Looser truncation error gave wrong decisions
--------------------------------------------

Raising the truncation-error factor of the regulation bench back to 10 (ngspice's xtrtol) made a
run five times faster, but wrong. At ss_hot and 3.0 V the stage fired at 0.1 mA with the output
at 1.377 and 1.394 V, 20 to 35 mV above its threshold, and reported a highest valley of 1.394 V
against the 1.38 V row; with the factor at 1 the same run's light-load valleys were 1.358 to
1.361 V. At tt, -40 C and 3.0 V, the soft-start release flop, clocked on the falling edge, lost
its state on a rising clock edge inside one 0.36 ns step, so soft start came back on 0.5 us after
it had ended and the start-up never settled. At factors of 2 and 3 (xtrtol) the ss_hot run took
about 70% and 60% of the time and its figures stayed within the spread that the pulse pattern
gives (lowest valley 1.346 and 1.344 V against 1.349 V at 1, efficiency 67.2 and 67.4% against
68.2%), but with one wrong edge seen at 10 no factor above ngspice's own is used. All are
`signoff sim` runs of the regulation bench on copies of the project.

This is not yet a cure. In the next whole sign-off run (with xmu=0.4, 1 h 23 min on 8 cores,
18,300 CPU-seconds) every other row was met, but mismatch sample 7 at -40 C and 3.0 V hit the
60-minute limit again: run by hand, its time stopped advancing at 1.54559 us. The next entry
gives the cause and the fix.

The mismatch sample that still crept
------------------------------------

Sample 7 (-40 C, 3.0 V) was run by hand with every node saved, up to the point where it slows. It
advanced normally to the falling clock edge at 1.535 us and then in steps of 73 fs (median of
1,056 steps up to 1.53618 us). Over those steps the comparator was precharging (its output nodes
rising from 1.59 to 1.75 V, the tap kicked to 1.06 V), and the nodes that changed direction most
often, 400 to 520 times, were the internal body nodes (body, sbody, dbody) that the kit's
rbodymod = 1 gives each transistor, in the gate driver's input cells, the divider's code inverters
and the comparator, moving by nanovolts. These nodes are very stiff, and the trapezoidal rule lets
a stiff mode flip sign from step to step: at xmu 0.4 it shrinks by only a third a step, and the
truncation-error control, made tight by the factor of 1 that XSPICE devices impose, follows it.

The same deck, run to 1.540 us, got past the point with method=gear (214 s), with xmu 0.3 (119 s)
and with xmu 0.2 (131 s). With xmu 0.4 and the KLU solver it also got past (88 s), but only
because the rounding differs, which is no cure. The project now uses xmu 0.3, which shrinks a
stiff mode by more than half a step, and KLU for speed. All eight samples at -40 C and 3.0 V then
finished, in 100 to 151 s each, with lowest valleys within 0.6 mV of the xmu 0.4 runs of the other seven
(`signoff sim` of the regulation bench with 8 samples at those conditions). The efficiency figure
then read lower: at tt and 3.0 V 65.5% against 66.8% at xmu 0.4, with valleys within 0.3 mV and
start-up unchanged. That difference was later traced to the way the bench integrated the input
current, not to the circuit ("Efficiency read up to four points low"). Gear was not taken because
it ran about twice as long.

No-load power read seven times too high
---------------------------------------

With xmu 0.3 (previous entry) the whole sign-off run of commit 8b30f1e met every row that is not
pending except no-load power: 196 uW against 100 uW, where the run before had read 28 uW. Between
pulses the bench drew a steady 49 uA from vin instead of 0.24 uA. The deck saved whole showed why:
the soft-start release flop (a kit dfrtn cell, clocked on the falling edge) took its input at each
falling clock edge and lost it again half a nanosecond later, so the soft-start path toggled on
vin every clock. The plain decks ran at ngspice's default truncation-error factor of 7 (only the
decks with the trim logic in XSPICE get 1), and the flop's internal transfer fell between too few
time points: the same failure as the wrong-edge flop seen at a factor of 10. Raising en after a
clock, so that the flop starts from its reset as in the product, did not help on its own (193 uW,
by hand with the same options).

Fix: the truncation-error factor is 1 in every bench (project options), and the no-load bench
raises en one clock after the start. The no-load bench then read 29.9 uW with a 13.6 us skip
period (`signoff sim` of the no_load bench at tt). The function bench at tt ran 2.3 times longer
(325 s with two other runs beside it) and read 1.3489 V, against 1.3469 V at the factor of 7.

Efficiency read up to four points low
-------------------------------------

The regulation bench took the input energy as the trapezoid-rule integral of the saved pin
voltage and current. Under the damped integration of the project's options (xmu 0.3) ngspice
does not move charge by the trapezoid rule, and around a 30 mA phase-1 spike, with short steps on
the rising edge and longer ones on the decay, the two disagree by several percent. The same run
of a short deck at ff_cold and 3.6 V (2.5 us from near regulation, 1 mA, schematic with the
narrower switches) gave these efficiencies:

======================================  ==============================  ==========================
simulator options                       trapezoid on samples            integrator in the deck
======================================  ==============================  ==========================
reltol 3e-3, xmu 0.3 (project)          63.60%                          67.58%
reltol 1e-3, xmu 0.3                    64.56%                          67.58%
reltol 3e-3, xmu 0.5 (undamped)         67.58%                          67.58%
reltol 3e-3, gear                       68.87%                          67.58%
reltol 3e-4, xmu 0.45                   did not finish in 60 minutes
======================================  ==============================  ==========================

The charge that the integrator counts agrees with the output: twice the stage's charge per pulse
less the plates' share equals the charge delivered to vout, while the trapezoid figure left 9% of
the input charge unaccounted for. The first circuit, run the same way, gave 68.0% at ff_cold and
3.6 V and 68.4% at ss_hot and 3.0 V, against 64.4% and 66.5% by the trapezoid rule. This is the
5 points at ff_cold and 3.6 V that the plan's loss terms did not explain, and the 0.7 to 1.8
points that the damping was thought to cost. Charge and energy are now integrated inside the
simulation (a behavioural current into a 1 F capacitor, in the benches only) in the regulation,
no-load, gate-driver and power-stage benches. The no-load bench, which used ``meas integ``, read
29.9 uW before and 32.2 uW after, with the coarse comparator added in between.

Efficiency depended on where the window ended
---------------------------------------------

At 3.6 V the stage pulses about four times a microsecond, so the 0.8 us window of steady 1 mA
holds two or three pulses, and successive valleys differ by a few millivolts as the pulses lock to
the clock. The energy left on the 2.5 nF output capacitor between the window's ends was not
counted, and 5 mV of difference is 2.5% of the window's output. The bench now senses the current
that the core delivers into vout and the current that the divider takes from it, and counts the
delivered energy less the divider's as the useful output. At tt and 3.3 V the same run read 69.2%
by the load's energy alone and 71.4% with the stored energy counted (`signoff sim` of the
regulation bench at tt on the extracted core).

Switched charge and the loop budget
-----------------------------------

The first switches (S1 400, S2 380, S3 380, S4 300 um) gave 45 ohm in the phase-1 loop and 32 ohm
in the phase-2 loop at ss_hot and 3.0 V, against 60 ohm allowed, and 3.9 pF of switched charge
per pulse from vin (14.1 pC at ff_cold and 3.6 V, short deck above). Measured at 100 um, S1 has
91 ohm and S2 and S3 86 ohm at ss_hot and 3.0 V, S4 29 ohm. The widths that give the least gate
for a 55 ohm phase-1 loop are in the ratio of the square roots of those figures: S1 330 and S2
320 um. Phase 2 lasts longer than phase 1 and was oversized; S3 and S4 were first cut to 250 and
200 um and then set to 220 (with the 60 um soft segment) and 240 um for the cb floor (next
entries). The drivers' last stages were scaled with their switches. The driver's charge fell from
3.9 pF to 3.1 pF times vin on the schematic and reads 3.0 to 3.4 pF on the extracted core, still
over the 2.0 pF budget. Of that, the switch gates themselves are 1.97 pF at 100 MHz on the
extracted core (capacitance bench of signoff/core.toml at tt, small-signal, the mean of each gate
held off and forced on), so about 1.2 pF is in the drivers' own stages and level shifters, where
the next cut must come from. The power stage's own bench delivers 1.96 to 2.31 mA at 1.32 V from 3.0 V
on its extraction, against 1.5 mA required.

cb after a stopped clock
------------------------

After the clock stopped for 1.5 us at 0.5 mA, the first full-drive pulses of the first circuit
took cb to -0.383 V at ff_cold and 3.6 V, because soft start acted only after enable. The soft
start flop and its 64-clock timeout were replaced by a coarse comparator: the same StrongARM on a
fixed string node, about 1.27 V of output, whose decision holds the main S3 off whenever the
output is below it. The soft segment must then carry 1 mA above that threshold at the weakest
corner, so it was widened. With the segment alone in phase 2 and a pulse every cycle, the output
at ss_hot, 3.0 V and 1 mA stalled at 1.11 V with 20 um, 1.29 V with 40 um and 1.34 V with 60 um
(S4 then 200 um; the final 240 um S4 only lowers the segment's loop resistance),
while the lowest cb from vout = 0 at ff_cold and 3.6 V moved only from -0.150 to -0.154 V
(20 and 40 um), because the segment saturates. It is 60 um.

The recovery bench (clock held low, a 12 mA overload, en low, from regulation at 1 mA, each
meant to pull the output at least 250 mV down; see "Recovery events too small at one corner")
then gave -0.329 V at ff_cold and 3.6 V on the schematic, and the lowest cb
fell in ordinary regulation pulses, whatever the threshold node (36 or 37 units below the top of
the string gave the same figure). S4 was widened from 200 to 240 um and S3 narrowed from 190 to
160 um, which cut the S4 share of the phase-2 loop: -0.291 V on the schematic and -0.256 V on the
extracted core (`signoff sim` of the recovery bench at ff_cold and 3.6 V).

The coarse comparator disturbed the trim
----------------------------------------

Both comparators kick the string when they evaluate and when they precharge. With the coarse
comparator evaluating at the rising clock edge, as the main one does, the trim bench's thresholds
at codes 0 and 31 rose by 18 mV (comparator offset 13.9 mV at the input). Moving its evaluation
to the falling edge, just before phase 2, left its precharge kick on the rising edge, and the
thresholds fell by 26 mV (offset -16.5 mV). Its precharge is now held off by a delay cell until
about 2 ns after the rising edge, when the main comparator's latch has decided: the offset read
-0.85 mV, against -1.9 mV with the coarse comparator's clock stopped (trim bench at tt, schematic).
Sampling at the falling edge also reads the output after phase 1, which is what sets the flying
capacitor's excess in the phase 2 that follows.

Finger-level extraction tripled the run time
--------------------------------------------

Magic's extraction of the core holds every finger as a device (384 transistors against 155 once
parallel fingers are merged) and about 1,000 wiring capacitors. The function bench at tt took 41 s
on the schematic, 108 s on the finger-level extraction and 49 s on the merged one, with valleys of
1.348622 and 1.348615 V on the two extractions. The whole circuit is therefore signed off on
``build/extracted/core_merged.spice``, written by ``scripts/merge_fingers.py`` from the netlist of
``signoff extract``, with every capacitor kept; signoff matches it against the schematic.

Delays on the drawn core
------------------------

On their extractions the delay cells of the phase generator were slower than on the kit's cell
netlists, which carry no junction areas and no wiring. With four delay cells in each non-overlap
line, the longest dead time at the switch gates was 3.25 ns at ss_hot (row at most 3 ns) and the
decision-to-phase-1 delay of the phase generator 2.71 ns (row at most 2 ns). Attempts:

=====================================  ============================  ============================
non-overlap line                       decision to phase 1, ss_hot   dead times, all corners
=====================================  ============================  ============================
2 x dlygate4sd3 + 2 x dlygate4sd1      2.71 ns                        1.80 to 3.25 ns
2 x dlygate4sd3 + 1 x dlygate4sd1      2.35 ns                        1.65 to 2.90 ns
2 x dlygate4sd3                        2.00 ns                        1.47 to 2.55 ns
=====================================  ============================  ============================

The third meets both rows, the delay row by 3 ps at ss_hot (`signoff run` of
``signoff/phase_gen.toml`` and ``signoff/core.toml``, extracted).

Ground strap against the power stage
------------------------------------

The first core drew the driver's ground up to the power stage's ground plate on met3, 0.2 um
under the stage's own met3 at its bottom edge, which failed the met3 spacing rules in both KLayout
and Magic. The strap runs on met4 at 1 um below the stage.

Select-switch drop in the same-sample check
-------------------------------------------

The regulation bench checks that its trim search and its run hold the same mismatch sample by the
tap's ratio at the first operating point. With the thick-oxide select switches the ratio of tap to
vout also moves with the switch's drop, which changes with temperature and vin: 3e-4 to 5e-4
between 27 C and 3.3 V and the corners, over the 2e-4 allowed, so 16 of 32 samples failed. The
check now takes the ratio of the tap to the string's top, below the switches. The first
whole run with the coarse comparator also failed all 32 samples for another reason: the bench
looked for the end of soft start in runs that start near regulation, where there is none.

Extraction notes
----------------

The power stage's extraction reads 6.9 pF more between ct and cb than the 81 units' model
value (about 4.6%), from Magic's met4-to-met3 overlap inside each unit; the same appears on a bare
generated array. The extraction is capacitance only. By hand, the metal of the switch straps is
0.21 ohm for S1, 0.30 ohm for S3, 0.65 ohm for S3s, 0.19 ohm for S2 and 0.24 ohm for S4 (drain and
source sides together), which moves cb by about 9 mV at a 37 mA peak on the S4 side. The diffusion
contacts add about 1.2 ohm a side on S1 and 0.6 ohm on S4 by Magic's contact values; a
resistance extraction run apart, not committed, gave about 1.0 ohm from S4's drains to cb. Whether
the device models already hold the contact resistance is not settled, so these are not simulated.

Crossings
---------

Each block's shortest bench was run once outside CI (`make crossings` at commit 8d38edd) at the
crossings of the specification's ranges, besides tt: slow and cold with low passives (ss, -40 C,
res and cap low, 3.0 V, vddl 1.71 V), fast and hot at the low supplies (ff, 85 C, 3.0 V,
1.71 V) and fast and cold with high passives (ff, -40 C, res and cap high, 3.6 V, 1.89 V). The
function bench covers the power stage, the trim bench the divider and comparators, and the core
bench the phase generator and drivers, all on the extracted core. Every row held, so no case was
added to the product's configuration.

==============================  ==========  ===============  ==========  =================  ========
figure (row)                    tt          ss_cold_rc_low   ff_hot_low  ff_cold_rc_high    limit
==============================  ==========  ===============  ==========  =================  ========
function valley (V)             1.3488      1.3495           1.3497      1.3469             1.30-1.40
largest trim step (mV)          4.552       4.560            4.558       4.544              6
tap error after 8 codes (mV)    0.0009      0.0007           0.0009      0.0003             1
tap time constant (ns)          5.37        5.24             5.18        6.37               2.5 (budget)
shortest dead time (ns)         2.02        2.07             1.93        1.47               1
longest dead time (ns)          2.29        2.35             2.24        1.69               3
phase route skew (ps)           4.9         6.3              5.0         3.6                50
==============================  ==========  ===============  ==========  =================  ========

Loss budget at 1 mA
-------------------

The regulation bench splits the input at 1 mA into the stage's and the drivers' charge per pulse
from vin, and the output into what the stage delivers and what the divider takes. The transfer
charge is half the delivered charge per pulse, what an ideal 2:1 stage would draw from vin. The
ratio loss is that charge at vin less the delivered energy, the price of regulating 1.35 V below
vin/2. The stage loss is the rest of the stage's input (plate and junction charge). The terms
add up to the simulated efficiency. Clean-clone run of commit 221c31c, extracted core:

=============  =====  ======  =====  ========  ===========  =====  =====  ======  =======  =====  ==========  =========
corner, vin    eff.   pulses  stage  transfer  driver       ratio  stage  driver  divider  logic  logic per   logic per
               (%)    (MHz)   (pC)   (pC)      (pC, pF)     (uW)   (uW)   (uW)    (uW)     (uW)   clock (pJ)  pulse (pJ)
=============  =====  ======  =====  ========  ===========  =====  =====  ======  =======  =====  ==========  =========
tt, 3.0 V      70.1   12.00   43.8   42.1      9.36, 3.12   142    63     337     13       26     0.35        1.56
tt, 3.6 V      68.9   4.00    130.8  128.7     11.99, 3.33  414    31     172     14       13     0.35        1.63
ss_hot, 3.0 V  70.1   12.00   43.8   42.0      9.34, 3.11   140    64     336     12       29     0.60        1.41
ss_hot, 3.6 V  69.1   3.64    142.6  140.4     12.01, 3.33  416    28     157     12       17     0.59        1.46
ss_cold, 3.0   72.2   10.77   48.6   46.8      9.13, 3.04   141    56     295     12       21     0.32        1.39
ss_cold, 3.6   69.8   3.33    148.0  146.3     11.82, 3.28  397    20     142     13       11     0.32        1.42
ff_cold, 3.0   68.5   13.33   39.6   37.9      9.41, 3.14   137    68     376     15       30     0.37        1.71
ff_cold, 3.6   67.9   4.29    119.5  117.5     12.11, 3.36  410    30     186     16       15     0.36        1.78
=============  =====  ======  =====  ========  ===========  =====  =====  ======  =======  =====  ==========  =========

At 3.6 V the ratio loss, about 410 uW, is the largest term at every corner. ff_cold is the least
efficient corner at 3.6 V because it pulses most often there (4.29 MHz, against 3.33 to 4.00): its
flying and output capacitors are 11.5% low, so each pulse carries less charge, and each pulse
costs the drivers about 12 pC at 3.6 V. At 3.0 V the drivers' loss is the largest term and the
pulse rate again sets the order. The first circuit's reading that ff_cold at 3.6 V was 5 points
below the plan came from the measurement ("Efficiency read up to four points low"); on the
schematic with today's sizes every corner and both inputs are at 69.2% or more (schematic run of
commit 8d38edd, listed in the README).

CI time with the drawn core
---------------------------

The function bench now starts near regulation (1.6 us instead of 5.5 us), the recovery bench is
5.3 us from near regulation, the whole circuit runs on the merged extraction, and the phase
generator lost its 64-clock counter (65 transistors). A clean-clone `.ci/run` of commit 221c31c
took 26 min 1 s on 8 cores: 1,456 s for signoff/autreg.toml (37 s of it the planted fault), 44 s
for core, 29 s for power_stage and 8 s each for gate_driver and phase_gen. With the capacitance
bench added to the core, a clean-clone run of commit 758bd3d took 26 min 33 s (1,491 s for
signoff/autreg.toml, 39 s for core), and with the longer recovery events one of commit 8c7dfae
took 24 min 24 s. The longest single
runs are the corner regulation runs at 3.0 V (8 to 9 minutes each, with eight runs sharing the
cores) and the no-load run (8 minutes); a mismatch sample takes about 2 minutes.

Recovery events too small at one corner
---------------------------------------

The recovery bench's events must each pull the output at least 250 mV below regulation, or they
do not test the phase-2 limit. In the clean-clone run of commit 758bd3d the 12 mA overload of
0.15 us pulled it only 242 mV down at ss_cold and 3.6 V, where the full stage still delivers
about 8 mA; earlier, a 0.75 us clock stop and en low gave 239 and 247 mV at ss_hot and 3.0 V on
the schematic. The stop lasts 0.85 us, en stays low for 1.0 us (0.85 us still gave 242 mV at ss_cold and 3.6 V,
since the drop depends on where in the pulse cycle en falls) and the overload is 14 mA. The
bench prints the smallest of the three drops, held by the own row ``recovery_events`` (at least
250 mV).

Generator cells that shared a name
----------------------------------

Magic's gencell names a generated device by a short hash of its parameters. In the first gate
driver two different pfets got the same cell name, so the second was drawn inside the first
one's cell and LVS failed. The driver's script draws each parameter set with the PDK's
``sky130::*_draw`` into a cell of its own and places copies with ``getcell``.

Logic bench
-----------

The logic bench runs the trim logic against the real-number model in Icarus. The trim logic's
en, sel_ref and trim drive the model, and the model's decision is fed back to the trim logic on a
20 MHz clock. The model reads its block parameters from tests/cases/model_params_tt.txt, which
holds typed-in test values of the size of the model bench's typical-corner figures (no run
wrote them), and the testbench drives the comparator offset
itself so that it can be swept. The expected code is found in the testbench by a scan over all 32
codes for the highest one at which trim_ref times the model's divider ratio, plus the offset,
reaches vref (0 if none does). It does not depend on the successive-approximation logic.

=====================  ==========================================================================
check                  cases
=====================  ==========================================================================
search and run code    trim_ref midway between the thresholds of adjacent codes, so that the
                       search ends at each code 0 to 31, at offsets of -20, -5, 0, +5 and +20 mV
trial codes            each trial is decided on at two rising edges, most significant bit first
saturation             trim_ref of 0, 1.0 and 1.25 V (code 0, run code 4) and of 1.6, 2.0 and
                       3.3 V (code 31, run code 31), at -20 and +20 mV
load port              each stored run code, and every code 0 to 31, loaded after a reset, gives
                       exactly that trim with en high and sel_ref low
reset in a search      reset 1, 4, 7 and 9 clocks into a search gives the reset values at once and
                       across a falling edge, no search resumes, and the next search is right
en and sel_ref         sel_ref high and en low while busy, neither rises while the other is high,
                       and the model makes no pulse while sel_ref is high
=====================  ==========================================================================

The reset test asserts rst_n with start, load, code_in and the model's preset unknown and the
clock running. After three rising edges in reset it counts the output bits that are X or Z: the
nine of the trim logic and the model's decision and pulse.

benches/logic.py compiles both testbenches from source into its run folder and prints
``failures`` and ``unknown_outputs``. It prints no figure and exits non-zero on a missing tool or
file, a compile error, a non-zero exit of vvp, a tripped watchdog (10,000 clocks against about
3,100 for a full run), a missing or garbled summary line, or a failure count that differs from
the failures printed. ``make logic`` runs it into build/logic.

=====================  =====================  ==========
figure                 value                  limit
=====================  =====================  ==========
logic.failures         0 (5,756 checks pass)  at most 0
logic.unknown_outputs  0 of 11 bits           at most 0
=====================  =====================  ==========

These come from ``signoff sim signoff/autreg.toml logic --corner tt`` and from ``make logic`` on a
clean clone of commit e4a3d93. The planted fault sar_slip, which builds the next trial code from
trim instead of the resolved code, gave failures = 447 (unknown_outputs 0) with the same command
on a patched copy. The sign-off run's faults check has not yet judged it, since no whole
sign-off run was made with this bench.

OpenROAD flow of the trim logic
-------------------------------

autreg_trim goes through the kit's stock OpenROAD flow scripts on sky130hd, with flow/config.mk
and flow/constraint.sdc. ``bash flow/run_flow.sh RUN_DIR`` runs the flow and the KLayout DRC into
RUN_DIR/orfs, which it empties first, and prints the three figures of the bench ``flow``. ``make
flow`` uses build/flow, and the bench uses its own run folder. Synthesis keeps 15 registers,
because en always equals done and the two are merged. The routed block has 136 cells
(1,121 um2) in a die of 60.8 by 60.8 um.

==========================  ==========================================================
setting                     value
==========================  ==========================================================
clock                       clk, 50 ns (20 MHz), uncertainty 0.2 ns setup, 0.05 ns hold
derate                      0.95 early, 1.05 late, on cells and nets
slow corner                 sky130_fd_sc_hd__ss_n40C_1v60
fast corner                 sky130_fd_sc_hd__ff_n40C_1v95
port delays                 0 to 10 ns from the clock's mean arrival at the registers
drive and load              sky130_fd_sc_hd__buf_2 on inputs, 20 fF on outputs
HOLD_SLACK_MARGIN           0.2 ns
floorplan                   CORE_UTILIZATION 30, CORE_MARGIN 4 um, PLACE_DENSITY 0.5
seed and limits             OR_SEED 7, 64 detailed-routing iterations, 5 antenna passes
==========================  ==========================================================

Both libraries lie outside the 1.71 to 1.89 V rail, and at 1.60 V the -40 C library is the
slower. On the routed layout of the run below, an OpenSTA session with the 100 C libraries in
place of the -40 C ones gave 12.49 ns of setup slack (against 12.19 ns) and 0.22 ns of hold slack
(against 0.20 ns), so the -40 C libraries are the worse at both ends.

Every register acts on the falling edge, and the inputs change after the rising edge, so each port
path has half a period. The port delays count from the built clock tree, so the flow skips its own
repair after clock tree synthesis and repairs timing in a hook (flow/post_cts.tcl) once the SDC has
been read again. A second hook (flow/corner_slack.tcl) writes the worst setup and hold slack at each
corner on the extracted routed layout, and flow/flow_report.py checks them against the flow's own
worst slack over both corners. The violation count adds the detailed router's DRC errors, the
antenna nets of the last check, the KLayout DRC items of the final GDS (back end and grid rules of
the kit's deck, run on one thread) and the max slew, capacitance and fanout violators of the final
report.

Flow run of commit a22a34b (``make flow``) and ``signoff sim signoff/autreg.toml flow --corner tt``
on the same commit printed the same figures:

==============  ======  ======  =======  ==========
figure          slow    fast    printed  limit
==============  ======  ======  =======  ==========
setup_slack_ns  12.19   14.09   12.1925  at least 0
hold_slack_ns   0.82    0.20    0.2029   at least 0
violations                      0        at most 0
==============  ======  ======  =======  ==========

The worst setup path runs from the start input, with its 10 ns budget, to the done register.
The worst hold path is sel_ref's own feedback at the fast corner, which repair left alone because
it was above the 0.2 ns margin when the tree was built. The whole run, DRC included, took 63 s of
wall time on two cores.

Real-number model
-----------------

model/autreg_model.sv acts once at each clock edge. At a rising edge the comparator decides on
vout ratio(code) + offset < vref. On a pulse, phase 2 runs on for t_cmp, the switches are all
off for t_dead, the plates are lifted and phase 1 runs for T/2 - t_cmp - t_dead. At the falling
edge the switches are off for t_dead again, and phase 2 runs until the next pulse. Each phase
settles exactly for a loop of resistance R and the flying capacitor in series with the output
capacitor, with the load drawn at the same time, so the charge is
Cs (delta0 - delta_inf)(1 - exp(-t / R Cs)) + delta_inf t / R, where delta_inf = I R Cs / C_out is
the small loop voltage that the load leaves. The peak of vout in a phase is found where the loop
current falls to the load current.

Every term of the loss budget above has its own parameter, from a block simulation at the
corner through the same netlists and simulator options as sign-off:

=====================  ==============================================================================
parameters             block simulation in benches/model.py
=====================  ==============================================================================
r_s1 to r_s4           operating points of the extracted core with the pulse input held high (phase 1)
                       or low (phase 2) and each plate forced 0.1 V from the rail its switch joins it to
c_fly, c_top,          admittance at 20 MHz with en low: both plates together, then the top plate
c_bottom, c_out        alone, and the output capacitor
offset, ratio_code0,   the main comparator fed from vout through the divider at code 16, its output
ratio_step, r_divider  threshold found by 11 bisections; operating points at codes 0 and 31
t_cmp, t_dead          the core with the comparator's pulse timing at 1 mV of overdrive: phase 1 runs
                       while S1 and S2 are both past half swing, phase 2 while S3 and S4 are
c_gate, i_quiescent,   the same run, 8 clocks with a pulse and 8 without: drivers' charge from vin
e_pulse, e_clock       per pulse, vin current when idle, vddl energy per pulse and per clock, and both
                       comparators' energy per clock at either decision
=====================  ==============================================================================

The ratio loss needs no parameter: it follows from the charge that phase 1 takes from vin. The
bench then runs the whole circuit at 1 mA from 1.36 V, after the same trim search as the
regulation bench, and takes its efficiency from the first to the last pulse between 0.8 and
2.4 us. The model runs 2,000 clocks to settle and 8,000 to measure, with the code that the search
found. Model bench at commit 5c8d2e2 (``make model-sweeps``), extracted core:

=======  =====  =========  =============  ===========  ============  ============
corner   input  model (%)  circuit (%)    error (pt)   pulses model  pulses
                                                       (MHz)         circuit (MHz)
=======  =====  =========  =============  ===========  ============  ============
tt       3.3 V  71.60      71.53          0.08         5.93          5.93
ss_hot   3.0 V  70.36      69.92          0.44         12.00         12.26
ss_cold  3.0 V  72.18      72.19          0.01         10.91         10.67
ff_cold  3.6 V  67.73      67.86          0.13         4.35          4.29
=======  =====  =========  =============  ===========  ============  ============

The parameters at tt are 21.2, 14.5, 21.2 and 9.2 ohm for S1 to S4, 154.2 pF of flying
capacitor, 0.50 and 1.60 pF on the top and bottom plates, 2.51 nF of output capacitor, 3.21 pF
times vin of drivers' charge per pulse, 1.48 pJ per pulse and 0.38 pJ per clock from vddl,
2.21 ns of dead time and 0.86 ns of decision time, 1.1 mV of offset and 141 kohm of divider.
The bench takes 2 to 3 minutes a corner on one thread. The model leaves out the coarse
comparator's phase-2 limit, so it says nothing about start-up from 0 V or cb, and it sees vin
as an ideal source, so its ripple at 1 mA reads 7 to 24% below the circuit's.

Two faults of the bench were found on the way. The comparator's first block deck drove the tap
from a 30 kohm resistor. Without the string's capacitance the kick of each decision pulled the
tap 190 mV down against 100 mV on the replica side, so every decision came out "output low" and
the bisection ran to the end of its range. The deck now feeds the comparator through the divider
itself. The model's runner read its outputs in the same time step as the clock edge that changes
them, and Icarus ran the reader first, so the pulse and valley columns of its records lagged by
one edge. It now reads each edge 1 ns after it.

The planted circuit fault divider_segments_halved gives each trim segment of the divider two
units instead of four. On a patched copy at tt the model bench read ratio_step as -0.00381
against -0.00202, and the trim bench's step as 9.68 mV against the 6 mV row trim_step, which
the fault entry names (``signoff sim`` runs of the model and trim benches on the patched copy).

Model sweeps
------------

``make model-sweeps`` runs the model bench at the four corners and then the model alone over
load (0.1 to 1 mA at 3.0, 3.3 and 3.6 V), input (3.0 to 3.6 V at 1 mA) and 1 ms records with the
load stepped between 0.1 and 1 mA every 100 us. scripts/model_sweeps.py writes
doc/model_efficiency.png, doc/model_ripple.png and doc/model_tables.rst, marking each point that
misses a limit of the specification. The run at commit 5c8d2e2 made 184 model runs in about a
minute after the four bench runs, and no point at 1 mA missed a limit. At 0.1 mA the model gives
58.3 to 65.8%, where the specification sets no efficiency limit.

vin at the die
--------------

The converter has no vin decoupling of its own, and each phase-1 interval draws its charge
through the package. With the benches' 0.1 ohm and 2 nH to a 1 uF board capacitor the die's vin
swung from 2.79 to 3.13 V at tt and 3.0 V and from 3.15 to 3.84 V at ff_cold and 3.6 V
(regulation bench, whole sign-off run of commit 9e83ea1). The model bench prints the swing
over its steady window at 1 mA: 2.90 to 3.14 V at ss_cold and 3.0 V, 3.15 to 3.46 V at tt and
3.3 V, 3.32 to 3.84 V at ff_cold and 3.6 V (commit 5c8d2e2). Every row is met with that swing,
and the switches and drivers are 5 V devices. The swing was carried in signoff/pending as an
open item until the datasheet's integration notes gave the board capacitor and package
inductance that it assumes.

CI time with the model, logic and flow benches
----------------------------------------------

The clean-clone ``.ci/run`` of commit 4977a43 passed in 41 min 45 s on 8 cores, against 24 min
24 s for commit 8c7dfae. signoff/autreg.toml took 2,364 s, 170 s of them the three planted
faults. The runs of the benches that both commits had took 1.5 times as long on the same
circuits and gave the same figures (regulation 8,809 against 5,714 CPU seconds, recovery 2,557
against 1,546, no_load 704 against 498), so the machine ran slower that time. The new benches
cost 932 CPU seconds for the model bench at four corners, 85 s for the flow on two cores and 1 s
for the logic bench, and the two new faults about 400 CPU seconds. The whole configuration is
16,570 CPU seconds, so its wall time cannot fall under about 35 minutes on 8 cores at that speed
whatever the order of the benches; at the speed of the earlier run it would be about 28 minutes.

Smaller faults in the new benches
---------------------------------

- The comparator deck first read its delay as the second rising crossing of pulse and clock from
  time 0, which gave 51 ns: the clock's first edge was counted where the pulse's was not. Both
  crossings are now taken after 55 ns.
- A vector made by ``let`` in an ngspice control block is lost when the next ``tran`` opens a new
  plot, so the threshold and the tap ratio are kept in shell variables between analyses.
- The parameter reader used ``continue``, which the Icarus 12 at /usr/bin rejects; the Icarus 13
  first on PATH accepted it. The loop is now written without it, and both versions compile the
  model.
- The trim logic's own testbench printed failure times with ``%0t`` under a 1 ps precision,
  labelled as nanoseconds, so every time read 1,000 times too large. It now sets
  ``$timeformat`` to whole nanoseconds.

Logic-rail brown-out
--------------------

Hold-off
~~~~~~~~

The gate driver holds every switch off (g1 at vin, the other gates at 0) while vddl is too low for
its level shifters. The shifters pull their outputs down with 8 um thick-oxide nfets driven from
vddl against 2 um cross-coupled pfets on vin, so their limit is a ratio of thick-oxide devices
that moves with process, temperature and vin. The detector is built the same way: a pull-down of
two 0.42/4 um nfets with their gates on vddl against a chain of 0.42 um pfets fully on from vin
(14, 6 and 20 um long). The ratio is weaker than the shifters', so the detector trips first. While
the switches are held, a short pfet shorts the 6 um segment of the chain, which raises the release
point by 50 to 63 mV, so a slow ramp or a noisy vddl does not make the hold chatter. The detector
draws 0.47 to 1.37 uA from vin with vddl valid (ss_hot at 3.0 V to ff_cold at 3.6 V).

The level shifters keep every dead time at the switch gates at 1 ns or more down to the vddl
levels in the table below (the core schematic with a phase request every cycle while vddl steps
down by 25 mV every 100 ns). At ss_cold they fail at the next step; at the other corners the
former hold-off took over at the next step, so their own limit lies lower still. The trip points
are static values of the detector and hold buffer alone, from a vddl triangle of 20 us each way.

=======  ====  ==================  =============  =============  ==========  ==============
corner   vin   shifters good to    falling trip   rising trip    hysteresis  current
=======  ====  ==================  =============  =============  ==========  ==============
ss_cold  3.0   1.300 V             1.396 V        1.449 V        52 mV       0.66 uA
ss_cold  3.6   1.325 V             1.537 V        1.595 V        58 mV       1.09 uA
ss_hot   3.0   1.150 V             1.299 V        1.357 V        58 mV       0.47 uA
ss_hot   3.6   1.175 V             1.446 V        1.509 V        63 mV       0.75 uA
tt       3.0   1.125 V             1.309 V        1.364 V        55 mV       0.61 uA
tt       3.6   1.175 V             1.450 V        1.509 V        59 mV       0.97 uA
ff_cold  3.0   1.175 V             1.327 V        1.377 V        50 mV       0.85 uA
ff_cold  3.6   1.200 V             1.461 V        1.517 V        56 mV       1.37 uA
=======  ====  ==================  =============  =============  ==========  ==============

The smallest margin of the falling trip over the shifters is 96 mV (ss_cold, 3.0 V), and the
highest release point leaves 115 mV below the lowest valid vddl of 1.71 V (ss_cold, 3.6 V). Both
trips rise with vin by about 140 mV from 3.0 to 3.6 V, against 25 mV for the shifters, probably
because the long pfets of the chain are less velocity-saturated than the shifters' 0.5 um pfets.
That spread is what sets the sizes: a higher trip would leave too little release margin at 3.6 V.

The detector node is slow, because a fraction of a microamp charges its capacitance, much of it
the channels of the long pfets. On the extracted core at ss_cold and 3.0 V the brownout bench read
the falling trip at 1.304 V with vddl falling at 1 V/us and at 1.350 V at 0.3 V/us, against 1.396
V static. A vddl that collapses faster than about 1 V/us can therefore pass the shifters' limit
before the hold engages.

ready
~~~~~

The detector's state leaves the gate driver and the core on the pin ready, high when vddl is good.
Two thick-oxide nfets take the vin-level signals: one passes vddl onto the input of a
sky130_fd_sc_hd__buf_2 while detect_b is high, the other pulls that input to ground while the hold
is on, and a 0.42/20 um nfet on vddl keeps it low when vin is missing. ready is therefore also low
while vin is below about vddl plus one threshold (1.8 V of vin at ss_cold and 1.71 V of vddl on
the schematic), because the pass device then has no gate drive. The top level autreg brings ready
out as its last port.

Phase 1 blocked by sel_ref
~~~~~~~~~~~~~~~~~~~~~~~~~~

While sel_ref is high the phase generator gives no phase 1. A sky130_fd_sc_hd__nand2b_1 makes
block1, high when sel_ref is high or en is low, and it takes the place of en_b at the first phase
gate's static input. The pulse path is unchanged. The cell sits past the far delay line, so the
ph1 route keeps its length. block1 runs on the met3 track that en_b used as far as the second
phase gate and then on the pulse track's level under the delay line, and en_b reaches the second
phase gate on met1. The decision to phase-1 delay is 1.9984 ns at ss_hot against 1.9967 ns before
(signoff runs of signoff/phase_gen.toml), and the extraction gives ph1 0.09 fF more than before.
With block1 on the enable track all the way it read 1.9990 ns, because the track added 0.55 fF of
coupling to ph1 at the delay line's input.

Supply wiring of the core
~~~~~~~~~~~~~~~~~~~~~~~~~

The driver's ground straps (met3, 1 um wide, one at each column) now meet a 16 um met4 bus over
the driver through via arrays, and the bus rises on an 8 um met4 strap to the power stage's ground
plate, where the core's vss pin is. The driver's supply straps meet an 8 um met5 bus through met4
pads with via3 and via4 arrays, and the core's vdrive pin lies on that bus under the stage's vin
pin. The phase generator's rails leave its left edge on widened met1 and go up via arrays: the
ground to met4 and on to the ground bus, the logic rail to met3, where the core's vddl pin is, and
on met4 and 2 um met2 to the driver's logic rail. Inside the driver each strap now meets its 1 um
rails through four via1 and four via2 cuts instead of two single stacks.

Resistances are from the script's geometry with the sheet and contact resistances of the
extraction section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech: 0.125 ohm per square for
met1 and met2, 0.047 for met3 and met4, 0.029 for met5, and 4.5, 3.41, 3.41 and 0.38 ohm per via1,
via2, via3 and via4 cut. Cut counts are from the written GDS. Each path runs from the pin to the
farthest strap or to the block's rail end.

=================  ===============================================  ==========  ====
path               segment                                          cuts        ohm
=================  ===============================================  ==========  ====
driver ground      met4 riser, 8 um wide, 31 um                                 0.18
driver ground      met4 bus, 16 um wide, 194 um to the far strap                0.57
driver ground      via3 onto the strap                              39 cuts     0.09
driver ground      total, against about 21 ohm before                           0.84
driver supply      met5 bus, 8 um wide, 154 um to the far strap                 0.56
driver supply      via4 onto the met4 pad                           8 cuts      0.05
driver supply      met4 pad, 4 by 8 um                                          0.05
driver supply      via3 onto the strap                              19 cuts     0.18
driver supply      total, against about 28 ohm before on 1 um met1              0.83
phase gen. ground  met1 rail end, 2.24 um wide, 3.7 um                          0.20
phase gen. ground  via1, via2 and via3 up to met4                   55, 36, 36  0.27
phase gen. ground  met4 riser, 4 um wide, 23 um                                 0.27
phase gen. ground  met4 bus, 16 um wide, 91 um                                  0.27
phase gen. ground  met4 riser to the pin                                        0.18
phase gen. ground  total, against about 30 ohm before                           1.19
phase gen. vddl    met1 rail end, 2.28 um wide, 11.7 um                         0.64
phase gen. vddl    via1 and via2 to the met3 pin                    88, 54      0.11
phase gen. vddl    total, against about 30 ohm before                           0.75
driver logic rail  met4, 3 um wide, 96 um                                       1.50
driver logic rail  via2 and via3 at the join                        36, 36      0.19
driver logic rail  met2, 2 um wide, 12 um                                       0.75
driver logic rail  via1 onto the driver's rail                      10 cuts     0.45
driver logic rail  total                                                        2.89
inside the driver  strap to a 1 um rail, via1 and via2              4, 4        1.98
=================  ===============================================  ==========  ====

A capacitance-only extraction does not see these resistances. The core bench on a resistance
extraction is below.

Decoupling capacitor
~~~~~~~~~~~~~~~~~~~~

A thick-oxide MOS capacitor (nfet_g5v0d10v5, 200 um by 4 um in eight fingers, gate on vin, source,
drain and body on ground) fills the free corner left of the driver's rails. It measures 2.36 pF at
3.0 V (ac, tt; 2.36 to 2.38 pF at ss_cold and ff_cold), over four times the largest gate that one
edge charges from vin (g2, 0.58 pF), so that the edge current comes from beside the drivers rather
than through the supply bus.

Core on a resistance extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make core-rc`` runs signoff/rc/core.toml, a copy of the core's configuration with
``parasitics = "rc"`` and the core bench alone, outside CI. Its first run failed only on the
pending row core:spec:cb_capacitance, which the capacitance bench met again (1.58 to 1.62 pF), and
the row was removed. Its run on the core with the power-on
assist (DRC, LVS and extraction passed, 195 s for the four corners on two cores) is set beside
`signoff run signoff/core.toml --only spec` on the capacitance-only extraction of the same
layout. Dead times are in ns, at the switch gates, and skew is the difference of the delays that
the ph1 and ph2 routes add.

=======  ===============  ===============  ===============  ===============  =============
corner   S3 off, S1 on    S4 off, S2 on    S1 off, S3 on    S2 off, S4 on    route skew
         C / RC           C / RC           C / RC           C / RC           C / RC (ps)
=======  ===============  ===============  ===============  ===============  =============
tt       2.318 / 2.469    2.064 / 2.198    2.076 / 2.227    2.031 / 2.175    12.6 / 13.8
ss_hot   2.611 / 2.739    2.266 / 2.382    2.291 / 2.437    2.225 / 2.369    7.0 / 15.0
ss_cold  2.381 / 2.545    2.115 / 2.271    2.161 / 2.327    2.108 / 2.275    7.2 / 19.1
ff_cold  1.697 / 1.836    1.510 / 1.638    1.499 / 1.638    1.488 / 1.621    4.6 / 7.2
=======  ===============  ===============  ===============  ===============  =============

The wiring's resistance lengthens every dead time by 0.12 to 0.17 ns, evenly across the four
transitions, so the order of the switches is kept, and the shortest, 1.621 ns at ff_cold, is
further from the 1 ns row than on the capacitance-only extraction. The route skew grows to at
most 19.1 ps against the 50 ps row. The resistance extraction reads every wire, the gate lines
included, so these figures do not separate the supply paths from the rest. The whole converter
was not run on this extraction.

Brownout bench
~~~~~~~~~~~~~~

benches/brownout.sp runs the core with its output capacitor and a 1 mA load. en is high and a
phase request comes every cycle from a sky130_fd_sc_hd__buf_2 on the tester's own rail, which
stays at vddl's nominal value. coarse follows the output against 1.20 V, so that the restart after
a brownout runs the phase-2 limit as the coarse comparator would. vin comes through the board
network, and the die's ground returns through 0.1 ohm and 2 nH. vddl falls from its corner value
to 0 and comes back, ramped at 0.3 V/us through the trip windows (1.6 to 1.2 V down, 1.3 to 1.65 V
up). Then, with vddl present, vin falls to 0.9 V and comes back.

A switch counts as on while its gate-source voltage exceeds 0.7 V, with the source taken as the
lower terminal of an nfet and the higher of a pfet. That is below the threshold of both
thick-oxide devices at every corner (0.1 uA per square at 0.755 V for the nfet and 0.929 V for the
pfet at ss_hot, the lowest). S1 carries exactly the stage's vin current and S4 the stage's vin and
vout currents together, so the bench integrates the magnitude of those currents while both gates
of a pair are on, and prints them as overlap_13_pc and overlap_24_pc. It also prints the vddl at
which ready crosses half of vddl on the way down and up (trip_falling_v, trip_rising_v).

The failing case
~~~~~~~~~~~~~~~~

The driver as it was, with the detector tripping at 1.105 V of vddl (ss_cold, 3.0 V, static),
froze its channels in different phases when vddl fell slowly through the shifters' limit. The
brownout bench on that circuit (the deck of this change with the core's former eight ports, the
sel_ref buffer and the trip measures left out) at ss_cold and 3.0 V on the schematic, `signoff sim
signoff/autreg.toml brownout --corner ss_cold --at vdd=3.0 --schematic`, read overlap_13_pc =
3493.3 and overlap_24_pc = 6654.5 (128 s of analysis). All of it flowed while vddl fell. All four
switches were first on together at 1.278 V of vddl and stayed so from 1.262 V down to 1.002 V (240
ns), with 13.8 mA through S1 and S3 and 24.2 mA through S2 and S4 on average and peaks of 24 and
59 mA. The output fell from 1.43 V to 0.20 V meanwhile.

Figures
~~~~~~~

The brownout bench on the extracted core (capacitance only, fingers merged), run as `signoff sim
signoff/autreg.toml brownout --corner CORNER --at vdd=3.0,3.6 -j 2` at each corner. No gate pair
was ever on together. The trip points include the detector's lag at 0.3 V/us, and CPU time is
ngspice's analysis time of each run.

=======  ====  ==============  ==============  ============  ===========  ========
corner   vin   overlap_13_pc   overlap_24_pc   falling trip  rising trip  CPU time
=======  ====  ==============  ==============  ============  ===========  ========
ss_cold  3.0   0               0               1.350 V       1.488 V      121 s
ss_cold  3.6   0               0               1.493 V       1.629 V      118 s
ss_hot   3.0   0               0               1.240 V       1.411 V      145 s
ss_hot   3.6   0               0               1.390 V       1.553 V      122 s
tt       3.0   0               0               1.260 V       1.406 V      159 s
tt       3.6   0               0               1.402 V       1.545 V      149 s
ff_cold  3.0   0               0               1.287 V       1.410 V      164 s
ff_cold  3.6   0               0               1.424 V       1.546 V      134 s
=======  ====  ==============  ==============  ============  ===========  ========

The smallest margin of the bench's falling trip over the shifters' limit is 50 mV (ss_cold, 3.0
V), and the latest release is 81 mV under 1.71 V (ss_cold, 3.6 V).

These runs stood the coarse decision in at 1.27 V. The clean-clone CI run of commit e421b07, with
the power-on assist and the 1.20 V stand-in, read no overlap at any corner or input and the same
trips within 2.1 mV.

The other rows of the changed cells, from `signoff run` of their configurations on the new layout:
the core's dead times are 1.507 ns (ff_cold) to 2.613 ns (ss_hot), the ph1 and ph2 routes differ
by 9.2 to 13.1 ps, the phase generator's decision to phase-1 delay is 1.9984 ns (ss_hot), and the
driver's switched charge is 2.83 to 3.15 pF times vin (3.15 pF at ff_cold, still over its 2 pF
budget). The core is 126,860 um2 (signoff's LVS area), 14,120 um2 more than before, most of it the
wider driver. The function bench at tt on the whole converter read a valley of 1.3487 V (65 s of
analysis), with the bench's top-level instance given the new ready port in a copy.

Attempts
~~~~~~~~

Each attempt below is a design step that failed, with its cause and figure.

- Hysteresis from a 0.42/20 um pfet, gated by detect_b, across the lower half of the chain: the
  hold toggled up to seven times within 55 ns at each trip (ss_hot, 3.0 V, detector alone),
  because that long gate kicked the chain's middle node. A 0.42/0.5 um switch in series with a
  long pfet cured it.
- With that switch and one 0.42/20 um pfet the hysteresis was 88 to 116 mV and the release
  point 1.645 V at ss_cold and 3.6 V, 65 mV from 1.71 V. Two such pfets in series gave 59 to
  75 mV. Shorting 6 um of a 40 um chain gives 50 to 63 mV with two long devices fewer.
- The first bench counted a switch on from 0.45 V and held coarse low. It read 1.19 pC for S2
  and S4 on the fixed schematic (ss_cold, 3.0 V): at the restart cb fell below ground, which
  opened S2 against S4 with no soft start, and 0.02 pC every two cycles of normal switching came
  from the edges. With coarse following the output and a 0.7 V threshold both read 0.
- With vddl ramped at 1 V/us throughout, the falling trip read 1.304 V on the extracted core at
  ss_cold and 3.0 V, which leaves no margin over the shifters. The bench now ramps at 0.3 V/us
  through the trip windows (1.350 V), and the lag is described above.

Power-on with vddl missing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tracking detector above failed the supply-order row. `signoff sim signoff/autreg.toml
supply_order --corner tt` on the extracted core with the new driver read vout_peak_mv = 231.5
(limit 50): orders a and c, where vin rises from 0 to 3.3 V in 1 us while vddl is at 0, both
peaked at 0.2315 V, and orders b and d, with vddl first, at 0.115 mV. The detector node charges
through the 40 um pfet chain, whose own channel is most of the node's 50 fF, and with vddl at 0
nothing else pulls it up. It lagged the vin ramp by about a volt, so hold stayed low while vin
passed 1.2 to 2.0 V, where the cross-coupled shifters settle. They came up with g1 at 0 and g2,
g3, g3s and g4 at vin, every switch on, and vin charged the output through S1 and S3 until the
detector caught up. The former detector, with its short pull-up, had followed the ramp.

A schematic deck of order a alone (the core's schematic with the output capacitor and the
supply network, outside the project) read 129 mV at tt with the fault and was used for the
attempts:

- An nfet_g5v0d10v5 capacitor with its gate on vin pulling a node that pulls detect_b down: 68 mV
  at ss_cold and 3.0 V, because the coupled node must first pass the pull-down's threshold and
  the capacitor's own threshold took a volt of the ramp.
- A pfet_g5v0d10v5 capacitor, 4 by 4 um in a well of its own with its gate on vin and its
  source, drain and well on the node por, accumulated from the start of the ramp. It couples por
  up to about 0.88 of vin while vddl is missing. por drives a 2/0.5 um nfet that pulls detect_b
  low against the hold buffer's 1 um pfet, so hold follows vin from about 1 V. A 0.42/1 um nfet
  with its gate on vddl keeps por at ground once vddl passes about 0.7 V, so the assist is idle
  in operation and vin's edges do not reach detect_b. On the schematic deck it gave 0.16 mV at
  tt, 0.14 mV at ss_cold and ss_hot (3.0 V) and 0.18 mV at ff_cold (3.6 V); hold read 1.2 V at
  1.2 V of vin. This is the fix.

The three devices sit in a column of their own at the right end of the driver; `signoff run
signoff/gate_driver.toml --only drc,lvs` and the same for signoff/core.toml pass, and the core is
now 132,160 um2 (signoff's LVS area). On the extracted core, `signoff sim signoff/autreg.toml
supply_order --corner CORNER` read vout_peak_mv = 0.122 at tt (44 s of CPU time), 0.095 at
ss_cold, 0.101 at ss_hot and 0.152 at ff_cold. The other rows
of the changed driver, from runs on the new layout: the core's dead times 2.031 to 2.318 ns and
route skew 12.6 ps at tt, cb 1.601 pF at tt (`signoff sim signoff/core.toml core` and
``capacitance``), and the switched charge 2.83 to 3.15 pF times vin at every corner (`signoff run
signoff/gate_driver.toml --only spec`), as before the change.

The assist is a dynamic node: por holds its charge only while nothing discharges it. A slow vin
ramp gives the capacitor little current, but then the detector follows the ramp itself. The deck
of the supply-order run at tt on the extracted core, with vin ramped over 10 us in order a and
3 us in order c, trim_ref low in both and vddl at 15 us, run with ngspice outside the project,
read 0.121 mV in each order. Slower ramps than that were not run.
Divider through a vddl dip
~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider keeps its own vddl detector, a 0.42/10 um pfet against two 0.42/1 um nfets, which is
not the gate driver's tracking design, and the brownout bench does not include the divider. A
deck outside the project ran the divider's schematic alone at tt, ss_cold, ss_hot and ff_cold
with vin at the corner's value, vout held at 1.35 V, trim_ref on 0 V through 100 ohm, sel_ref and
the code from sky130_fd_sc_hd__buf_2 cells on the divider's own vddl, and vddl ramped from its
corner value to 0 in 10 us and back. The trim_ref switch's gate stayed under 0.06 V at every
corner, so vout never reached trim_ref (at most 2.4 uA on the 100 ohm, at the edges of the
ramp). The vout switch's gate fell through 1 V at 1.01 to 1.13 V of vddl and rose again at 1.09
to 1.22 V. Its comment, which said the detector was the gate driver's, was corrected.

Coarse threshold
----------------

The trim bench bisects the output voltage, with sel_ref low and the code at 14 (the coarse tap
is a fixed string node, so the code does not move it), at which the
coarse comparator's decision at the falling clock edge changes, and prints it as
coarse_threshold_v, at every corner and in each of its 30 mismatch samples. `signoff sim
signoff/autreg.toml trim --corner tt --samples 30 -j 2` (schematic divider and comparators, 2,806
s of CPU time for the nominal run and the 30 samples) read 1.2049 V without mismatch and 1.193
to 1.215 V over the samples, a mean of 1.203 V and a standard deviation of 5.9 mV, so 1.221 V
at three sigma against the 1.30 V row. That is about 65 mV below the 1.27 V that the string's
ratio alone gives. The difference was not taken apart between the comparator's offset and the
kick of its replica of the selector ranks, which its tap does not have.

The threshold must be low enough that regulation never runs in the weak drive, and high enough
that the full drive never starts from an output so low that cb falls under -0.3 V. Low enough:
the lowest valley in regulation, 1.340 V, is 119 mV above the three-sigma figure. High enough is
shown by three figures. From enable the full drive starts where the output passes the
threshold, and ``regulation.cb_min_v`` (row ``cb_floor``) reads -0.239 V at tt and 3.6 V at
that moment. The recovery bench's three events each take the output at least 250 mV below the
valley before it (row ``recovery_events``, 326 mV at tt), well under the threshold, so each
recovery crosses it from below, and ``recovery.cb_min_v`` (row ``cb_recovery``) reads -0.259 V
at tt and 3.6 V. ``regulation.soft_release_us`` (row ``soft_release``) shows that the limit
lets go within 4 us of enable, so the threshold is not above what the soft segment can reach at
1 mA. The figures at the other corners are in the CI run.

The brownout bench stands in for the coarse decision with a comparison against 1.20 V; it used
1.27 V, the string's ratio, until the threshold was measured.

Input supply network and vin decoupling
---------------------------------------

Die vin rang on the package
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches placed the 1 uF board capacitor straight across the ideal input source, where it did
nothing, and tied the die's vss to the bench ground. The die's vin then rang on about 1 pF of its
own against the 2 nH package, from 3.32 to 3.84 V at ff_cold and 3.6 V (model bench, steady 1 mA
window), on a rail that the microcontroller shares.

Every bench of the whole converter, and the core bench, now feeds the die through the board and
the package in benches/include/board_supply.spice. The die's vss is the node vss_die, and the
load returns to it. Output figures are read as v(vout) - v(vss_die), and input power is taken at
the die's pins, so the package's loss is not counted against the converter. The tester's logic
drivers, vref and trim_ref stay on the bench ground, and the logic supply keeps its 1 ohm and
1 nH.

.. list-table:: Input supply network
   :header-rows: 1

   * - element
     - value
     - between
   * - board trace
     - 50 mohm, 10 nH
     - ideal source and board node
   * - board capacitor
     - 1 uF, 10 mohm ESR, 1 nH ESL
     - board node and ground
   * - vin package leg
     - 0.1 ohm, 2 nH
     - board node and die vin
   * - vss package leg
     - 0.1 ohm, 2 nH
     - die vss (vss_die) and ground

On this network without decoupling the die's vin swung 0.854 V peak to peak (3.23 to 4.08 V)
and vss_die by 0.38 V, at ff_cold, 3.6 V and 1 mA. These trial figures come from the function
bench's circuit at code 16 with a 1 mA load, read from 0.8 to 1.6 us. The block vin_decap
(circuits/vin_decap.spice) now sits between the die's vin and vss: six thick-oxide nmos gate
capacitors of 58 pF (348 pF) behind a 2.0 ohm generic poly resistor. It is drawn later under the
output capacitor, so it costs no area.

.. list-table:: Decoupling trials, ff_cold, 3.6 V, 1 mA
   :header-rows: 1

   * - decoupling
     - die vin, peak to peak (V)
   * - none
     - 0.854
   * - 232 pF behind 3.0 ohm
     - 0.136
   * - 406 pF behind 0.2 ohm
     - 0.131
   * - 406 pF behind 2.0 ohm
     - 0.105

The capacitance follows from the loop inductance and the phase-1 current peak (37 mA at ff_cold
and 3.6 V). The loop (both package legs and the board capacitor's ESL, 5 nH) has an impedance of
3.8 ohm against 348 pF, so the peak rings it by about 140 mV each way, inside the 0.3 V row. The
resistor is about half of that impedance. The package's 0.2 ohm alone would leave a Q near 20, and
2 ohm brings it to about 1.7 at a cost of a 75 mV step at the peak current. Each device's channel
adds about 6 ohm (1 ohm for the six), which the quasi-static model leaves out, on the damped side.

The regulation bench prints vin_swing_v, the die's vin against vss_die, peak to peak, over its
steady 1 mA window. The row vin_swing holds it to 0.3 V at both inputs and every corner.

Simulation time with the supply network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The network costs the whole-converter benches about a tenth more CPU time. Iterations take as
long as before, but the time step follows the package loops' ringing, so there are more time
points, both accepted and rejected. The figures below come from pairs run side by side, so that
both halves of a pair saw the same machine load.

.. list-table:: Function bench at tt (ngspice alone, 1.6 us)
   :header-rows: 1

   * - supply
     - iterations
     - accepted time points
     - rejected time points
     - CPU time (s)
   * - ideal source and package, vss on the bench ground
     - 36,397
     - 6,562
     - 2,801
     - 126.9
   * - board network and vss leg, no decoupling
     - 42,123
     - 8,035
     - 3,566
     - (run with the next row)
   * - old supply with vin_decap
     - 35,796
     - 6,396
     - 2,749
     - (run with the row above)
   * - board network, vss leg and vin_decap
     - 39,609
     - 7,352
     - 3,365
     - 132.6

The regulation bench at tt and 3.0 V took 553 s of CPU time before and 619 s after (12% more),
run side by side through `signoff sim`.

CI time with the supplies
~~~~~~~~~~~~~~~~~~~~~~~~~

Before the supply work the whole configuration took about 16,570 CPU seconds (clean-clone run of
commit 4977a43). The new parts had been timed on their own first: the brownout bench at every
corner (118 to 164 s a run, 1,112 s for its eight runs, table under "Figures"), the logic deck of
the no-load bench (31 s at tt) and the supply network (about a tenth more on the function and
regulation benches). Added to the 16,570 CPU seconds they come to about 19,000 CPU seconds, 40
minutes on 8 cores at best. That sum was made only after the benches were in the
configuration, when the first clean-clone run below had come back over the limit, and at tt
this session's runs took brownout 75 s a run, supply_order 44 s and recovery 240 s a run.

The clean-clone ``.ci/run`` of commit 0cce0c5 passed every row but took 45 min 54 s, over the
45-minute limit: 2,610 s for signoff/autreg.toml (2,431 s of it the rows, 179 s the faults) and
106 s for the other four configurations. The run folders' spans add up to about 19,200 CPU
seconds: regulation 8,858 (41 runs), trim 4,007 (34 runs), recovery 3,020, no_load 1,083, model
998, brownout 616, function 369, supply_order 171 and the flow 78. The sum had left out the trim
bench's coarse-threshold bisection (nine 120 ns transients in each of its 34 runs). Two cuts
followed, neither of which drops a
check:

- A mismatch sample of the trim bench leaves out the 1.7 us transient of the tap settling,
  whose row is read at the corners only. Its runs now print no tap_error_mv.
- The regulation bench's steady 1 mA window starts at 2.4 us instead of 3.8 us, 2.2 us after
  enable and over a microsecond after the slowest start-up, so a corner run simulates 7.4 us
  instead of 8.8 us. The figures of both windows were read from the regulation runs of that CI
  run (their saved waveforms). The efficiency moved by at most 0.45 points (ss_cold, 3.6 V), the
  1 mA ripple by up to 7.5 mV (ss_cold, 3.6 V) and 4.2 mV (ff_cold, 3.0 V), and the die's vin
  swing by at most 1.8 mV, each way in some runs. The 0.8 us window holds three or four pulses at
  3.6 V and up to 13 at 3.0 V, so either window's figure moves with where its pulses fall. The
  lowest valley of ss_cold at 3.6 V read 1.3460 V instead of 1.3390 V, because the lower valley
  had fallen in the later window.

The clean-clone ``.ci/run`` of commit e421b07, with both cuts, passed in 35 min 20 s: 2,001 s
for signoff/autreg.toml (1,846 s of rows, 155 s of faults). Its run folders add up to about
14,500 CPU seconds: regulation 6,776, recovery 2,573, trim 2,344, model 781, no_load 767,
brownout 569, function 408, supply_order 173 and the flow 73. Benches that the cuts did not
touch also ran faster than in the run before (recovery by 15%, model by 22%, no_load by 29%),
and the function bench 11% slower, so the machine's speed moved between the runs, and only
about 1,800 to 2,500 of the 4,700 CPU seconds saved are the cuts'. The clean-clone run of
commit b05c1af passed in 36 min 43 s.

Trim logic power and reset
--------------------------

Reset from ready
~~~~~~~~~~~~~~~~

The converter's ready output is high while vddl is valid, as the gate driver's hold-off sees it.
autreg_trim takes it as an input and ANDs it with rst_n, so a low ready holds the logic in reset
exactly as a low rst_n does: asserted asynchronously, en and sel_ref low, trim at code 16, busy
and done low. After a deep vddl dip the registers can come back in any state, and en high with
sel_ref high would pulse the converter on every clock against trim_ref. The reset removes that
state before ready rises.

After either reset en and sel_ref stay low until start or load acts. sel_ref rises only when a
search begins and falls when it ends, and en rises only when a search or a load completes. This
held in the logic before ready was added and is now checked by both testbenches. start_previous
resets low, so a start held high while the reset is released begins a search at the first
falling edge, as it did before.

The release of the reset is not synchronised. With start and load low at the release the clock
gate is closed (below), so no register sees an edge near it. The flow times rst_n and ready as
ports with the same 0 to 10 ns budget as the other inputs (13.8 ns of recovery slack from ready).

Clock gate
~~~~~~~~~~

The registers are clocked through the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1,
whose latch is open while its clock input is low and whose output is that input ANDed with the
latched enable. The gate is fed with the inverted clock, so its latch is open from the rising
edge of clk, after which start, load and code_in change, and closes at the falling edge, where the
registers take them. A gate fed with clk itself would have to decide on an edge before the inputs
for it arrive, and a one-clock start pulse would be lost. A second inverter after the gate keeps
the registers on the falling edge of clk as the clock tree sees it, which the SDC's port delays
need (they count from a register reached by the clock upright).

=========================  ==================================================================
enable term                clock runs
=========================  ==================================================================
busy                       through a search, 11 falling edges from the start edge
start != start_previous    on the edge that samples a change of start, rising or falling
load and not loaded        while a load would change the state: loaded means trim equals
                           code_in, done and en are high and sel_ref is low
=========================  ==================================================================

On every edge that the gate removes, the registers would have kept their values, so the logic's
behaviour at its pins is the same as with a free-running clock. A load held high stops the clock
once its code is in, and a new code_in starts it again for one edge, so trim still follows
code_in while load is high.

In synthesis (SYNTHESIS defined, as ORFS does for the slang frontend) the gate and both
inverters are instances of the kit's cells: sky130_fd_sc_hd__clkinv_1 for the inverters, because
Yosys folds a plain second inversion into the registers and makes them rising-edge cells behind
an inverted clock. Icarus and the d_cosim wrapper use a behavioural latch and the two inversions.

The trim logic's own testbench counts the register clock edges of the behavioural gate: none in
20 idle clocks after a reset or a search, 11 for a search, none while a load is held with an
unchanged code, one for a new code_in under a held load and one when a held start falls. It also
raises start and load while the clock is low and checks that nothing moves before the next
falling edge, which fails with the latch open on the wrong phase.

Flow results
~~~~~~~~~~~~

Run of ``make flow`` with the gated logic:

==============  ======  ======  =======  ==========
figure          slow    fast    printed  limit
==============  ======  ======  =======  ==========
setup_slack_ns  10.12   13.55   10.1186  at least 0
hold_slack_ns   0.86    0.22    0.2157   at least 0
violations                      0        at most 0
==============  ======  ======  =======  ==========

The worst setup path runs from code_in[0], with its 10 ns budget, to the gate's enable (the
clock-gating check at the falling edge of clk). The worst hold path is trial_bit[1]'s own
feedback at the fast corner. The routed block has 163 cells (1,252 um2), among them the gate,
three clkbuf_16 after it, and the register-side inverter cloned by clock tree synthesis into one
clkinv_1 beside each of the 15 registers. The run took 90 s of wall time on two cores.
flow/flow_report.py now also fails the run unless the final report counts exactly one clock gate
cell.

Gate-level netlist
~~~~~~~~~~~~~~~~~~

``make build/logic_netlist/autreg_trim.spice``, a prerequisite of ``make all``, runs the ORFS
synthesis step with flow/config.mk (same frontend, SYNTH_ARGS and platform as the flow) into
build/logic_netlist/orfs and writes the result as SPICE with Yosys write_spice
(flow/logic_netlist.sh and flow/logic_netlist.tcl). write_spice lists an instance's nets in the
order of its cell's ports, so the script first reads blackboxes built from the kit's
sky130_fd_sc_hd.spice subcircuit lines, power pins included, then joins VPWR and VPB of every cell
to a vddl port and VGND and VNB to a vss port. Constants go to the rails directly. The netlist is
the synthesis result, without the clock tree, the timing repair buffers or the wiring of the
routed block. The target takes about 8 s and fails when the netlist holds no dlclkp cell.

No-load bench
~~~~~~~~~~~~~

benches/no_load.py replaces the deck bench of the same name. It runs the converter's own deck,
benches/no_load.sp, read at run time with its ``.include ../circuits/autreg.spice`` line replaced
by includes of the corner's models, the cells and circuits/autreg.spice, and its ``.param vdd=...
vddl=...`` line set to the corner's vdd and vddl. A deck without exactly one of each line, or with
any other include, stops the bench. The converter deck is unchanged, so its figure is the
converter's own as before.

A second deck simulates the logic netlist alone at the same corner and vddl for 1 us. The kit's
cells come from sky130_fd_sc_hd.spice. Every input is driven by a sky130_fd_sc_hd__buf_2 on a
tester rail: clk at 20 MHz, rst_n low until 100 ns, ready high, the others low. Each output has
5 fF. The energy from vddl is integrated in the deck, and the power is its growth from 300 ns to
1000 ns (14 clock periods) over that time. The bench checks that the outputs sit at their reset
values at 1000 ns (en, sel_ref, busy and done low, trim 16) before it uses the figure.

The bench prints ``power_uw`` (the sum), ``converter_power_uw``, ``logic_power_uw`` and
``skip_period_us``. It exits non-zero without figures when either simulation fails, when a figure
is missing, printed twice, not a number or not positive, or when the netlist is missing or older
than rtl/autreg_trim.sv.

``signoff sim signoff/autreg.toml no_load --corner tt`` on commit f4c6127, with the drawn core
extracted:

==================  =========  =============
figure              value      ngspice CPU
==================  =========  =============
converter_power_uw  32.16      771 s
logic_power_uw      0.558      31 s
power_uw            32.72      limit 100
skip_period_us      13.95
==================  =========  =============

The converter's figure is the 32.2 uW that the deck bench gave in the clean-clone run of commit
4977a43, so the substitution leaves the deck as it was. The whole command took 13 min 32 s of
wall time.

With the tracking hold-off, its power-on assist, ready and the die's vin decoupling, the same
command on the extracted core read power_uw = 35.93, converter_power_uw = 35.37 and
logic_power_uw = 0.558 (skip period 14.05 us, 696 s of CPU time). The 3.2 uW that the converter
gained is mostly the detector's bias from vin, 0.61 to 0.97 uA at tt from 3.0 to 3.6 V (about
2.6 uW at 3.3 V, table under "Hold-off").

Logic idle power at tt (1.8 V, 27 C), same deck, synthesis netlists:

======================  ==========  ================
netlist                 power       ngspice CPU time
======================  ==========  ================
clock gated             0.558 uW    29 to 31 s
clock free-running      5.98 uW     45 s
======================  ==========  ================

The free-running figure is from the netlist synthesised with ready added and no gate. OpenSTA put
the routed free-running block at about 28 uW, which includes the clock tree buffers and wiring
that the synthesis netlist lacks. With the gate closed only the input inverter and the gate's own
clock pin toggle, so the clock tree after the gate adds nothing at idle.

Testbenches
~~~~~~~~~~~

The logic bench adds ready low 2, 5 and 8 clocks into searches for codes 19, 3 and 27, and after
loads of codes 11 and 31. ready falls between clock edges, stays low over three falling edges and
rises in the low half of the clock. The outputs are checked at reset values at once, after each
falling edge while ready is low, and after each of the six falling edges that follow, before a
new search or load, whose result is checked as in the other cases. The reset test now also holds
a second copy of the logic in reset by ready alone with rst_n unknown, so it counts 20 output
bits.
