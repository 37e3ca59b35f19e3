* auto-zeroed comparator: five-transistor ota and replica-biased gain stage

.subckt comparator cin ota cmp_n vdda vss nbias pbias pd_n az_cmp clamp

* gain stage enable, en = pd_n and not az_cmp and not clamp
XMpdn pd pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdp pd pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor1 en pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor2 en az_cmp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor3 en clamp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor4 nor_mid1 pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor5 nor_mid2 az_cmp nor_mid1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor6 en clamp nor_mid2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ota tail, four pfet units of 7.5 nA (30 nA)
* A pfet pair keeps the tail in saturation with cin near 0.4 V, the level
* that leaves room for vo1 to swing 0.6 V either way at 1.62 V.
XMtail1 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail2 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail3 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail4 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, rep on the diode side
XMinp mirror rep tail vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinn ota cin tail vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, twice the replica's W/L at twice its current, so the mirror
* node sits at the gain stage's threshold
* Its flicker noise is stored on C_couple at every auto-zero, so it gets area
* up to where the mirror pole nears the loop's crossover.
XMld1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=2.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMld2 ota mirror vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=2.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* replica of the gain stage, one pfet unit into an nfet diode
* rep lands at the gain stage's threshold, so the auto-zeroed ota does too.
XMrs rep pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The replica diode is the gain stage's nfet scaled five times in W and L.
* rep is a quiet bias node, and the small device's flicker noise led the
* comparator's sampled noise.
XMrn rep rep vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* gain stage, nfet against one pfet unit
* The narrow gate keeps the ota node near 8 fF, which sets the trip delay on a
* de-integration ramp.
XMgs cmp_n pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgn cmp_n ota gain_sw vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgsw gain_sw en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp to the untripped rail while en is low
XMclamp cmp_n en vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
