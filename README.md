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

A second comparator watches a fixed node of the divider string, about 1.27 V of output. While the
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
| gate_driver | circuits/gate_driver.spice, layout/gate_driver.tcl | five level-shifted channels on vin, hold-off until vddl is valid, a load twin that gives ph1 and ph2 three nand2 inputs each | yes |
| phase_gen | circuits/phase_gen.spice, layout/phase_gen.tcl | phase-1 gating by the comparator, non-overlap, soft from the coarse comparator | yes |
| comparator | circuits/comparator.spice | StrongARM on vddl, SR latch, vref decoupling | no |
| coarse | circuits/coarse.spice | the comparator on the coarse tap, clocked at the falling edge with a late precharge | no |
| divider | circuits/divider.spice | input select (thick-oxide nmos on vin, off without vddl), res_high_po string with the coarse tap, 32-way tap selector | no |
| output_cap | circuits/output_cap.spice | 2.5 nF of cap_mim_m3_1 (typed out by scripts/gen_output_cap.py) | no |
| autreg | circuits/autreg.spice | top level, connects the blocks only | no |
| autreg_trim | rtl/autreg_trim.sv | trim search, run offset of four codes, load port for a stored code | logic |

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
| sel_ref | input | vddl logic | divider reads trim_ref instead of vout |
| t4..t0 | input | vddl logic | divider code, a higher code raises the output threshold |
| decision | output | vddl logic | latched comparator result, high when the output is low |

## Trim

At 27 C and 3.3 V, with trim_ref at 1.35 V, the trim logic holds en low and sel_ref high and
searches the divider code from the MSB down, one bit every two clocks. It keeps the highest code
whose threshold is at or below trim_ref, then adds four codes (saturating at 31), lowers sel_ref
and raises en. The stored code is the final value of trim[4:0] as read after the search. Loaded
back through the load port it is used as it is, with nothing added.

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
The core is 112,740 um2 (signoff's LVS area). The picture is drawn from build/layout/core.gds by
scripts/plot_layout.py (`make doc/core_layout.png`).

The whole converter is signed off on the core's extraction (capacitance only) with the fingers
of each transistor merged back into one device by scripts/merge_fingers.py, which halves the
simulation time; the comparators, divider and output capacitor stay schematic.

## Results

All figures are schematic simulations (no block is drawn yet) with the kit's models at the
corners of signoff/autreg.limits.toml. Unless a row says otherwise they come from one whole
`signoff run signoff/autreg.toml -j 8` of commit 9430d80 on this machine (run folder outside the
repository). That run ended SIGNOFF OPEN: every row that is not pending was met, and what failed
stands in signoff/pending. Each cell gives the 3.0 V and then the 3.6 V run. The simulator damps
its trapezoidal rule (xmu 0.3 in the project's options), which lowers the efficiency figures by
0.7 to 1.8 points against the xmu 0.4 run of commit 2da81fb, the same in every other respect that
bears on the regulation bench (design notes, "The mismatch sample that still crept").

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| lowest valley, 0.1 to 1 mA (V) | 1.344 / 1.343 | 1.348 / 1.345 | 1.346 / 1.347 | 1.338 / 1.344 | at least 1.32 |
| highest valley, 0.1 to 1 mA (V) | 1.363 / 1.362 | 1.364 / 1.364 | 1.364 / 1.363 | 1.361 / 1.361 | at most 1.38 |
| largest ripple (mVpp) | 28 / 93 | 27 / 91 | 28 / 93 | 30 / 94 | at most 150 |
| efficiency at 1 mA, both supplies (%) | 65.5 / 64.4 | 67.1 / 64.5 | 67.6 / 63.5 | 63.6 / 62.8 | at least 62 |
| undershoot, 0.1 to 1 mA step (mV) | 16.4 / 10.5 | 15.3 / 17.1 | 18.1 / 17.8 | 16.4 / 17.1 | at most 60 |
| start-up to a 1.32 V valley (us) | 3.43 / 1.11 | 3.48 / 1.61 | 3.43 / 1.16 | 3.33 / 0.81 | at most 10 |
| lowest cb from enable (V) | -0.153 / -0.237 | -0.203 / -0.229 | -0.136 / -0.223 | -0.137 / -0.249 | at least -0.3 |
| soft start released after enable (us) | 3.20 / 1.25 | 3.20 / 1.85 | 3.20 / 1.30 | 3.20 / 0.90 | at most 4 |
| peak vin current in start-up (mA) | 49.4 / 71.4 | 42.7 / 61.9 | 51.0 / 74.8 | 58.9 / 84.2 | |

Other figures, each from a schematic run:

| figure | value | run |
|---|---|---|
| function bench valley, code 16, 0.5 mA | 1.349 V tt, 1.351 V ss_hot, 1.350 V ss_cold, 1.347 V ff_cold | the whole sign-off run above |
| regulation at tt, 3.3 V (stretch rows) | valleys 1.342 to 1.362 V, ripple 62 mV, efficiency 63.7% | same |
| efficiency at tt, 3.0 V (stretch row, at least 75%) | 65.5%, missed | same |
| no-load power, tt, 3.3 V | 29.9 uW, skip period 13.6 us | same |
| mismatch samples (32, at -40 and 85 C, 3.0 and 3.6 V) | valleys 1.336 to 1.369 V | same |
| largest trim step | 4.56 mV (ss_hot, the largest of the four corners) | same |
| trim span margin, 3 sigma of 30 samples | 35.4 mV | same |
| tap error 75 ns after an 8-code step | 0.038 mV (ss_cold, the largest) | same |
| vout with en low, supplies in either order | 0.019 mV peak (ff_cold, the largest) | same |
| planted fault crossed_s2_s4 | caught by function_tt | same |
| output threshold at codes 0 and 31 | 1.2994 V and 1.4285 V | `signoff sim` of the trim bench at tt, before the divider's pick decoders were removed |

The CI time is not met. Clean clones ran `.ci/run` in 30 min 5 s (commit e0d2a25; sign-off
1,794 s, of which 417 s were the planted fault's run) and in 41 min 3 s (commit b79f941; sign-off
2,453 s, fault 614 s), against the 30 minutes aimed at, and both gave the same table as the run
above. The run above took 45 min 48 s on 8 cores (15,700 CPU-seconds). The specification rows took 35.5 min, of which the corner
regulation runs take 9 to 17 minutes each and the one at tt and 3.3 V starts last; the planted
fault's function run then adds 10 minutes on its own. `.ci/run` prints the wall time of each
configuration. The rows that are not met or not built stand in signoff/pending with their reasons.

![vout, load and switch gates, regulation bench at tt and 3.6 V](doc/regulation_tt_3v6.png)

The plot is of the tt, 3.6 V regulation run of the whole sign-off run above (schematic), drawn by
scripts/plot_regulation.py.

## Setting up and running

Two commands on a fresh machine with the tools listed below:

    make demo    # the whole converter at the typical corner: figures and build/demo/regulation.png
    make test    # unit tests, the trim logic's testbench and signoff run on every configuration

`make test` is what `.ci/run` calls. It installs its Python packages (NumPy, pytest, Matplotlib)
in build/venv from /usr/bin/python3.

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3, GNU make, and `signoff`,
the project's sign-off command, which must be on PATH. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason.
