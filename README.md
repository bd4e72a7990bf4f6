# AUTREG

AUTREG is a pulse-skipping 2:1 switched-capacitor converter on SKY130 (sky130A, sky130_fd_pr)
that makes the 1.35 V core rail of a microcontroller from a 3.0 to 3.6 V input, at loads up to
1 mA. A series-parallel 2:1 stage is regulated by skipping: at every rising edge of the 20 MHz
clock a StrongARM comparator compares a trimmed tap of the output divider with the 0.9 V
reference, and the stage runs one phase-1 interval only while the output is low. Otherwise it
rests in phase 2 and nothing on the input rail switches, so the switching loss follows the load.

```
        vin 3.0-3.6 V                         vddl 1.71-1.89 V
         |                                        |
        S1 p          +---------------------------+--------------+
         | ct         |                           |              |
        ===  C_fly    |  clk --> comparator --> phase --> level --> drivers --> S1..S4 gates
         | cb         |          (StrongARM)    generator  shifters   (vin)
        S2 n to vout  |             ^  ^        (gated,          ^
        S3 n ct-vout  |         tap |  | vref    non-overlap)    | soft: main S3 held off
        S4 n to vss   |             |                            |
         |            |         divider --coarse tap--> coarse comparator (falling edge)
        vss           |             ^
                      |       sel_ref: vout or trim_ref
 vout --+-- C_out 2.5 nF          trim[4:0] <-- trim logic (SystemVerilog SAR)
        +-- load                                 ^ decision
```

A second comparator watches a fixed node of the divider string, about 1.2 V of output. While the
output is below it (from enable, and after a stopped clock, an overload or a moment of en low) the
main part of S3 is held off and only a 60 um segment conducts in phase 2, so that a flying
capacitor charged far above the output cannot pull cb under -0.3 V through S4. It decides at the
falling clock edge, after phase 1 and just before phase 2, and its precharge waits about 2 ns
after the rising edge so that its kick on the string misses the main comparator's decision. The
clock must stop low: a clock held high keeps phase 1 on past the last coarse decision.

## Blocks

| block | file | contents | drawn |
|---|---|---|---|
| core | circuits/core.spice, layout/core.tcl | power_stage, gate_driver and phase_gen with every route between them; the drivers' supply on a pin of its own (vdrive) | yes |
| power_stage | circuits/power_stage.spice, layout/power_stage.tcl | S1 330 um (pfet_g5v0d10v5), S2 320, S3 160 with a 60 um soft segment, S4 240 um (nfet_g5v0d10v5), C_fly of 81 cap_mim_m3_1 units of 30 by 30 um (148 pF) | yes |
| gate_driver | circuits/gate_driver.spice, layout/gate_driver.tcl | five level-shifted channels on vin, a hold-off that keeps every switch off while vddl is below the shifters' limit (with hysteresis and a power-on assist), ready on vddl, a 2.36 pF decoupling capacitor, a load twin that gives ph1 and ph2 three nand2 inputs each | yes |
| phase_gen | circuits/phase_gen.spice, layout/phase_gen.tcl | phase-1 gating by the comparator, no phase 1 while sel_ref is high, non-overlap, soft from the coarse comparator | yes |
| comparator | circuits/comparator.spice | StrongARM on vddl, SR latch, vref decoupling | no |
| coarse | circuits/coarse.spice | the comparator on the coarse tap, clocked at the falling edge with a late precharge | no |
| divider | circuits/divider.spice | input select (thick-oxide nmos on vin, off without vddl), res_high_po string with the coarse tap, 32-way tap selector | no |
| output_cap | circuits/output_cap.spice | 2.5 nF of cap_mim_m3_1 (typed out by scripts/gen_output_cap.py) | no |
| vin_decap | circuits/vin_decap.spice | 348 pF of thick-oxide MOS capacitance from vin to vss behind 2 ohm of poly, damping the package's 2 nH | no |
| autreg | circuits/autreg.spice | top level, connects the blocks only | no |
| autreg_trim | rtl/autreg_trim.sv, flow/ | trim search, run offset of four codes, load port for a stored code, reset by ready, clock gated by the kit's sky130_fd_sc_hd__dlclkp_1 outside a search or a load; placed and routed by the OpenROAD flow scripts on sky130_fd_sc_hd | logic |
| autreg_model | model/autreg_model.sv | real-number model, one event a clock edge, parameters from block simulations (benches/model.py) | model |

## Ports

| port | direction | level | use |
|---|---|---|---|
| vin | supply | 3.0 to 3.6 V | power stage and gate drivers |
| vout | output | 1.35 V, 0 to 1 mA | regulated core rail |
| vss | ground | 0 V | |
| vddl | supply | 1.71 to 1.89 V | comparator, phase generator, level-shifter inputs, trim logic |
| clk | input | vddl logic | 20 MHz, the comparator decides on the rising edge |
| en | input | vddl logic | switching enabled when high, every switch off when low |
| vref | input | 0.9 V | comparator reference |
| trim_ref | input | 1.35 V during trim | divider input while sel_ref is high |
| sel_ref | input | vddl logic | divider reads trim_ref instead of vout, and phase 1 is blocked |
| t4..t0 | input | vddl logic | divider code, a higher code raises the output threshold |
| decision | output | vddl logic | latched comparator result, high when the output is low |
| ready | output | vddl logic | high while vddl is valid for the level shifters and vin is present; resets the trim logic when low |

## Trim

At 27 C and 3.3 V, with trim_ref at 1.35 V, the trim logic holds en low and sel_ref high and
searches the divider code from the MSB down, one bit every two clocks. It keeps the highest code
whose threshold is at or below trim_ref, then adds four codes (saturating at 31), lowers sel_ref
and raises en. The stored code is the final value of trim[4:0] as read after the search. Loaded
back through the load port it is used as it is, with nothing added.

## Supplies

vin reaches the die through a board and package network (benches/include/board_supply.spice),
which every bench of the whole converter and the core bench use: 50 mohm and 10 nH of board trace
from an ideal source, a 1 uF board capacitor (10 mohm, 1 nH), then 0.1 ohm and 2 nH of package to
the die's vin. The die's vss returns through its own 0.1 ohm and 2 nH, and output figures are
read against it. On the die, vin_decap damps the package loop, so the die's vin swings at most
0.3 V peak to peak at 1 mA (own row ``vin_swing``).

The gate driver holds every switch off while vddl is too low for its level shifters. Its
detector is built from the same thick-oxide devices as the shifters, so it follows them over
process, temperature and vin, and trips at least 50 mV above their limit with 50 to 63 mV of
hysteresis. ready reports the detector's state on vddl and resets the trim logic, which then
holds en and sel_ref low until a search or a load completes. The brownout bench ramps vddl from
its corner value to 0 and back with en high and the clock running, then dips vin, and counts the
charge that flows while both gates of S1 and S3, or of S2 and S4, are on (own rows
``brownout_13`` and ``brownout_24``, at most 1 pC).

The trim logic is clocked through the kit's integrated clock gate only during a search or a
load. The no-load bench adds its idle power, from a 1 us deck of its synthesised netlist
(Yosys ``write_spice``, in build/logic_netlist/), to the converter's. The regulation bench runs
the logic in ngspice's d_cosim, which draws nothing, so the efficiency figures leave out its idle
share of 0.56 uW at tt (no-load bench of the clean-clone CI run of commit e421b07, synthesis
netlist at transistor level), against about 1.9 mW of input at 1 mA (about 0.02 points of
efficiency).

## Layout

The power stage, gate driver and phase generator are drawn by short Magic Tcl scripts in layout/
from the PDK's device generators and sky130_fd_sc_hd cells, and layout/core.tcl places the three
and draws every route between them. `make layout` runs the scripts into build/layout/ and
extracts the core; no GDS is committed.

![the drawn core](doc/core_layout.png)

The flying capacitor is a 9 by 9 array of 30 by 30 um units, bottom plates joined on met3 into cb,
top plates on met4 into ct, with nothing under it. The switches sit in one row under the array
(S1, S3, S3s, S2, S4 from the left), each beside the plate strap it joins. The driver's channels
run in the same order below them and the phase generator sits under the driver's phase pins. The
gate lines cross a channel of five met3 tracks. ph1 and ph2 leave identical inv_2 buffers on
mirrored routes and reach three nand2 inputs each, so the two phase paths add the same delay.
The core is 351.1 by 376.4 um, 132,160 um2 (signoff's LVS area). The picture is drawn from build/layout/core.gds by
scripts/plot_layout.py (`make doc/core_layout.png`).

The whole converter is signed off on the core's extraction (capacitance only) with the fingers
of each transistor merged back into one device by scripts/merge_fingers.py, which halves the
simulation time; the comparators, divider and output capacitor stay schematic.

## Results

The datasheet, doc/datasheet.rst, gives the electrical characteristics at every corner, the
efficiency against load and input, ripple records, the trim procedure and the areas, each figure
with the run that made it. The tables below are the sign-off figures in full.

The figures come from transistor-level simulation with the PDK's models at the corners of
signoff/autreg.limits.toml. They are the whole converter with the drawn core as extracted by
Magic (capacitance only, fingers merged) and the comparators, divider, output capacitor and vin
decoupling as schematics, fed through the board and package network, from the clean-clone
`.ci/run` of commit e421b07 (whole sign-off run, SIGNOFF PASS for signoff/autreg.toml, every row
met but the stretch row efficiency_3v0_tt, which gates nothing). Each cell gives the 3.0 V and
then the 3.6 V run. The schematic-only runs that earlier versions of this table carried were not
repeated with the supply network.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| lowest valley, 0.1 to 1 mA (V) | 1.344 / 1.345 | 1.348 / 1.342 | 1.343 / 1.345 | 1.340 / 1.340 | at least 1.32 |
| highest valley, 0.1 to 1 mA (V) | 1.362 / 1.360 | 1.361 / 1.360 | 1.360 / 1.359 | 1.364 / 1.363 | at most 1.38 |
| largest rise from a valley to the peak after it, 0.1 to 1 mA (mV) | 28 / 94 | 26 / 91 | 28 / 94 | 29 / 96 | at most 150 |
| efficiency at 1 mA, both supplies (%) | 69.8 / 68.4 | 69.8 / 69.0 | 71.9 / 69.8 | 68.4 / 67.5 | at least 62 |
| undershoot, 0.1 to 1 mA step (mV) | 19.8 / 4.1 | 17.1 / 18.8 | 18.6 / 8.6 | 21.3 / 22.0 | at most 60 |
| start-up to a 1.32 V valley (us) | 0.78 / 0.58 | 0.96 / 0.53 | 0.76 / 0.58 | 0.68 / 0.43 | at most 10 |
| lowest cb from enable (V) | -0.146 / -0.239 | -0.157 / -0.249 | -0.128 / -0.213 | -0.133 / -0.245 | at least -0.3 (own row) |
| lowest cb through the recovery events (V) | -0.159 / -0.259 | -0.136 / -0.259 | -0.153 / -0.233 | -0.165 / -0.255 | at least -0.3 (own row) |
| smallest drop of the three recovery events (mV) | 326 / 328 | 271 / 294 | 290 / 289 | 369 / 369 | at least 250 (own row) |
| phase-2 limit released after enable (us) | 0.60 / 0.35 | 0.75 / 0.40 | 0.60 / 0.35 | 0.50 / 0.30 | at most 4 (own row) |
| die vin swing at 1 mA, peak to peak (V) | 0.025 / 0.085 | 0.022 / 0.068 | 0.027 / 0.096 | 0.033 / 0.111 | at most 0.3 (own row) |
| charge with both gates of S1 and S3, or S2 and S4, on through a vddl and a vin dip (pC) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | at most 1 each (own rows) |
| hold-off trip, vddl falling / rising at 0.3 V/us, 3.0 V (V) | 1.259 / 1.407 | 1.239 / 1.412 | 1.349 / 1.488 | 1.286 / 1.411 | |
| hold-off trip, vddl falling / rising at 0.3 V/us, 3.6 V (V) | 1.401 / 1.546 | 1.389 / 1.554 | 1.492 / 1.630 | 1.422 / 1.546 | |

The ripple row gives the largest rise of the output from a valley to the peak after it, measured
from the lower of the two valleys beside that peak. At 3.0 V the output's peak to peak is larger,
because the skip pattern spreads the valleys (see the valley rows). The die's vin swing is read
with the sign-off's damped integration (xmu 0.3), which lowers the peaks of the package loop's
ringing.

Other figures, from the same run:

| figure | value |
|---|---|
| function bench valley, code 16, 0.5 mA, from near regulation | 1.347 V tt, 1.352 V ss_hot, 1.350 V ss_cold, 1.338 V ff_cold |
| regulation at tt, 3.3 V (stretch rows) | valleys 1.340 to 1.362 V, output peak to peak at a steady 1 mA 62.1 mV (stretch row met), efficiency 71.4% |
| efficiency at tt, 3.0 V (stretch row, at least 75%) | 69.8%, missed |
| no-load power, tt, 3.3 V | 35.93 uW: converter 35.37 uW, idle trim logic 0.56 uW |
| mismatch samples (32, at -40 and 85 C, 3.0 and 3.6 V) | valleys 1.337 to 1.371 V |
| largest trim step (schematic divider) | 4.57 mV (ss_hot) |
| trim span margin, 3 sigma of 30 samples | 36.7 mV |
| coarse threshold referred to the output | 1.185 V (ss_hot) to 1.213 V (ff_cold); 1.221 V at three sigma of 30 samples at tt (own rows, at most 1.30 V) |
| tap error 75 ns after an 8-code step | 0.0043 mV (ss_cold, the largest) |
| vout with en low, supplies in either order, trim_ref low or at 1.35 V | 0.152 mV peak (ff_cold, the largest) |
| peak package current from enable at 1 mA | 43.6 to 84.8 mA (ss_hot, 3.0 V to ff_cold, 3.6 V) |
| planted faults | swapped_comparator_inputs caught by function_tt; sar_slip caught by logic_bench; divider_segments_halved caught by trim_step and, on the model's own divider parameters, by model_trim_step; s2_gate_on_s4_channel caught by the core's LVS |

The model, the trim logic's bench and its flow, from the same run:

| figure | value |
|---|---|
| model efficiency at 1 mA against the circuit's, at the corner's input | 0.06 (tt), 0.40 (ss_hot), 0.04 (ss_cold), 0.12 (ff_cold) points |
| the model's own largest trim step | 4.55 mV at tt (own row, at most 6 mV) |
| logic bench failures, unknown outputs after reset | 0, 0 (20 output bits in the reset test) |
| flow violations, worst setup and hold slack (slow and fast, 5% derate) | 0, 10.12 ns, 0.22 ns |

The drawn cells' own rows, on their extractions, from the same run:

| cell | row | worst | limit |
|---|---|---|---|
| power_stage | output current at 1.32 V from 3.0 V | 1.96 mA (ff_cold) | at least 1.5 mA |
| gate_driver | switched charge per pulse over vin, switches as loads | 3.15 pF (ff_cold), pending | at most 2.0 pF |
| phase_gen | decision to phase-1 output | 2.00 ns (ss_hot) | at most 2 ns |
| core | dead time at the switch gates, four transitions | 1.49 ns (ff_cold) to 2.61 ns (ss_hot) | 1 to 3 ns |
| core | delay added by the ph1 and ph2 routes, difference | 12.6 ps (tt) | at most 50 ps |
| core | cb to everything but ct (own row) | 1.62 pF (ss_hot) | at most 2 pF |

The capacitance bench of signoff/core.toml reads the extracted core's nets at 100 MHz: the switch
gates are 0.51 pF (g1), 0.58 (g2), 0.30 (g3), 0.12 (g3s) and 0.46 pF (g4), 1.97 pF in all, ct has
0.50 pF and cb 1.60 pF to everything but each other (tt; `signoff sim signoff/core.toml
capacitance` on the extracted core). The regulation bench counts 3.12 to 3.50 pF times vin of
charge per pulse from the drivers' supply, so over 1.1 pF of the switched charge is in the
drivers' own stages. `make core-rc` runs the core bench on a resistance-and-capacitance
extraction; its dead times and route skew are in the design notes beside these.

Each design failure met on the way is in doc/design_notes.rst, with the loss budget at every
corner and the crossings of the specification's ranges, and the plan reviews' failing cases are
in doc/design_review.rst. What is not met or not built stands in signoff/pending with its reason.

![vout, load and switch gates, regulation bench at tt and 3.6 V](doc/regulation_tt_3v6.png)

The plot is of the tt, 3.6 V regulation run of the clean-clone run of commit e421b07 (extracted
core, voltages against the die's vss), drawn by scripts/plot_regulation.py.

The clean-clone `.ci/run` of commit e421b07 took 35 min 20 s on 8 cores: 2,001 s for
signoff/autreg.toml (155 s of it the four planted faults), 43 s for core, 29 s for power_stage
and 8 to 9 s each for gate_driver and phase_gen. The benches of signoff/autreg.toml took about
14,500 CPU seconds. The run before it, of commit 0cce0c5, took 45 min 54 s; the design notes
("CI time with the supplies") give the two cuts that followed. The clean-clone run of commit
b05c1af, whose only changes to a bench are the brownout bench's coarse stand-in read against the
die's vss, passed in 36 min 43 s (2,082 s for signoff/autreg.toml). `.ci/run` prints the wall
time of each configuration.

## Setting up and running

Two commands on a fresh machine with the tools listed below:

    make demo    # the whole converter at the typical corner on the extracted core: figures and build/demo/regulation.png
    make test    # unit tests, the trim logic's testbench, the layout and signoff run on every configuration

`make test` is what `.ci/run` calls. It installs its Python packages (NumPy, pytest, Matplotlib)
in build/venv from /usr/bin/python3, draws the four cells with `make layout` and extracts the
core before sign-off. Other targets:

    make layout               # build/layout/CELL.gds from layout/CELL.tcl, and the core's merged extraction
    make crossings            # the crossings of the specification's ranges, once outside CI
    make doc/core_layout.png  # the picture of the core, with KLayout's Python module
    make model-sweeps         # model bench at each corner, then the model over load, input and 1 ms records (doc/model_*)
    make model-test           # the real-number model's own known answers in Icarus
    make logic                # the trim logic's bench around the model and its reset test
    make flow                 # the trim logic through the OpenROAD flow scripts, into build/flow

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic with the PDK's magicrc,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (with its Yosys and KLayout), Python 3, GNU
make, and `signoff`, the project's sign-off command, which must be on PATH and
runs KLayout and Netgen for DRC and LVS. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason;
signoff/gate_driver.toml is OPEN on its switched charge, and the other four configurations pass.
