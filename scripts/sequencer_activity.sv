`timescale 1ns/1ps

module sequencer_activity;

  localparam real PERIOD = 6250.0;
  localparam real ENABLE_AT = 20000.0;
  localparam int  FRAME = 512;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       cmp = 1'b0;
  logic       az, az_cmp, sel_in, ios_out, pd_n, boost, pre, valid, over;
  logic [7:0] code;
  real        trip;
  string      dump;

  logmap_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator model
  // cmp trips a fixed time into each de-integration and stays high until
  // az_cmp clamps it, as the transistor comparator does
  always @(negedge sel_in)
    if (pd_n) begin
      #(trip * PERIOD);
      if (!az_cmp)
        cmp = 1'b1;
    end

  always @(posedge az_cmp)
    cmp = 1'b0;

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
