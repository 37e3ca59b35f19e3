* bias master, boosted mirrors, ladder currents and power-down

.subckt bias nbias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda vss
* local inverters at vdda
XMpdn pd pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdp pd pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbstn boost_n boost vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbstp boost_n boost vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpren pre_n pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprep pre_n pre vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, four fixed nfet units share ibias, which enters at nbias (2.5 nA each)
XMm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet reference, six units (15 nA), four more while boost is high
* Six units put the auto-zero loop's time constant near 22 clocks at slow,
* 0 C, so the auto-zero after an over-range frame settles to 0.12 mV; four
* units left 0.49 mV and read 4 LSB low after 1 uA (Auto-zero after an
* over-range frame). The boost is used at wake only. Eight units bent the
* earlier transconductor's curve (11.1 nA code 6 LSB from 0 to 70 C at ss).
* Only pbias is boosted. The ladder hangs on nbias, because a boosted ladder
* would step the plate by U_T ln 2 as the boost ends.
XMn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn9 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn10 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn5 b5 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn6 b6 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn7 b7 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn8 b8 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5 pbias boost b5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs6 pbias boost b6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs7 pbias boost b7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs8 pbias boost b8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ladder reference, four units, never boosted
* L=10 and twice the unit current of the other mirrors, so the ladder gates
* settle within the power-up; at L=20 from two units they took over 4 ms.
* Every ratio is of whole W=4 devices, because the kit's narrow pfets carry
* more current per width (W=2 against W=32 gave 8:5.7 in place of 8:8).
XMl1 pladder nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 pladder nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 pladder nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 pladder nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlr1 pladder pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlr2 pladder pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up pull on the ladder gates, eight more units while pre is high
XMlu1 lu1 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu2 lu2 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu3 lu3 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu4 lu4 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu5 lu5 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu6 lu6 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu7 lu7 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlu8 lu8 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlus1 pladder pre lu1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus2 pladder pre lu2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus3 pladder pre lu3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus4 pladder pre lu4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus5 pladder pre lu5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus6 pladder pre lu6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus7 pladder pre lu7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlus8 pladder pre lu8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ladder currents, I0 = 5 nA with ratios 1/14, 1, 7 and 14
* lad_ref sets the de-integration step, so its ratio to lad_zero is the gain
XMlz lad_zero pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref1 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref2 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref3 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref4 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref5 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref6 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlref7 lad_ref pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi1 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi2 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi3 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi4 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi5 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi6 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi7 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi8 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi9 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi10 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi11 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi12 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi13 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlhi14 lad_high pladder vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lad_low divides one nfet unit by seven pfet units, so I0 / I_low is 14 in
* equal devices; a stack of seven long pfets gave 6.3
XMld pdivide nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv1 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv2 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv3 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv4 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv5 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv6 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdv7 pdivide pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow lad_low pdivide vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the ladder nodes are joined while pre is high, so that lad_low, at 0.36 nA,
* starts from the charge of the whole ladder rather than from ground
XMjoinn1 lad_low pre lad_zero vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjoinp1 lad_low pre_n lad_zero vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjoinn2 lad_zero pre lad_ref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjoinp2 lad_zero pre_n lad_ref vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjoinn3 lad_ref pre lad_high vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjoinp3 lad_ref pre_n lad_high vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down pulls every mirror rail off; the nbias clamp also sinks ibias
XMoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffp pbias pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffl pladder pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffd pdivide pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge current, gated by pre
XMpr1 prs pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr2 prs pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMprs ipre pre_n prs vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
