noise: input-referred noise sampled on C_az at the end of auto-zero
.include ../build/kit_cells.spice

* KLU breaks .noise in this ngspice build
.options sparse
* start with gmin stepping, as the loops bench does
.option noopiter

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* auto-zero state, the core's own switches closed
Vpd pd_n_src 0 {vddd}
Vboost boost_src 0 0
Vpre pre_src 0 0
Vaz az_src 0 {vddd}
Vazc azc_src 0 {vddd}
Vsel sel_src 0 0
Vios ios_src 0 {vddd}
Rpd pd_n_src pd_n_in 1k
Rboost boost_src boost_in 1k
Rpre pre_src pre_in 1k
Raz az_src az_in 1k
Razc azc_src azc_in 1k
Rsel sel_src sel_in_in 1k
Rios ios_src ios_in 1k
Xdpd pd_n_in 0 0 vddd vddd pd_n sky130_fd_sc_hd__buf_1
Xdboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_1
Xdpre pre_in 0 0 vddd vddd pre sky130_fd_sc_hd__buf_1
Xdaz az_in 0 0 vddd vddd az sky130_fd_sc_hd__buf_1
Xdazc azc_in 0 0 vddd vddd az_cmp sky130_fd_sc_hd__buf_1
Xdsel sel_in_in 0 0 vddd vddd sel_in sky130_fd_sc_hd__buf_1
Xdios ios_in 0 0 vddd vddd ios_out sky130_fd_sc_hd__buf_1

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

Xcore iin iref ibias vo1 vm cin ota cmp_n az az_cmp sel_in ios_out pd_n boost pre vdda 0 logmap_core
Xcaps vo1 vm cin 0 integrator
Xreceiver cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

* Output noise on vm while az and az_cmp are closed, integrated from 1 Hz to
* 10 MHz. In the follower vm tracks vp, so this is the noise that C_az holds
* when az opens. It is an estimate, because ngspice has no periodic noise
* analysis and cannot sample the switch opening.
.control
* 20 points a decade: 10 read 9% high, 50 agrees within 0.1%
* The trailing 1 keeps each device's contribution in the noise2 plot.
noise v(vm) iref dec 20 1 10meg 1
setplot noise2
let input_uvrms = 1e6 * onoise_total
print input_uvrms

* largest contributors, device totals and their generators
print all > contributions.txt
echo "largest contributors to v(vm), V rms from 1 Hz to 10 MHz:"
shell grep "^onoise_total[._]" contributions.txt | sort -g -r -k3 | head -24 | tr "=" ":"
.endc
.end
