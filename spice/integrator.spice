* integration, auto-zero and coupling capacitors

.subckt integrator vo1 vm cin vss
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

* C_az 4 pF
XCaz1 vm vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCaz2 vm vss sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45

* C_couple 4 pF, bottom plate on the driven side
* The off az_cmp switch leaks into cin at fast, 70 C, and the larger
* capacitor halves the drift of the stored threshold over a frame.
XCcouple1 cin vo1 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCcouple2 cin vo1 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
.ends integrator
