* vin decoupling: thick-oxide nmos gate capacitors behind one generic poly resistor
.subckt vin_decap vin vss

* The package loop (2 nH in vin, 2 nH in vss, 1 nH of board capacitor) against the die's own
* 1 pF rings at gigahertz. 348 pF brings its impedance, sqrt(5 nH / 348 pF), to 3.8 ohm, so the
* 37 mA phase-1 peak (ff_cold, 3.6 V) rings it by about 140 mV each way. The resistor is half of
* that impedance: the 0.2 ohm of package alone would leave a Q near 20, 2 ohm brings it to about
* 1.7 and costs a 75 mV step at the peak current.
xdamp vin damped sky130_fd_pr__res_generic_po w=24 l=1 ; 2.0 ohm at 48 ohm per square

* The models bin a device up to 1010 um wide and 20 um long, 58 pF at 3.3 V. Each channel
* adds about 6 ohm (1 ohm for the six), which the quasi-static model leaves out, on the damped side.
xcap1 vss damped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=10 ad=290 as=290 pd=2000.6 ps=2000.6 ; 58 pF, 100 um fingers
xcap2 vss damped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=10 ad=290 as=290 pd=2000.6 ps=2000.6
xcap3 vss damped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=10 ad=290 as=290 pd=2000.6 ps=2000.6
xcap4 vss damped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=10 ad=290 as=290 pd=2000.6 ps=2000.6
xcap5 vss damped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=10 ad=290 as=290 pd=2000.6 ps=2000.6
xcap6 vss damped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=10 ad=290 as=290 pd=2000.6 ps=2000.6
.ends vin_decap
