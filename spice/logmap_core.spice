* converter core, drawn: diodes, ladder, transconductor, comparator and switches

.subckt logmap_core iin iref nbias pbias ipre lad_low lad_zero lad_ref lad_high plate vo1 vm cin ota cmp_n
+ az az_cmp sel_in pre plate_low plate_zero plate_ref plate_high clamp pd_n vdda vss
Xdiodes iin iref ipre vss diode_pair
Xladder lad_low lad_zero lad_ref lad_high vss ladder_diodes

* precharge both diode nodes from the replica
Xprein ipre iin pre vdda vss tgate
Xpreref ipre iref pre vdda vss tgate

Xmux iin iref vp sel_in vdda vss vp_mux
Xwlr vp vm vo1 vdda vss nbias pbias transconductor
Xaz vo1 vm az vdda vss tgate
Xplate lad_low lad_zero lad_ref lad_high plate plate_low plate_zero plate_ref plate_high vdda vss plate_driver

Xcmp cin ota cmp_n vdda vss nbias pbias pd_n az_cmp clamp comparator
Xazcmp ota cin az_cmp pbias vdda vss tswitch

* power-down clamp of vo1, and of vm through az
XMclampinvn pd pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclampinvp pd pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp vo1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends logmap_core
