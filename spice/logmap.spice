* converter top: core, capacitors, sequencer and its kit cells

.include ../build/kit_cells.spice

.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logmap_cosim.vvp"]

.subckt logmap vdda vddd vss iin iref ibias clk en code0 code1 code2 code3 code4 code5 code6 code7 valid over
* clock, enable and comparator receivers
Xclkbuf clk vss vss vddd vddd clk_r sky130_fd_sc_hd__clkbuf_1
Xenbuf en vss vss vddd vddd en_r sky130_fd_sc_hd__buf_1
Xcmprx cmp_n vss vss vddd vddd cmp_r sky130_fd_sc_hd__inv_1

Ain [clk_r en_r cmp_r] [clk_d en_d cmp_d] seq_in
Aseq [clk_d en_d cmp_d] [az_d az_cmp_d sel_in_d ios_out_d pd_n_d boost_d pre_d valid_d over_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d] seq_logic
Aout [az_d az_cmp_d sel_in_d ios_out_d pd_n_d boost_d pre_d valid_d over_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ [az_l az_cmp_l sel_in_l ios_out_l pd_n_l boost_l pre_l valid_l over_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l] seq_out

* switch drivers
Xdaz az_l vss vss vddd vddd az sky130_fd_sc_hd__buf_1
Xdazcmp az_cmp_l vss vss vddd vddd az_cmp sky130_fd_sc_hd__buf_1
Xdsel sel_in_l vss vss vddd vddd sel_in sky130_fd_sc_hd__buf_1
Xdios ios_out_l vss vss vddd vddd ios_out sky130_fd_sc_hd__buf_1
Xdpd pd_n_l vss vss vddd vddd pd_n sky130_fd_sc_hd__buf_1
Xdboost boost_l vss vss vddd vddd boost sky130_fd_sc_hd__buf_1
Xdpre pre_l vss vss vddd vddd pre sky130_fd_sc_hd__buf_1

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

Xcore iin iref ibias vo1 vm cin ota cmp_n az az_cmp sel_in ios_out pd_n boost pre vdda vss logmap_core
Xcaps vo1 vm cin vss integrator
.ends logmap
