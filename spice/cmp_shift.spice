* vdda to vddd level shifter for the comparator output, inverting

.subckt cmp_shift in vdda vddd vss out
* input inverter and buffer on vdda
* Only the minimum input inverter loads cmp_n, whose pull-up is one 7.5 nA
* pfet unit. Every pfet is 0.5 um long to keep its off leakage low at fast,
* 70 C.
XMinvn in_n in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp in_n in vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbufn in_b in_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbufp in_b in_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, twice minimum width
* With a 1.62 V gate against a latch pfet at 1.98 V (slow, 0 C) each one sinks
* about ten times the latch current that it has to overcome.
XMdownn latch_n in_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdownp latch in_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-coupled latch on vddd, minimum width
XMupn latch_n latch vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMupp latch latch_n vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter on vddd, the pfet doubled for its length
* It takes latch, so that out is the inverse of in.
XMoutn out latch vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoutp out latch vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cmp_shift
