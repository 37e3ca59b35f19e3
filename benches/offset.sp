offset: residual after the power-up auto-zero, from power-down
.include ../build/kit_cells.spice
.param vdd=1.8 vddd=1.8
.param clock=6.25u wake=20u

* power-down until wake, then the sequencer's power-up: precharge 16 clocks,
* boost 128, az 510, az_cmp 512
* afterwards: HOLD (window A), integration of a small input (window B),
* then a slow fall of vo1 through its auto-zero level with vp on a smaller input
.param t_az_end={wake+510*clock} t_azc_end={wake+512*clock}
.param t_b={wake+576*clock} t_c={wake+640*clock} t_stop={wake+900*clock}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd_n_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd})
Vboost boost_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd} {wake+128*clock} {vddd} {wake+128*clock+5n} 0)
Vpre pre_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd} {wake+16*clock} {vddd} {wake+16*clock+5n} 0)
Vaz az_src 0 pwl(0 {vddd} {t_az_end} {vddd} {t_az_end+5n} 0)
Vazc azc_src 0 pwl(0 {vddd} {t_azc_end} {vddd} {t_azc_end+5n} 0)
Vsel sel_src 0 pwl(0 0 {t_b} 0 {t_b+5n} {vddd})
Vios ios_src 0 {vddd}
Rpd pd_n_src pd_n_in 1k
Rboost boost_src boost_in 1k
Rpre pre_src pre_in 1k
Raz az_src az_in 1k
Razc azc_src azc_in 1k
Rsel sel_src sel_in 1k
Rios ios_src ios_in 1k
Xdpd pd_n_in 0 0 vddd vddd pd_n sky130_fd_sc_hd__buf_1
Xdboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_1
Xdpre pre_in 0 0 vddd vddd pre sky130_fd_sc_hd__buf_1
Xdaz az_in 0 0 vddd vddd az sky130_fd_sc_hd__buf_1
Xdazc azc_in 0 0 vddd vddd az_cmp sky130_fd_sc_hd__buf_1
Xdsel sel_in 0 0 vddd vddd sel sky130_fd_sc_hd__buf_1
Xdios ios_in 0 0 vddd vddd ios_out sky130_fd_sc_hd__buf_1

* bench currents: 1 TOhm and 1 pF, on at wake; iin equals iref through
* the power-up, then 2 x iref for window B and iref / 2 for the slow fall
Iin 0 iin pwl(0 0 {wake} 0 {wake+5n} 250p {wake+512*clock} 250p {wake+512*clock+5n} 500p {t_c} 500p {t_c+5n} 125p)
Iref 0 iref pwl(0 0 {wake} 0 {wake+5n} 250p)
Ibias 0 ibias pwl(0 0 {wake} 0 {wake+5n} 10n)
Rin_shunt iin 0 1T
Cin_shunt iin 0 1p
Rref_shunt iref 0 1T
Cref_shunt iref 0 1p
Rbias_shunt ibias 0 1T
Cbias_shunt ibias 0 1p

Xcore iin iref ibias vo1 vm cin ota cmp_n az az_cmp sel ios_out pd_n boost pre vdda 0 logmap_core
Xcaps vo1 vm cin 0 integrator
Xreceiver cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

* stand-alone transconductor without auto-zero, for the raw offset
Ipbias_raw pbias_raw 0 2.5n
Rpbias_raw pbias_raw 0 1T
XMpbias_raw pbias_raw pbias_raw vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Inbias_raw 0 nbias_raw 2.5n
Rnbias_raw nbias_raw 0 1T
XMnbias_raw nbias_raw nbias_raw 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vp_raw vp_raw 0 0.55
Xraw vp_raw vm_raw vm_raw vdda 0 nbias_raw pbias_raw transconductor
Cload_raw vm_raw 0 24p

* measured differences
Bdiode diode 0 v=v(iin)-v(iref)
Braw raw 0 v=v(vm_raw)-v(vp_raw)

.tran 1u {t_stop}

* diode pair at equal currents, settled
.meas tran diode_v avg v(diode) from={wake+448*clock} to={wake+508*clock}
.meas tran raw_v find v(raw) at={wake+508*clock}

* window A: HOLD drift, window B: small input
.meas tran vo1_az find v(vo1) at={t_azc_end}
.meas tran a_start find v(vo1) at={wake+520*clock}
.meas tran a_end find v(vo1) at={wake+572*clock}
.meas tran b_start find v(vo1) at={wake+580*clock}
.meas tran b_end find v(vo1) at={wake+636*clock}
.meas tran vd_b avg v(diode) from={wake+580*clock} to={wake+636*clock}

* slow fall through the auto-zero level
.meas tran vo1_trip find v(vo1) when v(cmp)={vddd/2} rise=1 from={t_c}

.control
save v(vo1) v(vm) v(iin) v(iref) v(cmp) v(diode) v(raw)
run
let slope_a = (a_end - a_start) / (52 * 6.25e-6)
let slope_b = (b_end - b_start) / (56 * 6.25e-6)
let gm_over_c = (slope_b - slope_a) / vd_b
let a_int = gm_over_c * 128 * 6.25e-6
let wlr_mv = 1e3 * slope_a / gm_over_c
let comparator_mv = 1e3 * (vo1_trip - vo1_az) / a_int
let residual_mv = abs(wlr_mv) + abs(comparator_mv)
let diode_mv = 1e3 * diode_v
let raw_mv = 1e3 * abs(raw_v)
print wlr_mv comparator_mv a_int residual_mv diode_mv raw_mv
.endc
.end
