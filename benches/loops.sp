loops: phase margin of the transconductor and comparator auto-zero loops
.include ../build/kit_cells.spice

* Start the operating point with gmin stepping. At slow_cold with boost on, a
* direct Newton start settles on a false point with the transconductor's
* cascode bias near 40 mV and vo1 at the rail, which a transient never reaches.
.option noopiter

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* auto-zero state, with the core's own az and az_cmp switches open
* Both loops are closed below by transmission gates of the core's switch
* devices, so that a probe can sit between the switch and the node it drives
* (the comparator's, between C_couple and the pair's gate). Holding az_cmp low also
* enables the comparator's gain stage, which adds its gate and Miller
* capacitance (some fF) to the ota node beside the 2 pF of C_couple.
Vpd pd_n_src 0 {vddd}
Vboost boost_src 0 0
Vpre pre_src 0 0
Vaz az_src 0 0
Vazc azc_src 0 0
Vsel sel_src 0 0
Vzero zero_src 0 {vddd}
Vlow low_src 0 0
Vhigh high_src 0 0
Vref ref_src 0 0
Vclamp clamp_src 0 0
Vclose close_src 0 {vddd}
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
Rclose close_src close_in 1k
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
Xdclose close_in 0 0 vddd vddd close sky130_fd_sc_hd__buf_1

* bench currents
Iin 0 iin 250p
Iref 0 iref 250p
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
Xcaps vo1 vm couple plate lad_low lad_zero lad_ref lad_high 0 integrator
Xreceiver cmp_n 0 0 vddd vddd cmp sky130_fd_sc_hd__inv_1

* transconductor loop, vo1 to vm
* Loop gain by double injection (R. D. Middlebrook, Measurement of loop gain
* in feedback systems, Int. J. Electronics, 1975): a series voltage and a shunt
* current at one point, each in a run of its own. Both probes are 0 at DC, so
* the operating point is the closed loop's.
XMclose_inv_n close_n close 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclose_inv_p close_n close vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclose_transconductor_n vo1 close transconductor_ret 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclose_transconductor_p vo1 close_n transconductor_ret vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vtransconductor_ret transconductor_ret transconductor_y 0
Vtransconductor_inj transconductor_x transconductor_y dc 0 ac 0
Itransconductor_inj 0 transconductor_x dc 0 ac 0
Vtransconductor_fwd transconductor_x vm 0

* comparator loop, ota to cin
* For the transconductor's runs Rtie closes the loop, as in auto-zero. For
* its own runs the loop is broken at the gate of the comparator's input pair,
* where the loading is nil: cin carries only that gate and the core's open
* switch, and C_couple hangs on the switch's side (couple). Vgate then holds
* cin at the loop's own equilibrium, the level where the ota output equals
* its input, which the control section finds by a sweep. A loop that feeds
* back positively has such an equilibrium too, between its two latched
* states, so its margin is measured where a closed-loop operating point
* would latch.
XMclose_comparator_n ota close couple 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclose_comparator_p ota close_n couple vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rtie couple cin 1m
Rgate gate cin 1e15
Vgate gate 0 dc 0.4 ac 0

.control
save v(vdda) v(vddd) v(xcore.xwlr.tail) v(vo1) v(vm) v(cin) v(ota)
save v(transconductor_x) v(transconductor_y) i(vtransconductor_ret) i(vtransconductor_fwd)
save v(couple)

op
set boost_level = $&v(vddd)
let sweep_top = v(vdda) - 0.5
set sweep_top = "$&sweep_top"

foreach boosted 0 1
  if $boosted > 0
    alter vboost dc = $boost_level
  end

  foreach part 0 1
    if $part < 1
      set block = transconductor
      alter rtie = 1m
      alter rgate = 1e15
      op
      if $boosted < 1
        let tail_vsd_mv = 1e3 * (v(vdda) - v(xcore.xwlr.tail))
        let vo1_az_v = v(vo1)
        print tail_vsd_mv vo1_az_v
      end
      alter vtransconductor_inj acmag = 1
      alter itransconductor_inj acmag = 0
      ac dec 40 1 100meg
      let tv = -v(transconductor_y) / v(transconductor_x)
      set voltage_plot = $curplot

      alter vtransconductor_inj acmag = 0
      alter itransconductor_inj acmag = 1
      ac dec 40 1 100meg
      let ti = -i(vtransconductor_ret) / i(vtransconductor_fwd)
      let tv = {$voltage_plot}.tv
      let loop = (tv * ti - 1) / (tv + ti + 2)
      alter itransconductor_inj acmag = 0
    else
      set block = comparator
      alter rtie = 1e15
      alter rgate = 1m
      * equilibrium: a coarse sweep of cin over the pair's working range,
      * then a fine one around the first crossing; each point takes gmin
      * stepping, so the steps are few
      dc vgate 0.15 $sweep_top 10m
      meas dc cin_coarse when v(ota)=v(cin) cross=1
      let fine_lo = cin_coarse - 10m
      let fine_hi = cin_coarse + 10m
      dc vgate $&fine_lo $&fine_hi 200u
      meas dc cin_equilibrium when v(ota)=v(cin) cross=1
      alter vgate dc = $&cin_equilibrium
      op
      if $boosted < 1
        let cin_az_v = v(cin)
        let cin_error_mv = 1e3 * (v(ota) - v(cin))
        print cin_az_v cin_error_mv
      end
      alter vgate acmag = 1
      ac dec 40 1 100meg
      let loop = -v(couple) / v(cin)
      alter vgate acmag = 0
    end

    * A loop that feeds back positively starts near 180 deg. The phase is
    * shifted so that its low-frequency value lies in (-270, 90], which makes
    * such a loop read as a margin near or below zero.
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    let loop_phase = loop_phase - 360 * ceil((loop_phase[0] - 90) / 360)
    let above = loop_mag gt 1
    let points = length(above)
    let falls = (above[0, points - 2] - above[1, points - 1]) gt 0
    let crossings = mean(falls) * (points - 1)

    * print nothing without a unity crossing, so that the row fails
    if crossings > 0
      let index = vector(points - 1)
      let first = vecmin(falls * index + (1 - falls) * points)
      let frequency_lo = real(frequency[first])
      let frequency_hi = real(frequency[first + 1])
      let gain_lo = ln(loop_mag[first])
      let gain_hi = ln(loop_mag[first + 1])
      let share = gain_lo / (gain_lo - gain_hi)
      let unity = frequency_lo * (frequency_hi / frequency_lo) ^ share
      let phase = loop_phase[first] + share * (loop_phase[first + 1] - loop_phase[first])
      let margin = 180 + phase
      let low_gain_db = db(loop_mag[0])
      if $boosted > 0
        let pm_{$block}_boost_deg = margin
        let unity_{$block}_boost_hz = unity
        print pm_{$block}_boost_deg unity_{$block}_boost_hz
      else
        let pm_{$block}_deg = margin
        let unity_{$block}_hz = unity
        let loop_gain_{$block}_db = low_gain_db
        print pm_{$block}_deg unity_{$block}_hz loop_gain_{$block}_db
      end
    else
      echo no unity crossing in the $block loop
    end
  end
end
.endc
.end
