Trim logic power and reset
==========================

Reset from ready
----------------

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
----------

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
------------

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
------------------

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
-------------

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
-----------

The logic bench adds ready low 2, 5 and 8 clocks into searches for codes 19, 3 and 27, and after
loads of codes 11 and 31. ready falls between clock edges, stays low over three falling edges and
rises in the low half of the clock. The outputs are checked at reset values at once, after each
falling edge while ready is low, and after each of the six falling edges that follow, before a
new search or load, whose result is checked as in the other cases. The reset test now also holds
a second copy of the logic in reset by ready alone with rst_n unknown, so it counts 20 output
bits.
