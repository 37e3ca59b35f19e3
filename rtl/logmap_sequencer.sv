`timescale 1ns/1ps

module logmap_sequencer (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       az,
  output logic       az_cmp,
  output logic       sel_in,
  output logic       pd_n,
  output logic       boost,
  output logic       pre,
  output logic       plate_zero,
  output logic       plate_low,
  output logic       plate_high,
  output logic       plate_ref,
  output logic       clamp,
  output logic [7:0] code,
  output logic       valid,
  output logic       over
);

  localparam int POWERUP   = 512;
  localparam int FRAME     = 512;
  localparam int STEP_BITS = $clog2(POWERUP > FRAME ? POWERUP : FRAME);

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
  logic [STEP_BITS-1:0] step, step_next;
  logic                 startup, startup_next, last_step;

  assign last_step    = startup ? step == STEP_BITS'(POWERUP - 1) : step == STEP_BITS'(FRAME - 1);
  assign step_next    = run && !last_step ? step + 1'b1 : '0;
  assign startup_next = run ? startup & ~last_step : 1'b1;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      step    <= '0;
      startup <= 1'b1;
    end else begin
      step    <= step_next;
      startup <= startup_next;
    end

  // phase decode of the next step
  // The switch controls are registered so that az, az_cmp and the plate
  // levels never glitch while C_az holds its charge. Their reset values are
  // those of power-up step 0, so the decode input is steady until run rises.
  logic low_next, high_next, deintegrate_next, autozero_next, count_window_next;
  logic pre_next, boost_next, az_next, az_cmp_next;
  logic underflow;

  always_comb begin
    low_next          = 1'b0;
    high_next         = 1'b0;
    deintegrate_next  = 1'b0;
    autozero_next     = 1'b0;
    count_window_next = 1'b0;
    pre_next          = 1'b0;
    boost_next        = 1'b0;
    az_next           = 1'b0;
    az_cmp_next       = 1'b0;
    if (startup_next) begin
      pre_next    = step_next < 64;
      boost_next  = step_next < 128;
      az_next     = step_next < POWERUP - 2;
      az_cmp_next = 1'b1;
    end else begin
      low_next          = step_next < 64;
      high_next         = step_next >= 64 && step_next < 128;
      deintegrate_next  = step_next >= 128 && step_next < 384;
      autozero_next     = step_next >= 384;
      count_window_next = step_next >= 130 && step_next < 385;
      az_next           = autozero_next && step_next < 510 || deintegrate_next && underflow;
      az_cmp_next       = autozero_next;
    end
  end

  logic pre_window, boost_window, deintegrate, count_window;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      pre_window   <= 1'b1;
      boost_window <= 1'b1;
      az           <= 1'b1;
      az_cmp       <= 1'b1;
      sel_in       <= 1'b0;
      plate_low    <= 1'b0;
      plate_high   <= 1'b0;
      deintegrate  <= 1'b0;
      count_window <= 1'b0;
    end else begin
      pre_window   <= pre_next;
      boost_window <= boost_next;
      az           <= az_next;
      az_cmp       <= az_cmp_next;
      sel_in       <= high_next;
      plate_low    <= low_next;
      plate_high   <= high_next;
      deintegrate  <= deintegrate_next;
      count_window <= count_window_next;
    end

  assign pd_n  = run;
  assign pre   = run & pre_window;
  assign boost = run & boost_window;

  // trip latch
  // cmp takes the plate back to zero directly, so that vo1 stops within one
  // comparator delay. The first rising edge of cmp in each de-integration is
  // caught by a flop clocked by cmp itself, so that a trip shorter than a
  // clock still holds the plate at zero until auto-zero. A trip that is
  // already present when de-integration starts is taken by hold on that clock
  // edge. cmp may be changing then, and either outcome is a correct code.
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

  assign tripped    = cmp | trip_edge | hold;
  assign plate_ref  = deintegrate & ~tripped;
  assign plate_zero = ~(plate_low | plate_high | plate_ref);

  // The clamp parks cmp low once the trip is latched, so cmp falls again
  // shortly after every trip. It is taken from the latch and not from cmp,
  // so that it stays on after cmp falls.
  assign clamp = deintegrate & (trip_edge | hold);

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
  // The count window is de-integration delayed by the two synchroniser
  // clocks, so a trip in de-integration clock k stops the count at exactly k.
  logic [7:0] count, count_total;
  logic       counting;

  assign counting    = count_window & ~trip_sync;
  assign count_total = count + {7'd0, counting};

  always_ff @(posedge clk or negedge en)
    if (!en)
      count <= 8'd0;
    else if (!count_window)
      count <= 8'd0;
    else
      count <= count_total;

  // code register
  // The code loads at the end of the count window, one clock into auto-zero,
  // because a trip in the last de-integration clocks is still in the
  // synchroniser when de-integration ends. Code 255 is a full window, which
  // only a missing trip before de-integration clock 255 gives.
  logic count_end;

  assign count_end = count_window & ~count_window_next;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      code  <= 8'd0;
      over  <= 1'b0;
      valid <= 1'b0;
    end else if (count_end) begin
      code  <= count_total;
      over  <= &count_total;
      valid <= 1'b1;
    end

  // early auto-zero
  // A trip before the first counted clock makes the code 0 and leaves vo1
  // far below its auto-zero level, often by more than 150 mV after silence.
  // The transconductor's auto-zero then starts in HOLD, where the plate is at
  // zero, and has the rest of de-integration to settle at the normal bias.
  always_ff @(posedge clk or negedge en)
    if (!en)
      underflow <= 1'b0;
    else if (!count_window)
      underflow <= 1'b0;
    else if (trip_sync && count == 8'd0)
      underflow <= 1'b1;

endmodule
