`timescale 1ns/1ps

module sequencer_activity;

  localparam real PERIOD = 6250.0;
  localparam real ENABLE_AT = 20000.0;
  localparam int  FRAME = 512;
  localparam real PARK_DELAY = 200.0;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       cmp = 1'b0;
  logic       az, az_cmp, sel_in, pd_n, boost, pre, clamp, valid, over;
  logic       plate_zero, plate_low, plate_high, plate_ref;
  logic [7:0] code;
  real        trip;
  string      dump;

  logmap_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator model
  // cmp trips a fixed time into each de-integration and falls a comparator
  // delay after clamp or az_cmp parks it, as the transistor comparator does
  always @(negedge sel_in)
    if (pd_n) begin
      #(trip * PERIOD);
      if (!az_cmp)
        cmp = 1'b1;
    end

  always @(posedge clamp or posedge az_cmp)
    cmp <= #(PARK_DELAY) 1'b0;

  // one steady frame
  // The dump runs from the edge that loads the first code to the same edge
  // one frame later, the window over which the transistor run averages vddd.
  initial begin
    if (!$value$plusargs("trip=%f", trip) || !$value$plusargs("vcd=%s", dump)) begin
      $display("sequencer_activity: +trip=CLOCKS and +vcd=FILE are required");
      $fatal(1);
    end
    #(ENABLE_AT) en = 1'b1;

    @(posedge valid);
    $dumpfile(dump);
    $dumpvars(0, dut);
    repeat (FRAME) @(posedge clk);
    #1;
    $dumpall;
    $display("frame code = %0d", code);
    $finish;
  end

endmodule
