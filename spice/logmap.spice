* converter top: core, capacitors, sequencer and its kit cells

.include ../build/kit_cells.spice

.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logmap_cosim.vvp"]

.subckt logmap vdda vddd vss iin iref ibias clk en code0 code1 code2 code3 code4 code5 code6 code7 valid over
* clk is an event-driven node straight into the sequencer's clock port, whose root buffer is
* the first cell of the routed block's clock tree. Each analog clock edge cut the time step to
* picoseconds, which took three quarters of every transient's time points and moved no code.
* enable and comparator receivers
Xenbuf en vss vss vddd vddd en_r sky130_fd_sc_hd__buf_1
* cmp_n is shifted into vddd before any gate there sees it. A vdda level on a
* vddd inverter leaves it partly on through power-down whenever vddd is higher.
Xcmpshift cmp_n vdda vddd vss cmp_r cmp_shift

Ain [en_r cmp_r] [en_d cmp_d] seq_in
Aseq [clk en_d cmp_d] [az_d az_cmp_d sel_in_d pd_n_d boost_d pre_d plate_zero_d plate_low_d plate_high_d plate_ref_d
+ clamp_d valid_d over_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d] seq_logic
Aout [az_d az_cmp_d sel_in_d pd_n_d boost_d pre_d plate_zero_d plate_low_d plate_high_d plate_ref_d
+ clamp_d valid_d over_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ [az_l az_cmp_l sel_in_l pd_n_l boost_l pre_l plate_zero_l plate_low_l plate_high_l plate_ref_l
+ clamp_l valid_l over_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l] seq_out

* switch drivers, shifted into vdda
* The core's local inverters run on vdda. A control that reached only vddd
* would leave their pfets partly on whenever vddd is below vdda.
Xdaz az_l vss vss vddd vddd az_b sky130_fd_sc_hd__buf_1
Xlsaz az_b vddd vdda vss az level_shift
Xdazcmp az_cmp_l vss vss vddd vddd az_cmp_b sky130_fd_sc_hd__buf_1
Xlsazcmp az_cmp_b vddd vdda vss az_cmp level_shift
Xdsel sel_in_l vss vss vddd vddd sel_in_b sky130_fd_sc_hd__buf_1
Xlssel sel_in_b vddd vdda vss sel_in level_shift
Xdpd pd_n_l vss vss vddd vddd pd_n_b sky130_fd_sc_hd__buf_1
Xlspd pd_n_b vddd vdda vss pd_n level_shift
Xdboost boost_l vss vss vddd vddd boost_b sky130_fd_sc_hd__buf_1
Xlsboost boost_b vddd vdda vss boost level_shift
Xdpre pre_l vss vss vddd vddd pre_b sky130_fd_sc_hd__buf_1
Xlspre pre_b vddd vdda vss pre level_shift
Xdzero plate_zero_l vss vss vddd vddd plate_zero_b sky130_fd_sc_hd__buf_1
Xlszero plate_zero_b vddd vdda vss plate_zero level_shift
Xdlow plate_low_l vss vss vddd vddd plate_low_b sky130_fd_sc_hd__buf_1
Xlslow plate_low_b vddd vdda vss plate_low level_shift
Xdhigh plate_high_l vss vss vddd vddd plate_high_b sky130_fd_sc_hd__buf_1
Xlshigh plate_high_b vddd vdda vss plate_high level_shift
Xdref plate_ref_l vss vss vddd vddd plate_ref_b sky130_fd_sc_hd__buf_1
Xlsref plate_ref_b vddd vdda vss plate_ref level_shift
Xdclamp clamp_l vss vss vddd vddd clamp_b sky130_fd_sc_hd__buf_1
Xlsclamp clamp_b vddd vdda vss clamp level_shift

* output drivers
Xdvalid valid_l vss vss vddd vddd valid sky130_fd_sc_hd__buf_1
Xdover over_l vss vss vddd vddd over sky130_fd_sc_hd__buf_1
Xdcode0 code0_l vss vss vddd vddd code0 sky130_fd_sc_hd__buf_1
Xdcode1 code1_l vss vss vddd vddd code1 sky130_fd_sc_hd__buf_1
Xdcode2 code2_l vss vss vddd vddd code2 sky130_fd_sc_hd__buf_1
Xdcode3 code3_l vss vss vddd vddd code3 sky130_fd_sc_hd__buf_1
Xdcode4 code4_l vss vss vddd vddd code4 sky130_fd_sc_hd__buf_1
Xdcode5 code5_l vss vss vddd vddd code5 sky130_fd_sc_hd__buf_1
Xdcode6 code6_l vss vss vddd vddd code6 sky130_fd_sc_hd__buf_1
Xdcode7 code7_l vss vss vddd vddd code7 sky130_fd_sc_hd__buf_1

Xcore iin iref ibias pbias ipre lad_low lad_zero lad_ref lad_high plate vo1 vm cin ota cmp_n
+ az az_cmp sel_in pre plate_low plate_zero plate_ref plate_high clamp pd_n vdda vss logmap_core
Xbias ibias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda vss bias
Xcaps vo1 vm cin plate lad_low lad_zero lad_ref lad_high vss integrator

* wire load estimates
Cwcmp cmp_r vss 3f
.ends logmap
