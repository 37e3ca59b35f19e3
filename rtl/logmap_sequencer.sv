`timescale 1ns/1ps

module logmap_sequencer (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       az,
  output logic       az_cmp,
  output logic       sel_in,
  output logic       ios_out,
  output logic       pd_n,
  output logic       boost,
  output logic       pre,
  output logic [7:0] code,
  output logic       valid,
  output logic       over
);

  // reset synchroniser
  // en must be held low while vddd ramps, because en is the only reset.
  logic enable_meta, run;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      enable_meta <= 1'b0;
      run         <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      run         <= enable_meta;
    end

  // frame counter
  logic [8:0] step, step_next;
  logic       startup, startup_next;

  assign step_next    = run ? step + 9'd1 : 9'd0;
  assign startup_next = run ? startup & ~&step : 1'b1;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      step    <= 9'd0;
      startup <= 1'b1;
    end else begin
      step    <= step_next;
      startup <= startup_next;
    end

  // phase decode of the next step
  // The switch controls are registered so that az and az_cmp never glitch
  // while C_az holds its charge. Their reset values are those of power-up
  // step 0, so the decode input is steady until run rises.
  logic integrate_next, deintegrate_next, autozero_next;
  logic pre_next, boost_next, az_next, az_cmp_next;

  always_comb begin
    integrate_next   = 1'b0;
    deintegrate_next = 1'b0;
    autozero_next    = 1'b0;
    pre_next         = 1'b0;
    boost_next       = 1'b0;
    az_next          = 1'b0;
    az_cmp_next      = 1'b0;
    if (startup_next) begin
      pre_next    = step_next < 9'd16;
      boost_next  = step_next < 9'd128;
      az_next     = step_next < 9'd510;
      az_cmp_next = 1'b1;
    end else begin
      integrate_next   = step_next < 9'd128;
      deintegrate_next = step_next >= 9'd128 && step_next < 9'd384;
      autozero_next    = step_next >= 9'd384;
      boost_next       = autozero_next && step_next < 9'd448;
      az_next          = autozero_next && step_next < 9'd510;
      az_cmp_next      = autozero_next;
    end
  end

  logic pre_window, boost_window, deintegrate;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      pre_window   <= 1'b1;
      boost_window <= 1'b1;
      az           <= 1'b1;
      az_cmp       <= 1'b1;
      sel_in       <= 1'b0;
      deintegrate  <= 1'b0;
    end else begin
      pre_window   <= pre_next;
      boost_window <= boost_next;
      az           <= az_next;
      az_cmp       <= az_cmp_next;
      sel_in       <= integrate_next;
      deintegrate  <= deintegrate_next;
    end

  assign pd_n  = run;
  assign pre   = run & pre_window;
  assign boost = run & boost_window;

  // trip latch
  // cmp steers ios_out directly so that vo1 stops within one comparator
  // delay. The first rising edge of cmp in each de-integration is caught by
  // a flop clocked by cmp itself, so that a trip shorter than a clock still
  // holds I_os on vo1 until auto-zero. A trip that is already present when
  // de-integration starts is taken by hold on that clock edge; cmp may be
  // changing then, and either outcome is a correct code.
  logic trip_edge, hold, tripped;

  always_ff @(posedge cmp or negedge deintegrate)
    if (!deintegrate)
      trip_edge <= 1'b0;
    else
      trip_edge <= 1'b1;

  always_ff @(posedge clk or negedge en)
    if (!en)
      hold <= 1'b0;
    else
      hold <= deintegrate_next & (hold | trip_edge | cmp);

  assign tripped = cmp | trip_edge | hold;
  assign ios_out = ~deintegrate | tripped;

  // trip synchroniser
  logic trip_meta, trip_sync;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      trip_meta <= 1'b0;
      trip_sync <= 1'b0;
    end else begin
      trip_meta <= tripped;
      trip_sync <= trip_meta;
    end

  // de-integration count
  logic [8:0] count, count_total;
  logic       counting;

  assign counting    = deintegrate & ~trip_sync;
  assign count_total = count + {8'd0, counting};

  always_ff @(posedge clk or negedge en)
    if (!en)
      count <= 9'd0;
    else if (!deintegrate)
      count <= 9'd0;
    else
      count <= count_total;

  // code register
  // The count includes the two synchroniser clocks, so they are taken off
  // here. A trip after clock 253 of de-integration is not seen before the
  // update and reads as over-range.
  logic deintegrate_end;

  assign deintegrate_end = deintegrate & ~deintegrate_next;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      code  <= 8'd0;
      over  <= 1'b0;
      valid <= 1'b0;
    end else if (deintegrate_end) begin
      over  <= count_total[8];
      valid <= 1'b1;
      if (count_total[8])
        code <= 8'd255;
      else if (count_total < 9'd2)
        code <= 8'd0;
      else
        code <= count_total[7:0] - 8'd2;
    end

endmodule
