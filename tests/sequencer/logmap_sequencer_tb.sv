`timescale 1ns/1ps

module logmap_sequencer_tb;

  localparam real PERIOD = 6250.0;
  localparam real STEP   = 25.0;
  localparam int  FRAMES = 14;

  // clk and cmp are unknown until the reset prologue drives them, as while
  // vddd ramps; en is unknown at time 0 and then held low
  logic       clk_gen = 1'b0;
  logic       clk_x   = 1'b1;
  logic       cmp_model;
  logic       cmp_x   = 1'b1;
  logic       en      = 1'bx;
  wire        clk     = clk_x ? 1'bx : clk_gen;
  wire        cmp     = cmp_x ? 1'bx : cmp_model;
  logic       az, az_cmp, sel_in, ios_out, pd_n, boost, pre, valid, over;
  logic [7:0] code;

  logmap_sequencer dut (.*);

  always #(PERIOD / 2) clk_gen = ~clk_gen;

  // frame stimulus
  // trip is the zero crossing of vo1 in clocks after de-integration start;
  // flip_at (clocks after de-integration start, negative for none) takes cmp
  // low again, as comparator noise or vo1 drifting back would, to check that
  // the HOLD latch keeps the first trip
  real   trip     [FRAMES] = '{37.3, 0.0, -20.0, 0.3, 1.4, 120.4, 200.6, 253.5, 254.5, 300.0, 64.2,
                               90.6, 150.2, -20.0};
  real   delay    [FRAMES] = '{1250.0, 100.0, 100.0, 100.0, 100.0, 300.0, 50.0, 100.0, 100.0, 100.0, 100.0,
                               100.0, 100.0, 100.0};
  real   flip_at  [FRAMES] = '{-1.0, -1.0, -1.0, -1.0, -1.0, 140.5, -1.0, -1.0, -1.0, -1.0, -1.0,
                               90.9, 151.7, 0.5};
  int    expected [FRAMES] = '{37, 0, 0, 0, 1, 120, 200, 253, 255, 255, 64,
                               90, 150, 0};
  string name     [FRAMES] = '{"trip 37.3, slow comparator", "trip at de-integration start",
                               "already tripped at de-integration start", "trip 0.3", "trip 1.4",
                               "HOLD: cmp falls 20 clocks after the trip", "trip 200.6, fast comparator",
                               "trip 253.5, last code before over", "trip 254.5, seen after the update",
                               "no trip, over", "trip 64.2",
                               "HOLD: cmp glitch of 0.3 clock, unseen by the synchroniser",
                               "HOLD: cmp falls 1.5 clocks after the trip, inside the synchroniser",
                               "HOLD: already tripped, cmp falls half a clock into de-integration"};

  int  checks   = 0;
  int  failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  function automatic bit power_down_values();
    return {pd_n, az, az_cmp, sel_in, ios_out, boost, pre, valid, over, code} ===
           {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 8'd0};
  endfunction

  // de-integration as the outputs show it, from the fall of sel_in to the
  // rise of az_cmp (edges, so that no zero-width glitch between two outputs
  // that change on one clock edge can start it)
  bit deint_phase = 1'b0;

  always @(negedge sel_in) deint_phase = en === 1'b1 && pd_n === 1'b1;
  always @(posedge az_cmp or negedge en) deint_phase = 1'b0;

  // vo1 and comparator model
  // vo1 is in units of one de-integration clock above the auto-zero level.
  real  vo1              = 0.0;
  real  slope_in         = 0.0;
  real  comparator_delay = 100.0;
  logic tripped;
  logic flipped = 1'b0;

  always #(STEP) begin
    if (az === 1'b1)
      vo1 = 0.0;
    else if (sel_in)
      vo1 += slope_in * STEP / PERIOD;
    else if (!ios_out)
      vo1 -= STEP / PERIOD;
    tripped = vo1 <= 0.0;
  end

  initial cmp_model = 1'b1;
  always @(tripped or flipped) cmp_model <= #(comparator_delay) tripped & ~flipped;

  // clock edges since en rose
  int edges = 0;

  always @(posedge clk)
    edges = en ? edges + 1 : 0;

  // frame selection
  int frame = -1;

  always @(posedge sel_in) begin
    frame++;
    if (frame < FRAMES) begin
      slope_in         = trip[frame] / 128.0;
      comparator_delay = delay[frame];
    end
  end

  // cmp falling again during HOLD
  always @(posedge deint_phase)
    if (frame >= 0 && frame < FRAMES && flip_at[frame] >= 0.0) begin
      #(flip_at[frame] * PERIOD);
      flipped = 1'b1;
    end

  // exact timing of pd_n and valid
  always @(posedge pd_n)
    check(edges == 2, $sformatf("reset release: pd_n rose at edge %0d, not 2 after en", edges));

  always @(posedge valid)
    check(edges == 898, $sformatf("valid rose at edge %0d, not 898 after en", edges));

  // ios_out follows cmp without a clock
  always @(posedge cmp)
    if (en && deint_phase) begin
      #0.001;
      check(ios_out === 1'b1, "ios_out did not follow cmp");
    end

  // HOLD latch: from the first trip to the end of de-integration ios_out
  // stays steered into vo1, whatever cmp does afterwards
  bit trip_seen   = 1'b0;
  bit hold_broken = 1'b0;

  always @(posedge deint_phase) trip_seen = cmp === 1'b1;
  always @(negedge deint_phase) trip_seen = 1'b0;
  always @(posedge cmp) if (deint_phase) trip_seen = 1'b1;

  always @(negedge ios_out)
    if (en && deint_phase && trip_seen)
      hold_broken = 1'b1;

  // windows sampled mid-clock
  always @(negedge clk) begin
    int c, s, f;
    c = edges - 2;
    if (en !== 1'b1) begin
      check(power_down_values(), "reset: outputs not at power-down values with en low");
    end else if (c < 0) begin
      check(power_down_values(), $sformatf("reset release: outputs moved at edge %0d, before the 2-clock synchroniser", edges));
    end else if (c < 512) begin
      check(pd_n && az_cmp && !sel_in && ios_out && !valid, $sformatf("power-up step %0d", c));
      check(pre == (c < 16), $sformatf("pre at power-up step %0d", c));
      check(boost == (c < 128), $sformatf("boost at power-up step %0d", c));
      check(az == (c < 510), $sformatf("az at power-up step %0d", c));
      check(code === 8'd0 && over === 1'b0, $sformatf("code or over unknown or set at power-up step %0d", c));
    end else begin
      f = (c - 512) / 512;
      s = (c - 512) % 512;
      check(pd_n && !pre, $sformatf("pd_n/pre in frame %0d step %0d", f, s));
      check(sel_in == (s < 128), $sformatf("sel_in in frame %0d step %0d", f, s));
      check(az == (s >= 384 && s < 510), $sformatf("az in frame %0d step %0d", f, s));
      check(az_cmp == (s >= 384), $sformatf("az_cmp in frame %0d step %0d", f, s));
      check(boost == (s >= 384 && s < 448), $sformatf("boost in frame %0d step %0d", f, s));
      if (s < 128 || s >= 384)
        check(ios_out, $sformatf("ios_out in frame %0d step %0d", f, s));
      check(valid == (f > 0 || s >= 384), $sformatf("valid in frame %0d step %0d", f, s));
      check((^{code, over}) !== 1'bx, $sformatf("code or over unknown in frame %0d step %0d", f, s));

      // per-frame code and ios_out
      if (f < FRAMES) begin
        if (s == 128 && trip[f] > 1.0)
          check(!ios_out, $sformatf("ios_out at de-integration start, frame %0d (%s)", f, name[f]));
        if (s >= 128 && s < 384 && expected[f] < 254 && s - 128 >= expected[f] + 3)
          check(ios_out, $sformatf("ios_out in HOLD, frame %0d (%s) step %0d", f, name[f], s));
        if (flip_at[f] >= 0.0 && s == 383)
          check(!cmp, $sformatf("bench: cmp did not fall again during HOLD, frame %0d", f));
        if (s == 384) begin
          flipped = 1'b0;
          check(!hold_broken, $sformatf("HOLD latch released: ios_out left vo1 after the first trip, frame %0d (%s)", f, name[f]));
          hold_broken = 1'b0;
          check(code == expected[f], $sformatf("frame %0d (%s): code %0d, expected %0d%s", f, name[f], code, expected[f],
                                               flip_at[f] >= 0.0 ? ", the count resumed after cmp fell" : ""));
          check(over == (expected[f] == 255), $sformatf("frame %0d (%s): over %0b", f, name[f], over));
        end
      end
    end
  end

  // reset prologue, conversion run, power-down, two restarts
  bit woke = 1'b0;

  initial begin
    $timeformat(-6, 3, " us", 0);
    // supply ramp: en, clk and cmp unknown, then en held low with clk and
    // cmp still unknown; the asynchronous reset must define every output
    // without a clock
    #10.0;
    en = 1'b0;
    #1.0;
    check(power_down_values(), "reset: outputs not at power-down values after en fell, clk and cmp unknown, no clock edge");
    #(PERIOD * 2.0);
    // the clock starts while cmp is still unknown
    clk_x = 1'b0;
    @(posedge clk);
    #1.0;
    check(power_down_values(), "reset: outputs not at power-down values after a clock edge with en low, cmp unknown");
    repeat (4) @(posedge clk);
    cmp_x = 1'b0;

    // an en pulse shorter than the synchroniser must not wake the sequencer
    @(posedge clk);
    #(PERIOD * 0.8);
    en = 1'b1;
    @(posedge clk);
    #(PERIOD * 0.3);
    en = 1'b0;
    fork : pulse
      @(posedge pd_n) woke = 1'b1;
      #(PERIOD * 4.0);
    join_any
    disable pulse;
    check(!woke, "reset release: a one-clock en pulse woke the sequencer");

    // conversion run, en rising mid-clock
    @(posedge clk);
    #(PERIOD * 0.8);
    en = 1'b1;
    wait (frame == FRAMES);
    @(posedge az_cmp);

    // asynchronous power-down mid-frame, then clk and cmp unknown with en low
    #(PERIOD * 3.7);
    en = 1'b0;
    #0.001;
    check(power_down_values(), "reset: outputs not at power-down values at once when en fell mid-frame");
    cmp_x = 1'b1;
    #(PERIOD * 2.0);
    clk_x = 1'b1;
    #(PERIOD * 2.0);
    check(power_down_values(), "reset: outputs not at power-down values with en low, clk and cmp unknown");
    clk_x = 1'b0;
    repeat (3) @(posedge clk);
    cmp_x = 1'b0;

    // restart, en rising 1 ns before a clock edge
    @(posedge clk);
    #(PERIOD - 1.0);
    frame = -1;
    en = 1'b1;
    wait (frame == 2);
    @(posedge az_cmp);
    #(PERIOD * 2.0);

    // restart, en rising 1 ns after a clock edge, to the first code
    en = 1'b0;
    #(PERIOD * 4.0);
    @(posedge clk);
    #1.0;
    frame = -1;
    en = 1'b1;
    wait (frame == 1);
    @(posedge az_cmp);
    #(PERIOD * 2.0);

    $display("%0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "logmap_sequencer_tb failed");
    $finish;
  end

endmodule
