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

All figures are schematic simulations (no block is drawn yet) with the kit's models at the
corners of signoff/autreg.limits.toml. The regulation figures at 3.6 V below were computed by the
bench's own measurement code (`figures` in benches/regulation.py, with the windows of that run) from
the waveforms of the sign-off run of commit 44ce266, at a relative tolerance of 2e-3. That run's
bench wrote its waveforms and then stopped on a division by zero in its last line, which was mended
afterwards. The bench now runs a shorter load sequence at a relative tolerance of 3e-3. The 3.0 V runs, the
mismatch samples and the other benches of that run were stopped before they finished, because the
run was too slow for CI. `signoff run` prints the full table (spec/table.md in its run folder).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| lowest valley, 0.1 to 1 mA (V) | 1.340 | 1.345 | 1.343 | 1.337 | at least 1.32 |
| highest valley, 0.1 to 1 mA (V) | 1.361 | 1.362 | 1.360 | 1.357 | at most 1.38 |
| largest ripple (mVpp) | 101 | 92 | 94 | 95 | at most 150 |
| efficiency at 1 mA, both supplies (%) | 74.4 | 66.5 | 72.8 | 68.2 | at least 62 |
| undershoot, 0.1 to 1 mA step (mV) | 4.8 | 19.1 | 11.7 | 15.0 | at most 60 |
| start-up to a 1.32 V valley (us) | 1.11 | 1.61 | 1.16 | 0.93 | at most 10 |
| lowest cb from enable (V) | -0.241 | -0.232 | -0.225 | -0.252 | at least -0.3 |
| soft start released after enable (us) | 1.25 | 1.85 | 1.30 | 0.85 | at most 4 |
| peak vin current in start-up (mA) | 71.6 | 62.1 | 74.9 | 84.4 | |

Other figures, each from a schematic run at the corner named:

| figure | value | run |
|---|---|---|
| function bench valley, code 16, 0.5 mA | 1.350 V tt, 1.355 V ss_hot, 1.352 V ss_cold, 1.349 V ff_cold | sign-off run of commit 9f20f62 (reltol 3e-3) |
| valleys of one mismatch sample, 0.1 and 1 mA | 1.352 to 1.368 V (seed 5, tt, 85 C, 3.6 V) | the regulation bench's command run by hand on commit 8d49622's bench with the mismatch models |
| valleys of one mismatch sample, 0.1 and 1 mA | 1.348 to 1.366 V, efficiency 66.8% (seed 6, tt, -40 C, 3.0 V) | the same, on the final bench |
| regulation at ss_hot, 3.0 V | valleys 1.344 to 1.362 V, ripple 28 mV, efficiency 71.3%, undershoot 15 mV, start-up 3.48 us, cb -0.204 V, soft start released at 3.20 us | `signoff sim` of the regulation bench at ss_hot and 3.0 V, final bench (30 CPU-minutes) |
| trim bench at ss_cold | step 4.56 mV, tap error 0.16 mV | `signoff sim` of the trim bench at ss_cold, final bench |
| trim search result (found code plus four) | 16, as expected from the thresholds | `signoff sim` of the trim bench at tt |
| largest trim step | 4.56 mV (smallest 3.80 mV) | same |
| output threshold at codes 0 and 31 | 1.2994 V and 1.4285 V | same |
| span margin (nearer end of codes 0 to 27 from 1.35 V) | 50.6 mV | same |
| tap error 75 ns after an 8-code step | 0.005 mV at the output | same |
| vout with en low, supplies in either order | 0.016 mV peak | `signoff sim` of the supply_order bench at tt |

The no-load power and the mismatch rows had no finished run when this was written; they are
judged by every `signoff run`. No whole sign-off run had finished either, so the CI time is not
yet recorded. From the first sign-off run (commit 44ce266), in which a 9.8 us regulation run took
about 25 CPU-minutes at 3.6 V, a whole run is estimated at 60 to 90 minutes on 8 cores, well over
the 30 minutes aimed at. `.ci/run` prints the wall time of each configuration. The rows that are not met or not built stand in signoff/pending with their
reasons.

![vout, load and switch gates, regulation bench at tt and 3.6 V](doc/regulation_tt_3v6.png)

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
