* auto-zero and steering switches

.subckt tgate a b ctl vdda vss
* local inverter, minimum size
XMinvn ctl_n ctl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp ctl_n ctl vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small pass devices keep the charge kick on 4 pF near 0.1 mV
XMpassn a ctl b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpassp a ctl_n b vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tgate

.subckt vp_mux in ref vp sel vdda vss
* sel high puts vp on the input diode, low on the reference
XMinvn sel_n sel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp sel_n sel vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pass devices keep the vp capacitance and its charge kick small
XMinn in sel vp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinp in sel_n vp vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefn ref sel_n vp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefp ref sel vp vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vp_mux

.subckt plate_driver lad_low lad_zero lad_ref lad_high plate plate_low plate_zero plate_ref plate_high vdda vss
* the ladder drives the plate directly; with az open the plate sees only C_az
* in series with vm, near 0.15 pF against a picofarad or more on each node
Xlow lad_low plate plate_low vdda vss tgate
Xzero lad_zero plate plate_zero vdda vss tgate
Xref lad_ref plate plate_ref vdda vss tgate
Xhigh lad_high plate plate_high vdda vss tgate
.ends plate_driver

.subckt tswitch a b ctl hold vdda vss
* two tgates in series, the middle held at hold while open
* Open, the inner pair keeps b against hold rather than against a railed a,
* with its nfet's source well above vss, so b hardly leaks. The hold pfet
* turns on only a threshold below hold, after the series nfets are off.
XMinvn ctl_n ctl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp ctl_n ctl vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoutn a ctl mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoutp a ctl_n mid vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinn mid ctl b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinp mid ctl_n b vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold mid ctl hold vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tswitch
