Input supply network and vin decoupling
=======================================

Die vin rang on the package
---------------------------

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
---------------------------------------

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
