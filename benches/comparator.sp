comparator block bench: delay, residual, supply current, follower loop margin

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/switches.spice
.include spice/comparator.spice

.param vdd=1.8
.temp 27

* sequence
.param vaz=0.9 rise=0.6 slope={2.3m/6.25u}
.param t_en=20u t_azend={t_en+2.5m} t_int={t_azend+5u} t_de={t_int+0.8m}
.param t_cross={t_de+rise/slope} t_az2={t_cross+60u} vaz2={vaz-60u*slope}
.param t_az2end={t_az2+200u} step=4m slow={slope/16} t_slow={t_az2end+25u}
.param t_end={t_slow+2*step/slow}
.csparam half={vdd/2} t_azend={t_azend} t_int={t_int} t_de={t_de} t_end={t_end}
.csparam t_en={t_en} t_az2end={t_az2end} t_slow={t_slow} vaz={vaz} vaz2={vaz2}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vmeas vdda vdda_cmp 0

* bias, forced off in power-down
Inb vdda nbias dc 2.5n pwl(0 0 {t_en} 0 {t_en+5n} 2.5n)
Rnb vdda nbias 1T
Cnb vdda nbias 1p
XMnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb pbias 0 dc 2.5n pwl(0 0 {t_en} 0 {t_en+5n} 2.5n)
Rpb pbias 0 1T
Cpb pbias 0 1p
XMpb pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Snb nbias 0 0 pd_src sw_pd
Spb vdda pbias 0 pd_src sw_pd
.model sw_pd sw vt={-vdd/2} vh=0.05 ron=1k roff=1e16

* control inputs
Vpd pd_src 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
Rpd pd_src pd_n 1k
Vaz az_src 0 dc {vdd} pwl(0 {vdd} {t_azend} {vdd} {t_azend+5n} 0 {t_az2} 0 {t_az2+5n} {vdd} {t_az2end} {vdd} {t_az2end+5n} 0)
Raz az_src az_cmp 1k

* vo1: integrate, de-integrate through the auto-zero level, then a slow second crossing
Vvo1 vo1 0 dc {vaz} pwl(0 {vaz} {t_int} {vaz} {t_de} {vaz+rise} {t_az2} {vaz2} {t_az2end+5u} {vaz2} {t_slow} {vaz2+step} {t_end} {vaz2-step})
Ccouple vo1 cin 2p

* comparator, auto-zero switch and digital load
Xcmp cin ota cmp_n vdda_cmp 0 nbias pbias pd_n az_cmp comparator
Xaz ota cin az_cmp vdda 0 tgate
Xload cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

* follower loop broken at the switch output, for .ac only
Xcmp_ac cin_ac ota_ac cmp_n_ac vdda 0 nbias pbias vdda vdda comparator
Xaz_ac ota_ac loop_ac vdda vdda 0 tgate
Vvo1_ac vo1_ac 0 {vaz}
Ccouple_ac vo1_ac loop_ac 2p
Lbreak loop_ac cin_ac 1T
Cbreak cin_ac inject 1T
Vinject inject 0 dc 0 ac 1

.control
ac dec 20 1 100meg
let loop = -v(loop_ac)/v(cin_ac)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_deg at=f_unity
let pm_deg = 180 + phase_unity
print pm_deg

tran 100n $&t_end
let t_azm = t_azend - 1u
meas tran cin_az find v(cin) at=$&t_azm
meas tran t_cin when v(cin)=$&cin_az fall=1 from=$&t_de
meas tran t_trip when v(cmp_n)=$&half fall=1 from=$&t_de
meas tran vo1_trip find v(vo1) at=$&t_trip
meas tran t_trip2 when v(cmp_n)=$&half fall=1 from=$&t_slow
meas tran vo1_trip2 find v(vo1) at=$&t_trip2
let t_pd = t_en - 2u
let t_az_from = t_azend - 200u
let t_conv_from = t_int + 100u
let t_conv_to = t_de - 1u
meas tran idd_pd avg i(vmeas) from=2u to=$&t_pd
meas tran idd_az avg i(vmeas) from=$&t_az_from to=$&t_azend
meas tran idd_conv avg i(vmeas) from=$&t_conv_from to=$&t_conv_to

let delay_us = (t_trip - t_cin)*1e6
let trip_offset_mv = (vo1_trip2 - vaz2)*1e3
let trip_offset_ramp_mv = (vo1_trip - vaz)*1e3
let idd_az_na = idd_az*1e9
let idd_conv_na = idd_conv*1e9
let idd_pd_na = idd_pd*1e9
print delay_us trip_offset_mv trip_offset_ramp_mv idd_az_na idd_conv_na idd_pd_na
.endc

.end
