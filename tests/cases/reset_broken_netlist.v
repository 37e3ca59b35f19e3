module logmap_sequencer (clk, en, cmp, az, az_cmp, sel_in, pd_n, boost, pre, plate_zero, plate_low,
                         plate_high, plate_ref, clamp, code, valid, over);
  input clk, en, cmp;
  output az, az_cmp, sel_in, pd_n, boost, pre, plate_zero, plate_low, plate_high, plate_ref, clamp, valid, over;
  output [7:0] code;

  // no such cell in the kit
  sky130_fd_sc_hd__dfrtp_3 run (.CLK(clk), .D(en), .RESET_B(en), .Q(pd_n));
endmodule
