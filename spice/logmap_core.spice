* converter core, everything but the capacitors

.subckt logmap_core iin iref ibias vo1 vm cin ota cmp_n az az_cmp sel_in ios_out pd_n boost pre vdda vss
Xdiodes iin iref prenode vss diode_pair
Xbias ibias pbias ios prenode pre pd_n boost vdda vss bias

* precharge both diode nodes from the replica
Xprein prenode iin pre vdda vss tgate
Xpreref prenode iref pre vdda vss tgate

Xmux iin iref vp sel_in vdda vss vp_mux
Xwlr vp vm vo1 vdda vss ibias pbias transconductor
Xaz vo1 vm az vdda vss tgate
Xsteer ios vo1 ios_out vdda vss ios_steer

Xcmp cin ota cmp_n vdda vss ibias pbias pd_n az_cmp comparator
Xazcmp ota cin az_cmp vdda vss tgate

* power-down clamp of vo1, and of vm through az
XMclampinvn pd pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclampinvp pd pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp vo1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cwvp vp vss 5f
Cwvo1 vo1 vss 10f
Cwcin cin vss 5f
Cwota ota vss 3f
Cwin iin vss 10f
Cwref iref vss 10f
.ends logmap_core
