`timescale 1ns/1ps

module logmap_sequencer_reset_tb;

  localparam real PERIOD     = 6250.0;
  localparam real RESET_AT   = 10000.0;
  localparam int  RESET_HOLD = 4;
  localparam int  POWERUP    = 512;
  localparam int  FRAME      = 512;
  localparam int  FRAMES     = 5;
  localparam real PARK_DELAY = 200.0;
  localparam int  OUTPUTS    = 21;

  // en is unknown until it is driven low, and clk and cmp stay unknown for
  // two clocks after that, as while vddd ramps
  logic       clk_run = 1'b0;
  logic       clk_gen = 1'b0;
  logic       cmp_known = 1'b0;
  logic       cmp_model = 1'b0;
  logic       en = 1'bx;
  wire        clk = clk_run ? clk_gen : 1'bx;
  wire        cmp = cmp_known ? cmp_model : 1'bx;
  wire        az, az_cmp, sel_in, pd_n, boost, pre, clamp, valid, over;
  wire        plate_zero, plate_low, plate_high, plate_ref;
  wire  [7:0] code;

  logmap_sequencer dut (.*);

  always #(PERIOD / 2) clk_gen = ~clk_gen;

  // comparator model
  // cmp rises trip clocks into each de-integration and is parked a delay
  // after clamp or az_cmp, or at once when the converter powers down. A trip
  // later than the 255 counted clocks never comes, which gives code 255.
  real trip [FRAMES] = '{37.3, 0.3, 300.0, 254.5, 120.4};
  real delay;
  int  frame = 0;

  always @(negedge sel_in)
    if (pd_n === 1'b1) begin
      delay = trip[frame % FRAMES];
      frame = frame + 1;
      #(delay * PERIOD);
      if (az_cmp === 1'b0 && pd_n === 1'b1)
        cmp_model = 1'b1;
    end

  always @(posedge clamp or posedge az_cmp)
    cmp_model <= #(PARK_DELAY) 1'b0;

  always @(negedge pd_n)
    cmp_model = 1'b0;

  // output monitor
  // Every output bit is checked 1 ns after en first goes low and at every
  // change from then on, and a bit counts once however often it is unknown.
  wire [OUTPUTS-1:0] outputs = {az, az_cmp, sel_in, pd_n, boost, pre, plate_zero, plate_low,
                                plate_high, plate_ref, clamp, code, valid, over};
  string             names [OUTPUTS] = '{"az", "az_cmp", "sel_in", "pd_n", "boost", "pre", "plate_zero",
                                         "plate_low", "plate_high", "plate_ref", "clamp", "code[7]",
                                         "code[6]", "code[5]", "code[4]", "code[3]", "code[2]",
                                         "code[1]", "code[0]", "valid", "over"};
  logic [OUTPUTS-1:0] unknown = '0;
  realtime            first_unknown [OUTPUTS];
  int                 changes = 0;
  logic               watching = 1'b0;

  task automatic inspect();
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[OUTPUTS-1-i] !== 1'b0 && outputs[OUTPUTS-1-i] !== 1'b1 && !unknown[i]) begin
        unknown[i]       = 1'b1;
        first_unknown[i] = $realtime;
      end
  endtask

  always @(outputs)
    if (watching) begin
      changes = changes + 1;
      inspect();
    end

  // code loads, a quarter clock after each clock edge
  logic [9:0] last_code = '0;
  int         codes_loaded = 0;

  always @(posedge clk_gen)
    if (clk_run) begin
      #(PERIOD / 4);
      if (en === 1'b1 && valid === 1'b1 && {code, valid, over} !== last_code) begin
        codes_loaded = codes_loaded + 1;
        $display("code %0d over %b at %0.1f us", code, over, $realtime / 1000.0);
      end
      last_code = {code, valid, over};
    end

  // reset with clk and cmp unknown, power-up, frames, power-down
  initial begin
    #(RESET_AT);
    en = 1'b0;
    #1.0;
    watching = 1'b1;
    inspect();

    repeat (2) @(negedge clk_gen);
    clk_run = 1'b1;
    @(negedge clk_gen);
    cmp_known = 1'b1;

    repeat (RESET_HOLD) @(posedge clk_gen);
    #(0.3 * PERIOD) en = 1'b1;

    repeat (POWERUP + 2 + FRAMES * FRAME + 400) @(posedge clk_gen);
    #(0.6 * PERIOD) en = 1'b0;
    repeat (2) @(posedge clk_gen);

    // the supply falling with en low: clk and cmp unknown again
    clk_run   = 1'b0;
    cmp_known = 1'b0;
    repeat (4) @(posedge clk_gen);

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("unknown %s first at %0.1f us", names[i], first_unknown[i] / 1000.0);
    $display("frames = %0d", FRAMES);
    $display("codes_loaded = %0d", codes_loaded);
    $display("changes = %0d", changes);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
