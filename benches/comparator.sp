comparator: trip level, trip delay and the hold clamp
.include ../build/kit_cells.spice
.include ../spice/switches.spice
.include ../spice/comparator.spice

* sequence
.param vaz={vdd/2} rise=0.6 slope={2.3m/6.25u} park=10u
.param t_azend=200u t_int={t_azend+5u} t_de={t_int+0.8m}
.param t_cross={t_de+rise/slope} t_park={t_cross+park} vaz2={vaz-park*slope}
* t_clamp is set from the control section; its default keeps the clamp out of
* the first pass.
.param t_az2={t_cross+200u} t_clamp={t_az2}
.param t_az2end={t_az2+300u} step=4m slow={slope/16} t_slow={t_az2end+25u}
.param t_end={t_slow+2*step/slow}
.csparam supply={vdd} half={vdd/2} t_azend={t_azend} t_de={t_de} t_cross={t_cross}
.csparam t_az2={t_az2} t_az2end={t_az2end} t_slow={t_slow} t_end={t_end}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vmeas vdda vdda_cmp 0

* bias, the bias block's 7.5 nA into one pfet unit
Ipb pbias 0 7.5n
Rpb pbias 0 1T
Cpb pbias 0 1p
XMpb pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Inb vdda nbias 2.5n
Rnb vdda nbias 1T
Cnb vdda nbias 1p
XMnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls at vdda
Vpd pd_source 0 {vdd}
Rpd pd_source pd_n 1k
Vaz az_source 0 pwl(0 {vdd} {t_azend} {vdd} {t_azend+5n} 0 {t_az2} 0 {t_az2+5n} {vdd} {t_az2end} {vdd} {t_az2end+5n} 0)
Raz az_source az_cmp 1k
Vclamp clamp_source 0 pwl(0 0 {t_clamp} 0 {t_clamp+5n} {vdd} {t_az2+1u} {vdd} {t_az2+1u+5n} 0)
Rclamp clamp_source clamp 1k

* vo1 ramp through 1 MOhm
Vvo1 vo1_source 0 pwl(0 {vaz} {t_int} {vaz} {t_de} {vaz+rise} {t_park} {vaz2} {t_az2end+5u} {vaz2} {t_slow} {vaz2+step} {t_end} {vaz2-step})
Rvo1 vo1_source vo1 1meg

* C_couple 4 pF, bottom plate on vo1
XCcouple1 cin vo1 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45
XCcouple2 cin vo1 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45

* comparator, auto-zero switch and receiver
Xcmp cin ota cmp_n vdda_cmp 0 nbias pbias pd_n az_cmp clamp comparator
Xaz ota cin az_cmp pbias vdda 0 tswitch
Xreceiver cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

* wire loads as in the core
Cwcin cin 0 5f
Cwota ota 0 3f

.control
save v(vo1) v(cin) v(cmp_n) v(clamp) i(vmeas)
let t_az_probe = t_azend - 1u
let t_az_from = t_azend - 100u
let t_hold_from = t_cross + 100u
let t_hold_to = t_az2 - 1u
let t_az2_probe = t_az2end - 1u

* first pass without the clamp, for the trip time and the hold current
tran 100n $&t_az2
meas tran cin_az find v(cin) at=$&t_az_probe
meas tran t_cin when v(cin)=$&cin_az fall=1 from=$&t_de
meas tran t_trip when v(cmp_n)=$&half fall=1 from=$&t_de
meas tran idd_az avg i(vmeas) from=$&t_az_from to=$&t_azend
meas tran idd_hold avg i(vmeas) from=$&t_hold_from to=$&t_hold_to
let delay_us = (t_trip - t_cin)*1e6
let idd_az_na = idd_az*1e9
let idd_hold_na = idd_hold*1e9
print delay_us idd_az_na idd_hold_na

* second pass, clamp raised 1 us after the trip
let t_clamp_new = t_trip + 1u
alterparam t_clamp = $&t_clamp_new
reset
tran 100n $&t_end
meas tran t_clamp_on when v(clamp)=$&half rise=1
let t_clamp_probe = t_clamp_on + 1u
meas tran cmp_clamped find v(cmp_n) at=$&t_clamp_probe
meas tran idd_clamped avg i(vmeas) from=$&t_hold_from to=$&t_hold_to
meas tran vo1_az2 find v(vo1) at=$&t_az2_probe
meas tran t_trip2 when v(cmp_n)=$&half fall=1 from=$&t_slow
meas tran vo1_trip2 find v(vo1) at=$&t_trip2
let cmp_drop_mv = (supply - cmp_clamped)*1e3
let idd_clamped_na = idd_clamped*1e9
let trip_level_mv = (vo1_trip2 - vo1_az2)*1e3
print cmp_drop_mv idd_clamped_na trip_level_mv
.endc

.end
