AUTREG datasheet
================

AUTREG is a 1.35 V supply for the core rail of a microcontroller on SKY130 (sky130A). It takes a
3.0 to 3.6 V input and delivers up to 1 mA through a 2:1 series-parallel switched-capacitor stage
with a 148 pF flying capacitor and a 2.5 nF output capacitor, both on chip. The stage is
regulated by pulse skipping: at every rising edge of the 20 MHz clock a comparator checks a
trimmed divider tap against the 0.9 V reference, and the stage runs one phase-1 interval only
when the output is low. A 5-bit successive-approximation search sets the divider code at test
against a 1.35 V reference on trim_ref.

Unless a row says otherwise, figures come from transistor-level simulation with the PDK's
models, with the power stage, gate driver and phase generator as drawn and extracted by Magic
(capacitance only) and the comparators, divider, output capacitor and vin decoupling as
schematics. vin and vss reach the die through the board and package network given under
operating conditions. The source of each figure is named in the tables:

- CI run: the whole sign-off run (``signoff run signoff/autreg.toml`` and the other
  configurations) of the clean-clone ``.ci/run`` of commit e421b07, extracted core.
- model bench: the bench ``model`` of signoff/autreg.toml at each corner, in the same CI run. It
  simulates the whole circuit at 1 mA from near regulation at the corner's input (extracted core)
  and runs the real-number model with parameters from block simulations at the same corner.
- model sweeps: the real-number model over load, input and 1 ms records
  (scripts/model_sweeps.py, ``make model-sweeps`` at commit e421b07), with the parameters of the model
  bench at each corner.
- flow: the bench ``flow`` of the CI run, which runs the OpenROAD flow scripts on the trim logic.

The corners are tt (27 C, vddl 1.8 V), ss_hot (85 C, 1.71 V), ss_cold (-40 C, 1.71 V) and
ff_cold (-40 C, 1.89 V), with high and low resistor and capacitor corners at ss and ff. Where a
bench runs at 3.0 and 3.6 V, both inputs are counted in the minimum and maximum.

Pins
----

========  =========  ========================  ===================================================
pin       direction  level                     function
========  =========  ========================  ===================================================
vin       supply     3.0 to 3.6 V              power stage and gate drivers
vout      output     1.35 V, 0 to 1 mA         regulated core rail
vss       ground     0 V
vddl      supply     1.71 to 1.89 V            comparators, phase generator, level-shifter
                                               inputs, trim logic
clk       input      vddl logic                20 MHz; decisions on the rising edge, stop low
en        input      vddl logic                high: regulating; low: every switch off
vref      input      0.9 V                     comparator reference, decoupled on chip (80 pF)
trim_ref  input      1.35 V during trim        divider input while sel_ref is high
sel_ref   input      vddl logic                high: the divider reads trim_ref, no phase 1
t4..t0    input      vddl logic                divider code; a higher code raises the output
decision  output     vddl logic                latched comparator result, high while vout is low
ready     output     vddl logic                high while vddl is valid for the level shifters
                                               and vin is present
========  =========  ========================  ===================================================

The trim logic (autreg_trim) drives en, sel_ref and t4..t0 from its own ports: clk, rst_n
(asynchronous, active low), ready (from the converter, resets the logic as rst_n does while
low), start (a rising edge starts a search), load with code_in[4:0] (load a stored code),
decision, and the outputs trim[4:0], busy and done. After either reset en and sel_ref stay low
until a search or a load completes. Its clock is gated off outside a search or a load.

Operating conditions
--------------------

=================================  ==================================================
condition                          range
=================================  ==================================================
input vin                          3.0 to 3.6 V at the package pin
logic supply vddl                  1.71 to 1.89 V
temperature                        -40 to 85 C
clock                              20 MHz, 1 ns edges, from a sky130_fd_sc_hd__buf_2
reference vref                     0.9 V through up to 10 kohm
load                               0 to 1 mA, steps with 10 ns edges
vin source (as simulated)          ideal source, 50 mohm and 10 nH of board trace,
                                   1 uF board capacitor (10 mohm, 1 nH), 0.1 ohm and
                                   2 nH of package; vss through 0.1 ohm and 2 nH
vddl source (as simulated)         1 ohm and 1 nH
trim                               27 C, vin 3.3 V, trim_ref 1.35 V through up to 100 ohm
=================================  ==================================================

Electrical characteristics
--------------------------

"typ" is the tt corner at 3.3 V where a run exists there, otherwise the tt runs at 3.0 and
3.6 V. Loads are 0.1 to 1 mA and inputs 3.0 and 3.6 V at every corner unless the condition says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 20 8 14 8 6 18

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source
   * - output valley after trim
     - 0.1 to 1 mA, all corners
     - 1.340
     - 1.340 to 1.358
     - 1.364
     - V
     - CI run (typ: model bench)
   * - output valley with mismatch
     - tt, -40 and 85 C, 32 samples
     - 1.337
     -
     - 1.371
     - V
     - CI run
   * - ripple, valley to the following peak
     - 0.1 to 1 mA
     - 25.6
     - 28 to 94 (3.0, 3.6 V)
     - 95.6
     - mV
     - CI run
   * - output peak to peak
     - tt, 3.3 V, steady 1 mA
     -
     - 62.1
     -
     - mVpp
     - CI run (regulation)
   * - efficiency at 1 mA
     - both supplies
     - 67.5
     - 71.4
     - 71.9
     - %
     - CI run (typ: model bench)
   * - efficiency at 1 mA, 3.0 V
     - tt, stretch goal of 75% missed
     -
     - 69.8
     -
     - %
     - CI run
   * - undershoot, 0.1 to 1 mA step
     - 10 ns edge
     - 4.1
     - 4.1 to 19.8
     - 22.0
     - mV
     - CI run
   * - start-up to a 1.32 V valley
     - 1 mA from enable
     - 0.43
     - 0.58 to 0.78
     - 0.96
     - us
     - CI run
   * - peak package current at start-up
     - 1 mA from enable
     - 43.6
     - 50.3 to 72.0
     - 84.8
     - mA
     - CI run (regulation)
   * - no-load power, both supplies
     - tt, 3.3 V, idle trim logic counted
     -
     - 35.9
     -
     - uW
     - CI run
   * - pulse rate at 1 mA
     - 3.0 and 3.6 V
     - 3.33
     - 5.71 (3.3 V)
     - 12.86
     - MHz
     - CI run (typ: model bench)
   * - logic supply power at 1 mA
     - vddl, trim logic not counted
     - 12.3
     - 15.1 to 27.8
     - 32.8
     - uW
     - CI run (regulation)
   * - die vin swing at 1 mA
     - peak to peak, against the die's vss
     - 0.022
     - 0.025 to 0.085
     - 0.111
     - V
     - CI run (regulation), read with the sign-off's damped integration (xmu 0.3), which lowers
       the peaks of this ringing
   * - divider current at 1.35 V
     - from vout
     - 8.4
     - 9.6
     - 11.2
     - uA
     - model bench
   * - trim step at the output
     - adjacent codes, largest
     -
     -
     - 4.57
     - mV
     - CI run
   * - threshold at code 0
     -
     - 1.288
     - 1.296
     - 1.300
     - V
     - CI run (trim)
   * - threshold at code 31
     -
     - 1.416
     - 1.425
     - 1.429
     - V
     - CI run (trim)
   * - trim span beyond the untrimmed error
     - 3 sigma, 30 samples
     - 36.7
     -
     -
     - mV
     - CI run
   * - coarse threshold at the output
     - no mismatch; 1.221 V at 3 sigma of 30 samples at tt
     - 1.185
     - 1.205
     - 1.213
     - V
     - CI run (trim)
   * - output current at 1.32 V
     - from 3.0 V
     - 1.96
     - 2.08
     -
     - mA
     - CI run (power_stage)
   * - vout with en low, supplies in either order
     -
     -
     - 0.122
     - 0.152
     - mV
     - CI run (supply_order)
   * - hold-off trip, vddl falling
     - 0.3 V/us, 3.0 and 3.6 V
     - 1.239
     - 1.259 to 1.401
     - 1.492
     - V
     - CI run (brownout)
   * - hold-off release, vddl rising
     - 0.3 V/us, 3.0 and 3.6 V
     - 1.407
     - 1.407 to 1.546
     - 1.630
     - V
     - CI run (brownout)

Not characterised: the current drawn with en low, the output noise (ngspice devices are silent
in transient), the rejection of vin ripple, and operation with the clock stopped high.

Efficiency
----------

The efficiency at 1 mA, counting both supplies, is 67.5% at ff_cold and 3.6 V, the lowest
corner, and 71.9% at ss_cold and 3.0 V (CI run). At 3.6 V 390 to 440 uW are the ratio loss of
regulating 1.35 V below half the input, the largest term at every corner. At 3.0 V the drivers'
charge of 3.1 to 3.2 pF times vin per pulse is the largest, and the pulse rate sets the order of
the corners. The loss budget at each corner is in the design notes. The regulation bench runs
the trim logic in ngspice's d_cosim, which draws nothing, so these figures leave out the idle
logic's 0.56 uW (tt, no-load bench), about 0.02 points.

.. image:: model_efficiency.png

Efficiency against load and input comes from the real-number model, which agrees with the
transistors at 1 mA within 0.40 points at every corner (model bench, CI run):

=======  =====  ===================  ===================  ==========================  ========
corner   input  model (%)            transistors (%)      pulses model / circuit      code
                                                          (MHz)
=======  =====  ===================  ===================  ==========================  ========
tt       3.3 V  71.35                71.41                5.93 / 5.71                 17
ss_hot   3.0 V  70.06                69.66                12.00 / 12.26               16
ss_cold  3.0 V  71.86                71.82                10.91 / 10.97               16
ff_cold  3.6 V  67.42                67.54                4.35 / 4.29                 19
=======  =====  ===================  ===================  ==========================  ========

.. include:: model_tables.rst

The tables mark with "(miss)" each point that misses a limit of the specification. The
efficiency limit of 62% holds at 1 mA only: at 0.1 mA the model gives 56.8 to 64.8%, because the
logic and divider power, a few tens of microwatts, does not scale with the load.

Ripple and load step
--------------------

Ripple grows with the input, since each pulse moves the charge of (vin - 2 vout) on the flying
capacitor. The ripple figures of this datasheet are the largest rise of the output from a valley
to the peak after it (the transistor benches measure it from the lower of the two valleys beside
that peak). From 0.1 to 1 mA this is 26 to 29 mV at 3.0 V and 91 to 96 mV at 3.6 V over the
corners (CI run). At 3.0 V the output's peak to peak is larger, because the skip pattern spreads
the valleys (see the valley rows). At tt, 3.3 V and a steady 1 mA the output's peak to peak is
62.1 mVpp (CI run). The output valley stays within 1.340 to 1.364 V across load, input and
corner. A step from 0.1 to 1 mA with a 10 ns edge takes the output at most 22.0 mV below the
valley before it, because the comparator acts within one clock.

.. image:: model_ripple.png

The 1 ms record is from the model at tt and 3.3 V, with the load stepped between 0.1 and 1 mA
every 100 us. Its largest ripple, 60.0 mV, is near the transistors' peak to peak at the same
point and a steady 1 mA (62.1 mVpp, CI run). At constant 1 mA the model's ripple reads 7 to 24%
below the transistors' (model bench), since it has no package or wiring in the phase loops. Its
undershoot is the worst of ten steps in each record, 14.5 to 22.0 mV, while the transistors'
single step gives 4.1 to 22.0 mV depending on where in the pulse pattern it lands.

Start-up and recovery
---------------------

From en rising with a 1 mA load the output valley reaches 1.32 V within 0.96 us at every corner
(CI run). While the output is below about 1.2 V, a second comparator on the divider holds the
main part of S3 off, so that the flying capacitor's bottom plate stays above -0.3 V (at least
-0.249 V from enable, -0.259 V through a stopped clock, a 14 mA overload and en pulsed low, CI
run). The limit is released within 0.75 us of enable. The threshold is 1.185 to 1.213 V of
output at the corners and 1.221 V at three sigma of the trim bench's mismatch samples, at least
119 mV under the lowest valley in regulation.

Trim procedure
--------------

Trim runs once at test, at 27 C and 3.3 V with trim_ref at 1.35 V:

1. Hold rst_n low for at least one clock edge, then release it. en and sel_ref are low, trim is 16.
2. Raise start. The falling clock edge that sees it raise sel_ref, lower en and set trim to 16.
3. Each of the five bits takes two clock periods: the trial code settles for 75 ns, the
   comparator decides at the next rising edge, and the logic keeps or clears the bit at the
   falling edge that follows. The code kept is the highest whose threshold is at or below
   trim_ref.
4. Ten periods after start (500 ns at 20 MHz) the logic adds four codes (saturating at 31),
   lowers sel_ref, raises en and done. The converter is then regulating.
5. Read trim[4:0] and store it. At power-up, loading it through load and code_in gives the same
   trim with nothing added, and en rises at the same falling edge.

The step between codes grows with the code, to at most 4.57 mV at the output, and codes 0 to 31
span 1.288 to 1.429 V of output threshold, which covers the untrimmed error by 36.7 mV at three
sigma. The search's logic passes its own bench around the model (5,939 checks, no failure), no
output is unknown after reset (CI run), and the logic is placed and routed by the OpenROAD flow
scripts with no violation and 10.12 ns of setup and 0.22 ns of hold slack at the slow and fast
corners with a 5% derate (flow).

Area
----

The drawn core (power stage, gate driver, phase generator and their routes) is 351.1 by
376.4 um, 132,160 um2 (signoff's LVS area). The comparators, divider, output capacitor, vin
decoupling and trim logic are not drawn, so the macro's area is an estimate. The MIM areas are
summed from the netlists: 1,250,000 um2 for the output capacitor and 40,032 um2 for the two
comparators' vref decoupling. The routed trim logic is 3,919 um2 (a 62.6 um square, flow). The
divider (251 poly units and 97 transistors) and the comparators' other devices get a hand
allowance of 6,000 um2, which no layout has checked, and the MIM arrays 4% for their spacing.
That gives about 1.48 mm2, of which the output capacitor is over 80%. The vin decoupling's
120,000 um2 of thick-oxide gate is meant to lie under the output capacitor and is not added.

Integration notes
-----------------

Each phase-1 interval draws a current pulse of a few nanoseconds from vin. On the die, vin_decap
(348 pF of thick-oxide MOS capacitance behind 2 ohm) damps the package loop, so that with the
simulated board and package network the die's vin swings at most 0.111 V peak to peak against
the die's vss at 1 mA (ff_cold, 3.6 V; 0.025 and 0.085 V at tt, 3.0 and 3.6 V; CI run,
regulation bench's steady 1 mA window, extracted core), read with the sign-off's damped
integration (xmu 0.3), which lowers the peaks of this ringing. The board capacitor must sit next
to the pin, and the package inductance should not exceed 2 nH on each of vin and vss.

vin and vddl may come up in either order. With en low, vout stays within 0.152 mV of
0 V while they do, with trim_ref low or at 1.35 V, because the divider's select switches and the
drivers are held off until vddl is valid (CI run, supply_order bench at every corner, extracted
core).

vddl may dip with en high and the clock running. The gate driver holds every switch off from
1.24 to 1.49 V of vddl down and releases them at 1.41 to 1.63 V on the way up (falling and
rising trips over the corners and both inputs, ramped at 0.3 V/us, CI run, brownout bench on
the extracted core), above the level at
which the level shifters stop keeping the dead times. No charge flows while both switches of a
phase pair are on. ready is low while the switches are held and resets the trim logic, so after
a dip the converter stays off until the trim code is loaded again or a search is run. vddl must
fall slower than about 1 V/us through 1.6 to 1.2 V, because a faster collapse can pass the
shifters' limit before the detector's slow node trips the hold (design notes, "Hold-off").

The clock must stop low. A clock held high keeps phase 1 on after the last decision of the
coarse comparator, which no longer protects the bottom plate.

The comparator's reference input is fed through a copy of the divider's tap source, so that the
kick of each decision is common to both inputs. The tap must be wired only to the comparator,
with about 5 fF of wire, as the replica assumes.
