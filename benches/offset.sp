offset: transconductor and comparator residual after the power-up auto-zero, from power-down
.include ../build/kit_cells.spice
.param vdd=1.8 vddd=1.8

* power-up as the sequencer runs it, in clocks after the wake
.param clock=6.25u wake=20u
.param t_pre={wake+64*clock} t_boost={wake+128*clock}
.param t_az={wake+510*clock} t_azc={wake+512*clock}

* measurement windows
.param t_gm={wake+556*clock} t_gm_end={wake+568*clock} t_fall={wake+604*clock}
.param t_back={wake+860*clock} t_low={wake+880*clock} t_high={wake+944*clock} t_hold={wake+1008*clock}
.param t_deint={wake+1213*clock} t_stop={wake+1253*clock}
.csparam clock={clock} wake={wake} half={vddd/2}
.csparam t_azc={t_azc} t_gm={t_gm} t_gm_end={t_gm_end} t_fall={t_fall} t_back={t_back} t_hold={t_hold}
.csparam t_low={t_low} t_deint={t_deint} t_stop={t_stop}

* the default tolerances move the comparator part by about 0.01 mV
* gmin comes from the configuration's [spice] options, 1e-15 for every bench
* The power-down operating point takes Newton more than the default 100
* steps, short of which ngspice fell back on a transient op.
.options reltol=1e-5 abstol=1e-15 itl1=2000

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* switch controls, through the kit buffers that drive them in the converter
* After the power-up auto-zero the plate goes to lad_low for the G_m window,
* and a full-scale frame (350 nA, lad_low then lad_high with vp on the input)
* swings vo1 across the open az switch before the plate returns to zero.
Vpd pd_n_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd})
Vboost boost_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd} {t_boost} {vddd} {t_boost+5n} 0)
Vpre pre_src 0 pwl(0 0 {wake} 0 {wake+5n} {vddd} {t_pre} {vddd} {t_pre+5n} 0)
Vaz az_src 0 pwl(0 {vddd} {t_az} {vddd} {t_az+5n} 0)
Vazc azc_src 0 pwl(0 {vddd} {t_azc} {vddd} {t_azc+5n} 0)
Vsel sel_src 0 pwl(0 0 {t_high} 0 {t_high+5n} {vddd} {t_hold} {vddd} {t_hold+5n} 0)
Vzero zero_src 0 pwl(0 {vddd} {t_gm} {vddd} {t_gm+5n} 0 {t_gm_end} 0 {t_gm_end+5n} {vddd}
+ {t_low} {vddd} {t_low+5n} 0 {t_deint} 0 {t_deint+5n} {vddd})
Vlow low_src 0 pwl(0 0 {t_gm} 0 {t_gm+5n} {vddd} {t_gm_end} {vddd} {t_gm_end+5n} 0
+ {t_low} 0 {t_low+5n} {vddd} {t_high} {vddd} {t_high+5n} 0)
Vhigh high_src 0 pwl(0 0 {t_high} 0 {t_high+5n} {vddd} {t_hold} {vddd} {t_hold+5n} 0)
Vref ref_src 0 pwl(0 0 {t_hold} 0 {t_hold+5n} {vddd} {t_deint} {vddd} {t_deint+5n} 0)
Vclamp clamp_src 0 0
Rpd pd_n_src pd_n_in 1k
Rboost boost_src boost_in 1k
Rpre pre_src pre_in 1k
Raz az_src az_in 1k
Razc azc_src azc_in 1k
Rsel sel_src sel_in 1k
Rzero zero_src zero_in 1k
Rlow low_src low_in 1k
Rhigh high_src high_in 1k
Rref ref_src ref_in 1k
Rclamp clamp_src clamp_in 1k
Xdpd pd_n_in 0 0 vddd vddd pd_n sky130_fd_sc_hd__buf_1
Xdboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_1
Xdpre pre_in 0 0 vddd vddd pre sky130_fd_sc_hd__buf_1
Xdaz az_in 0 0 vddd vddd az sky130_fd_sc_hd__buf_1
Xdazc azc_in 0 0 vddd vddd az_cmp sky130_fd_sc_hd__buf_1
Xdsel sel_in 0 0 vddd vddd sel sky130_fd_sc_hd__buf_1
Xdzero zero_in 0 0 vddd vddd plate_zero sky130_fd_sc_hd__buf_1
Xdlow low_in 0 0 vddd vddd plate_low sky130_fd_sc_hd__buf_1
Xdhigh high_in 0 0 vddd vddd plate_high sky130_fd_sc_hd__buf_1
Xdref ref_in 0 0 vddd vddd plate_ref sky130_fd_sc_hd__buf_1
Xdclamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_1

* bench currents
* Iref drops to 0.8 of its value for the slow fall through the comparator's
* level. Q_ref alone carries it, so the diode pair's mismatch cannot stall it.
Iin 0 iin pwl(0 0 {wake} 0 {wake+5n} 250p {t_back} 250p {t_back+5n} 350n)
Iref 0 iref pwl(0 0 {wake} 0 {wake+5n} 250p {t_fall} 250p {t_fall+5n} 200p {t_back} 200p {t_back+5n} 250p)
Ibias 0 ibias pwl(0 0 {wake} 0 {wake+5n} 10n)
Rin_shunt iin 0 1T
Cin_shunt iin 0 1p
Rref_shunt iref 0 1T
Cref_shunt iref 0 1p
Rbias_shunt ibias 0 1T
Cbias_shunt ibias 0 1p

Xcore iin iref ibias pbias ipre lad_low lad_zero lad_ref lad_high plate vo1 vm cin ota cmp_n
+ az az_cmp sel pre plate_low plate_zero plate_ref plate_high clamp pd_n vdda 0 logmap_core
Xbias ibias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda 0 bias
Xcaps vo1 vm cin plate lad_low lad_zero lad_ref lad_high 0 integrator
Xreceiver cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

.control
save v(vo1) v(vm) v(plate) v(xcore.vp) v(iin) v(iref) v(cmp)
tran 1u $&t_stop
let diode = v(iin) - v(iref)
let held = v(vm) - v(plate)
let input = v(xcore.vp) - v(vm)

* diode pair at equal currents, and the follower's raw offset, settled
let from_az = wake + 448 * clock
let to_az = wake + 508 * clock
meas tran diode_v avg diode from=$&from_az to=$&to_az
meas tran raw_v avg input from=$&from_az to=$&to_az

* settling of the held voltage over the last 128 clocks of auto-zero
let settle_from = wake + 382 * clock
let settle_to = wake + 508 * clock
meas tran held_early find held at=$&settle_from
meas tran held_late find held at=$&settle_to

* drift in HOLD
let a_from = wake + 516 * clock
let a_to = wake + 556 * clock
meas tran a_start find v(vo1) at=$&a_from
meas tran a_end find v(vo1) at=$&a_to
meas tran input_a avg input from=$&a_from to=$&a_to
meas tran held_a avg held from=$&a_from to=$&a_to

* integration of the lad_low step
* The window opens a clock after the step, once the follower has settled.
let b_from = wake + 560 * clock
let b_to = t_gm_end
meas tran b_start find v(vo1) at=$&b_from
meas tran b_end find v(vo1) at=$&b_to
meas tran input_b avg input from=$&b_from to=$&b_to

* comparator trip on the slow fall
* The fall crosses the comparator's level about 200 clocks after it starts,
* within the de-integration window of a first conversion, so the trip
* includes the drift of cin since auto-zero.
meas tran vo1_az find v(vo1) at=$&t_azc
meas tran t_trip when v(cmp)=$&half rise=1 from=$&t_fall to=$&t_back
meas tran vo1_trip find v(vo1) at=$&t_trip

* held voltage over a full-scale frame
* The frame de-integrates for 205 clocks, a little less than the 350 nA code, so vo1 ends
* near its auto-zero level and the coupling of its swing into vm cancels.
let b2_from = t_low - 16 * clock
meas tran held_b avg held from=$&b2_from to=$&t_low
let c_from = t_deint + 8 * clock
let c_to = t_stop
meas tran held_c avg held from=$&c_from to=$&c_to
meas tran vo1_swing max v(vo1) from=$&t_back to=$&t_stop
meas tran vo1_end avg v(vo1) from=$&c_from to=$&c_to

* input referral
let slope_a = (a_end - a_start) / (a_to - a_from)
let slope_b = (b_end - b_start) / (b_to - b_from)
let gm_over_c = (slope_b - slope_a) / (input_b - input_a)
let a_int = gm_over_c * 128 * clock
let wlr_mv = 1e3 * slope_a / gm_over_c
let comparator_mv = 1e3 * (vo1_trip - vo1_az) / a_int
let frame_mv = 1e3 * (held_c - held_b)
let swing_v = vo1_swing - vo1_az
let vo1_return_mv = 1e3 * (vo1_end - vo1_az)

* magnitudes add, which bounds either sign
let residual_mv = abs(wlr_mv) + abs(comparator_mv) + abs(frame_mv)
let settle_uv = 1e6 * abs(held_late - held_early)
let diode_mv = 1e3 * diode_v
let raw_mv = 1e3 * abs(raw_v)
print wlr_mv comparator_mv frame_mv swing_v vo1_return_mv a_int settle_uv residual_mv raw_mv diode_mv
.endc
.end
