noise: input-referred noise sampled on C_az and C_couple at the end of auto-zero
.include ../build/kit_cells.spice

* KLU breaks .noise in this ngspice build
.options sparse
* start with gmin stepping, as the loops bench does
.option noopiter

.param clock=6.25u
.csparam clock={clock}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* auto-zero state, the core's own switches closed, plate on lad_zero
Vpd pd_n_src 0 {vddd}
Vboost boost_src 0 0
Vpre pre_src 0 0
Vaz az_src 0 {vddd}
Vazc azc_src 0 {vddd}
Vsel sel_src 0 0
Vzero zero_src 0 {vddd}
Vlow low_src 0 0
Vhigh high_src 0 0
Vref ref_src 0 0
Vclamp clamp_src 0 0
Rpd pd_n_src pd_n_in 1k
Rboost boost_src boost_in 1k
Rpre pre_src pre_in 1k
Raz az_src az_in 1k
Razc azc_src azc_in 1k
Rsel sel_src sel_in_in 1k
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
Xdsel sel_in_in 0 0 vddd vddd sel_in sky130_fd_sc_hd__buf_1
Xdzero zero_in 0 0 vddd vddd plate_zero sky130_fd_sc_hd__buf_1
Xdlow low_in 0 0 vddd vddd plate_low sky130_fd_sc_hd__buf_1
Xdhigh high_in 0 0 vddd vddd plate_high sky130_fd_sc_hd__buf_1
Xdref ref_in 0 0 vddd vddd plate_ref sky130_fd_sc_hd__buf_1
Xdclamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_1

* bench currents, iref is the noise input
Iin 0 iin 250p
Iref 0 iref dc 250p ac 1
Ibias 0 ibias 10n
Rin_shunt iin 0 1T
Cin_shunt iin 0 1p
Rref_shunt iref 0 1T
Cref_shunt iref 0 1p
Rbias_shunt ibias 0 1T
Cbias_shunt ibias 0 1p

Xcore iin iref ibias pbias ipre lad_low lad_zero lad_ref lad_high plate vo1 vm cin ota cmp_n
+ az az_cmp sel_in pre plate_low plate_zero plate_ref plate_high clamp pd_n vdda 0 logmap_core
Xbias ibias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda 0 bias
Xcaps vo1 vm cin plate lad_low lad_zero lad_ref lad_high 0 integrator
Xreceiver cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

* integrator gain, for referring the comparator's sample to the input
* A second core on a bias and capacitors of its own, sharing no node with the
* first, auto-zeros as a follower on its input diode. Its plate switches stay
* open and the plate is driven from outside: it falls 1 mV, and vo1 integrates
* for the 128 clocks of integration. az_cmp follows az, so cin floats on
* C_couple while vo1 integrates, as in a conversion.
Ibias_gain 0 ibias_gain 10n
Rbias_gain ibias_gain 0 1T
Igain_in 0 gain_iin 250p
Igain_ref 0 gain_iref 250p
Xbias_gain ibias_gain pbias_gain ipre_gain 0 vdda 0 gain_low gain_zero gain_ref gain_high vdda 0 bias
Xcore_gain gain_iin gain_iref ibias_gain pbias_gain ipre_gain gain_low gain_zero gain_ref gain_high
+ gain_plate gain_vo1 gain_vm gain_cin gain_ota gain_cmp_n gain_az gain_az vdda 0 0 0 0 0 0 vdda vdda 0
+ logmap_core
Xcaps_gain gain_vo1 gain_vm gain_cin gain_plate gain_low gain_zero gain_ref gain_high 0 integrator
Vgain_az gain_az_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rgain_az gain_az_src gain_az 1k
Vgain_plate gain_plate_src 0 pwl(0 1 2u 1 2.005u 0.999)
Rgain_plate gain_plate_src gain_plate 1k

* Output noise of what each capacitor holds when its switch opens, integrated
* from 1 Hz to 10 MHz: vm less the plate on C_az, and cin less vo1 on C_couple.
* The second is divided by the integrator gain. Both are estimates, because
* ngspice has no periodic noise analysis and cannot sample a switch opening.
.control
* 20 points a decade: 10 read 9% high, 50 agrees within 0.1%
* The trailing 1 keeps each device's contribution in the noise2 plot.
noise v(vm, plate) iref dec 20 1 10meg 1
setplot noise2
let transconductor_uvrms = 1e6 * onoise_total
print all > contributions.txt

noise v(cin, vo1) iref dec 20 1 10meg 1
setplot noise4
let comparator_uvrms = 1e6 * onoise_total

tran 1u 806u
let gain_from = 3u
let gain_to = 3u + 128 * clock
meas tran vo1_from find v(gain_vo1) at=$&gain_from
meas tran vo1_to find v(gain_vo1) at=$&gain_to
let integrator_gain = abs(vo1_to - vo1_from) / 1m
let comparator_input_uvrms = noise4.comparator_uvrms / integrator_gain
let input_uvrms = sqrt(noise2.transconductor_uvrms^2 + comparator_input_uvrms^2)
print noise2.transconductor_uvrms noise4.comparator_uvrms integrator_gain comparator_input_uvrms input_uvrms

* largest contributors, device totals and their generators
echo "largest contributors to v(vm, plate), V rms from 1 Hz to 10 MHz:"
shell grep "^onoise_total[._]" contributions.txt | sort -g -r -k3 | head -24 | tr "=" ":"
.endc
.end
