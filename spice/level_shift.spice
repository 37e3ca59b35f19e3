* vddd to vdda level shifter for the switch controls

.subckt level_shift in vddd vdda vss out
* input inverter on vddd
* Every pfet here is 0.5 um long, because an off pfet_01v8 of 0.84/0.15 um
* leaks about 20 nA at fast, 70 C and 1.98 V.
XMinvn in_n in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp in_n in vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, twice minimum width
* With a 1.62 V gate against a pfet at 1.98 V (slow, 0 C) each one sinks about
* ten times the current of the latch pfet that it has to overcome.
XMdownn latch_n in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdownp latch in_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-coupled latch on vdda, minimum width
* The long, narrow pfets lose the fight against the pull-downs at any supply
* order.
XMupn latch_n latch vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMupp latch latch_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter on vdda, the pfet doubled for its length
XMoutn out latch_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoutp out latch_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends level_shift
