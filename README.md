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
        S2 n to vout  |             ^  ^        (gated,
        S3 n ct-vout  |         tap |  | vref    non-overlap,
        S4 n to vss   |             |            soft start)
         |            |         divider (5-bit res_high_po string)
        vss           |             ^
                      |       sel_ref: vout or trim_ref
 vout --+-- C_out 2.5 nF          trim[4:0] <-- trim logic (SystemVerilog SAR)
        +-- load                                 ^ decision
```

## Blocks

| block | file | contents |
|---|---|---|
| power_stage | circuits/power_stage.spice | S1 to S4 (g5v0d10v5), S3 with a soft-start segment, C_fly of 25 cap_mim_m3_1 units (150 pF) |
| gate_driver | circuits/gate_driver.spice | five level-shifted channels on vin, hold-off until vddl is valid |
| phase_gen | circuits/phase_gen.spice | phase-1 gating by the comparator, non-overlap, soft start with a 64-clock timeout |
| comparator | circuits/comparator.spice | StrongARM on vddl, SR latch, vref decoupling |
| divider | circuits/divider.spice | input select (vout or trim_ref), res_high_po string, 32-way tap selector |
| output_cap | circuits/output_cap.spice | 2.5 nF of cap_mim_m3_1 (typed out by scripts/gen_output_cap.py) |
| autreg | circuits/autreg.spice | top level, connects the blocks only |
| autreg_trim | rtl/autreg_trim.sv | trim search, run offset of four codes, load port for a stored code |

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

## Results

RESULTS_TABLE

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
