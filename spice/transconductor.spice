* wide-linear-range transconductor, out = G_m (vp - vm)

.subckt transconductor vp vm out vdda vss nbias pbias

* tail, eight pfet units of 7.5 nA (60 nA); long channels keep its V_SD need near 4 U_T
XMt1 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt4 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt5 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt6 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt7 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt8 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source degeneration, diode-connected, wells at the tail
* W=12 lowers the stack so the tail keeps about 7 U_T at 1.62 V, slow and cold,
* with vp on the input diode at full scale
XMd1 s1 s1 tail tail sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMd2 s2 s2 tail tail sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair, each well tied to its own source to remove the body effect
XMin1 d1 vp s1 s1 sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMin2 d2 vm s2 s2 sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bump, two series stacks with the gates crossed
* The series current I1 I2 / (I1 + I2) cancels the cubic term of the tanh. One
* stack alone is not symmetric (its lower device has its source off the tail),
* which bent the curve by 3% between +V_M and -V_N and drifted the mid-scale code.
* W=14 keeps the transfer within 1.5% of a line from -V_N to +5 U_T.
XMb1 bump1 s1 tail tail sky130_fd_pr__pfet_01v8_lvt W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMb2 vss s2 bump1 tail sky130_fd_pr__pfet_01v8_lvt W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMb3 bump2 s2 tail tail sky130_fd_pr__pfet_01v8_lvt W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMb4 vss s1 bump2 tail sky130_fd_pr__pfet_01v8_lvt W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* nfet mirrors carry the area, their flicker coefficient being the larger
XMn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn1o pull d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn2o fold d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet mirror turns the vm side into the pushing half
XMp3 fold fold vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp3o push fold vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output cascodes for the integrator's DC gain, lvt against standard-Vt bias
* diodes so each mirror below keeps 7 U_T or more. At 3 to 5 U_T the mirrors lost
* current with the phase and bent the curve by several LSB at slow, 0 C.
XMnc out ncas pull vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpc out pcas push vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias, one unit each into narrow diodes
* L=20 diodes stopped a transient at slow, 70 C with a singular matrix.
XMncs ncas pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpcs pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpcd pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends transconductor
