Logic-rail brown-out
====================

Hold-off
--------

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
-----

The detector's state leaves the gate driver and the core on the pin ready, high when vddl is good.
Two thick-oxide nfets take the vin-level signals: one passes vddl onto the input of a
sky130_fd_sc_hd__buf_2 while detect_b is high, the other pulls that input to ground while the hold
is on, and a 0.42/20 um nfet on vddl keeps it low when vin is missing. ready is therefore also low
while vin is below about vddl plus one threshold (1.8 V of vin at ss_cold and 1.71 V of vddl on
the schematic), because the pass device then has no gate drive. The top level autreg brings ready
out as its last port.

Phase 1 blocked by sel_ref
--------------------------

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
-------------------------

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

A capacitance-only extraction does not see these resistances, and no resistance extraction of the
core was run for this change.

Decoupling capacitor
--------------------

A thick-oxide MOS capacitor (nfet_g5v0d10v5, 200 um by 4 um in eight fingers, gate on vin, source,
drain and body on ground) fills the free corner left of the driver's rails. It measures 2.36 pF at
3.0 V (ac, tt; 2.36 to 2.38 pF at ss_cold and ff_cold), over four times the largest gate that one
edge charges from vin (g2, 0.58 pF), so that the edge current comes from beside the drivers rather
than through the supply bus.

Brownout bench
--------------

benches/brownout.sp runs the core with its output capacitor and a 1 mA load. en is high and a
phase request comes every cycle from a sky130_fd_sc_hd__buf_2 on the tester's own rail, which
stays at vddl's nominal value. coarse follows the output against 1.27 V, so that the restart after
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
----------------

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
-------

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

The other rows of the changed cells, from `signoff run` of their configurations on the new layout:
the core's dead times are 1.507 ns (ff_cold) to 2.613 ns (ss_hot), the ph1 and ph2 routes differ
by 9.2 to 13.1 ps, the phase generator's decision to phase-1 delay is 1.9984 ns (ss_hot), and the
driver's switched charge is 2.83 to 3.15 pF times vin (3.15 pF at ff_cold, still over its 2 pF
budget). The core is 126,860 um2 (signoff's LVS area), 14,120 um2 more than before, most of it the
wider driver. The function bench at tt on the whole converter read a valley of 1.3487 V (65 s of
analysis), with the bench's top-level instance given the new ready port in a copy.

Attempts
--------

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
