* bias master, mirrors, power-down and boost

.subckt bias nbias pbias ios ipre pre pd_n boost vdda vss
* local inverters at vdda
XMpdn pd pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdp pd pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbstn boost_n boost vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbstp boost_n boost vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpren pre_n pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprep pre_n pre vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, four nfet units share ibias, which enters at nbias (2.5 nA each)
XMm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm2 m2 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm3 m3 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm4 m4 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost opens three of the four master units, so every mirror runs at 4x
XMb2 m2 boost_n nbias vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3 m3 boost_n nbias vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb4 m4 boost_n nbias vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet reference, two units each side
XMn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down pulls both mirror rails off; the nbias clamp also sinks ibias
XMoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffp pbias pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* I_os, three units and a stack of two against the tail's eight units
* The stack trims the ratio in equal devices, since a narrow device does not
* scale in this kit. Seeded runs spread the 350 nA code by about 7% either
* way at fast, 70 C, so the nominal code there is held near 210.
XMos1 ios pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMos2 ios pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMos3 ios pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMos4a ios pbias os1 vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMos4b os1 pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge current, gated by pre
XMpr1 prs pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr2 prs pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMprs ipre pre_n prs vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
