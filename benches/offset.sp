offset: transconductor and comparator residual after the power-up auto-zero, from power-down
.include ../build/kit_cells.spice
.param vdd=1.8 vddd=1.8

* power-up as the sequencer runs it, in clocks after the wake
.param clock=6.25u wake=20u
.param t_pre={wake+16*clock} t_boost={wake+128*clock}
.param t_az={wake+510*clock} t_azc={wake+512*clock}

* measurement windows
.param t_gm={wake+556*clock} t_settled={wake+580*clock} t_fall={wake+604*clock}
.param t_raw={wake+864*clock} t_raw_boost={wake+928*clock} t_stop={wake+1120*clock}
.csparam clock={clock} wake={wake} half={vddd/2}
.csparam t_azc={t_azc} t_settled={t_settled} t_fall={t_fall} t_raw={t_raw} t_stop={t_stop}

* the default tolerances move the comparator part by about 0.01 mV
.options reltol=1e-5 abstol=1e-15

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* switch controls, through the kit buffers that drive them in the converter
Vpd pd_n_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd})
Vboost boost_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd} {t_boost} {vddd} {t_boost+5n} 0
+ {t_raw} 0 {t_raw+5n} {vddd} {t_raw_boost} {vddd} {t_raw_boost+5n} 0)
Vpre pre_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd} {t_pre} {vddd} {t_pre+5n} 0)
Vaz az_src 0 pwl(0 {vddd} {t_az} {vddd} {t_az+5n} 0 {t_raw} 0 {t_raw+5n} {vddd})
Vazc azc_src 0 pwl(0 {vddd} {t_azc} {vddd} {t_azc+5n} 0)
Vsel sel_src 0 0
Vios ios_src 0 pwl(0 {vddd} {t_raw} {vddd} {t_raw+5n} 0)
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

* bench currents
* Iref is doubled for the G_m window, then dropped to 0.8 of its value for the
* slow fall through the comparator's level. Q_ref alone carries both, so the
* diode pair's own mismatch cannot stall the fall.
Iin 0 iin pwl(0 0 {wake} 0 {wake+5n} 250p)
Iref 0 iref pwl(0 0 {wake} 0 {wake+5n} 250p {t_gm} 250p {t_gm+5n} 500p {t_fall} 500p {t_fall+5n} 200p
+ {t_raw} 200p {t_raw+5n} 250p)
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

.control
save v(vo1) v(vm) v(xcore.vp) v(iin) v(iref) v(cmp)
tran 1u $&t_stop
let diode = v(iin) - v(iref)
let raw = v(vm) - v(xcore.vp)

* diode pair at equal currents, settled
let from_diode = wake + 448 * clock
let to_diode = wake + 508 * clock
meas tran diode_v avg diode from=$&from_diode to=$&to_diode

* drift in HOLD
let a_from = wake + 516 * clock
let a_to = wake + 556 * clock
meas tran a_start find v(vo1) at=$&a_from
meas tran a_end find v(vo1) at=$&a_to

* integration of a known step of vp
* The window opens once Q_ref has settled, because vo1 lags vp by about a
* clock and a window over the rising edge reads G_m low.
meas tran vref_az avg v(iref) from=$&from_diode to=$&to_diode
meas tran b_start find v(vo1) at=$&t_settled
meas tran b_end find v(vo1) at=$&t_fall
meas tran vref_b avg v(iref) from=$&t_settled to=$&t_fall

* comparator trip on the slow fall
* The fall crosses the comparator's level about 290 clocks after az_cmp opens,
* within the de-integration of a first conversion, so the trip includes the
* drift of cin since auto-zero.
meas tran vo1_az find v(vo1) at=$&t_azc
meas tran t_trip when v(cmp)=$&half rise=1 from=$&t_fall to=$&t_raw
meas tran vo1_trip find v(vo1) at=$&t_trip

* follower without I_os, for the offset that auto-zero removes
* This includes the systematic part at the follower's output level.
let raw_from = t_stop - 8 * clock
meas tran raw_v avg raw from=$&raw_from to=$&t_stop

* input referral
let slope_a = (a_end - a_start) / (a_to - a_from)
let slope_b = (b_end - b_start) / (t_fall - t_settled)
let gm_over_c = (slope_b - slope_a) / (vref_b - vref_az)
let a_int = gm_over_c * 128 * clock
let wlr_mv = 1e3 * slope_a / gm_over_c
let comparator_mv = 1e3 * (vo1_trip - vo1_az) / a_int

* magnitudes add, which bounds either sign
let residual_mv = abs(wlr_mv) + abs(comparator_mv)
let diode_mv = 1e3 * diode_v
let raw_mv = 1e3 * abs(raw_v)
print wlr_mv comparator_mv a_int residual_mv raw_mv diode_mv
.endc
.end
