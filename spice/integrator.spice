* integration, auto-zero and coupling capacitors

.subckt integrator vo1 vm cin plate lad_low lad_zero lad_ref lad_high vss
* C_int 20 pF, ten 2 pF units
XCint1 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint2 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint3 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint4 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint5 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint6 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint7 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint8 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint9 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCint10 vo1 vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45

* C_az 4 pF, bottom plate on the driven plate
XCaz1 vm plate sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCaz2 vm plate sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45

* ladder nodes
* lad_zero is sampled at the end of every auto-zero, so it carries 6 pF for
* kT/2C near 19 uV. The others are averaged over a phase and only have to hold
* against the charge that the plate takes when the mux moves; lad_low, at
* 0.36 nA the slowest to recover, gets 4 pF.
XCzero1 lad_zero vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCzero2 lad_zero vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCzero3 lad_zero vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XClow1 lad_low vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XClow2 lad_low vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCref lad_ref vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XChigh lad_high vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* C_couple 4 pF, bottom plate on the driven side
* The off az_cmp switch leaks into cin at fast, 70 C, and the larger
* capacitor halves the drift of the stored threshold over a frame.
XCcouple1 cin vo1 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCcouple2 cin vo1 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
.ends integrator
