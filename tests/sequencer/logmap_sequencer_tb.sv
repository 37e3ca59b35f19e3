`timescale 1ns/1ps

module logmap_sequencer_tb;

  localparam real PERIOD = 6250.0;
  localparam real STEP   = 25.0;
  localparam real LADDER = 0.75;
  localparam int  FRAMES = 23;

  // clk and cmp are unknown until the reset prologue drives them, as while
  // vddd ramps; en is unknown at time 0 and then held low
  logic       clk_gen = 1'b0;
  logic       clk_x   = 1'b1;
  wire        cmp_model;
  logic       cmp_x   = 1'b1;
  logic       en      = 1'bx;
  wire        clk     = clk_x ? 1'bx : clk_gen;
  wire        cmp     = cmp_x ? 1'bx : cmp_model;
  logic       az, az_cmp, sel_in, pd_n, boost, pre, clamp, valid, over;
  logic       plate_zero, plate_low, plate_high, plate_ref;
  logic [7:0] code;

  logmap_sequencer dut (.*);

  always #(PERIOD / 2) clk_gen = ~clk_gen;

  // power-up length of the build under test
  // run.sh also builds the sequencer with a longer power-up and names the
  // value with +powerup, so that a copy that did not take it fails here.
  int powerup;
  int first_valid;

  initial begin
    int requested;
    powerup     = dut.POWERUP;
    first_valid = 2 + powerup + 385;
    if ($value$plusargs("powerup=%d", requested) && requested != powerup) begin
      $display("FAIL: the sequencer under test has POWERUP %0d, not %0d", powerup, requested);
      $display("0 passed, 1 failed");
      $stop(0);
      $finish(0);
    end
  end

  // frame stimulus
  // trip is the zero crossing of vo1 in clocks after de-integration start,
  // and cmp rises one comparator delay later. Once parked by clamp, az_cmp
  // or pd_n low, cmp falls after the parking delay (ns). flip_at (clocks
  // after de-integration start, negative for none) takes cmp low again, as
  // comparator noise or vo1 drifting back would, to check that the HOLD latch
  // keeps the first trip. The flip cases park slowly, so that the flip and
  // not the clamp ends the trip. glitch places a second cmp pulse against the
  // clock edge that follows the trip, after cmp has been parked.
  localparam int NONE   = 0;
  localparam int BEFORE = 1;
  localparam int AFTER  = 2;

  real   trip     [FRAMES] = '{37.3, 0.0, -20.0, 0.3, 1.4, 120.4, 200.6, 253.5, 254.5, 300.0, 64.2,
                               90.6, 150.2, -20.0, 254.3, 254.95, 255.3, 100.2, 77.97, 12.6, 230.1,
                               45.3, 170.6};
  real   delay    [FRAMES] = '{1250.0, 100.0, 100.0, 100.0, 100.0, 300.0, 50.0, 100.0, 100.0, 100.0, 100.0,
                               100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0,
                               100.0, 100.0};
  real   parking  [FRAMES] = '{200.0, 200.0, 200.0, 200.0, 200.0, 250000.0, 200.0, 200.0, 200.0, 200.0, 200.0,
                               6250.0, 18750.0, 12500.0, 200.0, 200.0, 200.0, 1.0, 1.0, 1.0, 50000.0,
                               200.0, 200.0};
  real   flip_at  [FRAMES] = '{-1.0, -1.0, -1.0, -1.0, -1.0, 140.5, -1.0, -1.0, -1.0, -1.0, -1.0,
                               90.9, 151.7, 0.5, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0,
                               -1.0, -1.0};
  int    glitch   [FRAMES] = '{NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE,
                               NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE,
                               BEFORE, AFTER};
  int    expected [FRAMES] = '{37, 0, 0, 0, 1, 120, 200, 253, 254, 255, 64,
                               90, 150, 0, 254, 254, 255, 100, 77, 12, 230,
                               45, 170};
  string name     [FRAMES] = '{"trip 37.3, slow comparator", "trip at de-integration start",
                               "already tripped at de-integration start", "trip 0.3", "trip 1.4",
                               "HOLD: cmp falls 20 clocks after the trip", "trip 200.6, fast comparator",
                               "trip 253.5", "trip 254.5, seen after de-integration ends",
                               "no trip, over", "trip 64.2",
                               "HOLD: cmp glitch of 0.3 clock, unseen by the synchroniser",
                               "HOLD: cmp falls 1.5 clocks after the trip, inside the synchroniser",
                               "HOLD: already tripped, cmp falls half a clock into de-integration",
                               "trip 254.3, highest code", "trip 254.95, last clock below over",
                               "trip 255.3, over", "clamp: cmp falls 1 ns after the trip",
                               "clamp: 1 ns cmp pulse just before a clock edge",
                               "clamp: 1 ns cmp pulse early in de-integration",
                               "clamp: slow parking, cmp high for 8 clocks",
                               "HOLD: second cmp pulse ending 100 ns before the clock edge after the trip",
                               "HOLD: second cmp pulse from 5 ns after the clock edge after the trip"};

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
    return {pd_n, az, az_cmp, sel_in, boost, pre, plate_zero, plate_low, plate_high, plate_ref, clamp,
            valid, over, code} ===
           {1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 8'd0};
  endfunction

  // Icarus gets $onehot of a concatenation wrong, so the four states are listed
  function automatic bit plate_one_hot();
    logic [3:0] plates;
    plates = {plate_zero, plate_low, plate_high, plate_ref};
    return plates === 4'b1000 || plates === 4'b0100 || plates === 4'b0010 || plates === 4'b0001;
  endfunction

  // de-integration as the outputs show it, from the fall of sel_in to the
  // rise of az_cmp (edges, so that no zero-width glitch between two outputs
  // that change on one clock edge can start it)
  bit deint_phase = 1'b0;

  always @(negedge sel_in) deint_phase = en === 1'b1 && pd_n === 1'b1;
  always @(posedge az_cmp or negedge en) deint_phase = 1'b0;

  // vo1 model
  // vo1 is in units of one de-integration clock above the auto-zero level.
  // The input adds level_in while selected and each plate level adds its
  // own step, so a wrong plate or input selection moves the code.
  real  vo1      = 0.0;
  real  level_in = 0.0;
  logic tripped;

  always #(STEP) begin
    if (az === 1'b1)
      vo1 = 0.0;
    else
      vo1 += ((sel_in === 1'b1 ? level_in : 0.0) +
              (plate_low === 1'b1 ? LADDER : 0.0) -
              (plate_high === 1'b1 ? LADDER : 0.0) -
              (plate_ref === 1'b1 ? 1.0 : 0.0)) * STEP / PERIOD;
    tripped = vo1 < 0.0;
  end

  // comparator model
  real  comparator_delay = 100.0;
  real  parking_delay    = 200.0;
  logic decided          = 1'b0;
  logic flipped          = 1'b0;
  logic parked           = 1'b1;
  logic glitching        = 1'b0;
  wire  park             = clamp === 1'b1 || az_cmp === 1'b1 || pd_n !== 1'b1;

  always @(tripped or flipped) decided <= #(comparator_delay) tripped & ~flipped;

  // park is rechecked after a picosecond to ride over delta glitches where
  // clamp falls and az_cmp rises on one clock edge
  always @(posedge park) parked <= #(parking_delay) 1'b1;
  always @(negedge park) begin
    #0.001;
    if (!park)
      parked = 1'b0;
  end

  assign cmp_model = decided & ~parked | glitching;

  // clock edges since en rose
  int  edges     = 0;
  real edge_time = 0.0;

  always @(posedge clk) begin
    edges     = en ? edges + 1 : 0;
    edge_time = $realtime;
  end

  // frame selection
  int frame = -1;

  always @(posedge sel_in) begin
    frame++;
    if (frame < FRAMES) begin
      level_in         = trip[frame] / 64.0;
      comparator_delay = delay[frame];
      parking_delay    = parking[frame];
    end
  end

  // cmp falling again during HOLD
  always @(posedge deint_phase)
    if (frame >= 0 && frame < FRAMES && flip_at[frame] >= 0.0) begin
      #(flip_at[frame] * PERIOD);
      flipped = 1'b1;
    end

  // second cmp pulse of 100 ns, placed from the clock edge after the trip
  int glitches       = 0;
  int glitched_frame = -1;

  always @(posedge clamp)
    if (deint_phase && frame >= 0 && frame < FRAMES && glitch[frame] != NONE && frame != glitched_frame) begin
      real start;
      glitched_frame = frame;
      start = edge_time + PERIOD + (glitch[frame] == BEFORE ? -200.0 : 5.0);
      if (start > $realtime) begin
        #(start - $realtime);
        check(cmp === 1'b0 && clamp === 1'b1, $sformatf("bench: cmp not parked before the second pulse, frame %0d", frame));
        glitching = 1'b1;
        #100.0;
        glitching = 1'b0;
        glitches++;
      end
    end

  // exact timing of pd_n and valid
  always @(posedge pd_n)
    check(edges == 2, $sformatf("reset release: pd_n rose at edge %0d, not 2 after en", edges));

  always @(posedge valid)
    check(edges == first_valid, $sformatf("valid rose at edge %0d, not %0d after en", edges, first_valid));

  // plates follow cmp without a clock
  always @(posedge cmp)
    if (en && deint_phase) begin
      #0.001;
      check(!plate_ref && plate_zero && clamp, "plate_ref, plate_zero or clamp did not follow cmp");
    end

  // plates one-hot after every change
  always @(plate_zero or plate_low or plate_high or plate_ref) begin
    #0.001;
    if (en !== 1'bx)
      check(plate_one_hot(), $sformatf("plates not one-hot: zero %b low %b high %b ref %b",
                                       plate_zero, plate_low, plate_high, plate_ref));
  end

  // clamp rises only on a trip, parks cmp, and holds to the end of
  // de-integration whatever cmp does
  always @(posedge clamp) begin
    #0.001;
    check(cmp === 1'b1 && deint_phase, "clamp rose without a trip in de-integration");
    if (parking_delay < PERIOD) begin
      #(parking_delay);
      check(cmp === 1'b0, "bench: cmp was not parked low after clamp rose");
    end
  end

  always @(negedge clamp) begin
    #0.001;
    check(az_cmp === 1'b1, "clamp fell before the end of de-integration");
  end

  // HOLD latch: from the first trip to the end of de-integration the plate
  // stays at zero, whatever cmp does afterwards
  bit trip_seen   = 1'b0;
  bit hold_broken = 1'b0;

  always @(posedge deint_phase) trip_seen = cmp === 1'b1;
  always @(negedge deint_phase) trip_seen = 1'b0;
  always @(posedge cmp) if (deint_phase) trip_seen = 1'b1;

  always @(posedge plate_ref or negedge plate_zero)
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
    end else if (c < powerup) begin
      check(pd_n && az_cmp && !sel_in && !clamp && !valid, $sformatf("power-up step %0d", c));
      check(plate_zero && !plate_low && !plate_high && !plate_ref, $sformatf("plates at power-up step %0d", c));
      check(pre == (c < 64), $sformatf("pre at power-up step %0d", c));
      check(boost == (c < 128), $sformatf("boost at power-up step %0d", c));
      check(az == (c < powerup - 2), $sformatf("az at power-up step %0d", c));
      check(code === 8'd0 && over === 1'b0, $sformatf("code or over unknown or set at power-up step %0d", c));
    end else begin
      f = (c - powerup) / 512;
      s = (c - powerup) % 512;
      check(pd_n && !pre, $sformatf("pd_n/pre in frame %0d step %0d", f, s));
      check(plate_one_hot(), $sformatf("plates not one-hot in frame %0d step %0d", f, s));
      check(sel_in == (s >= 64 && s < 128), $sformatf("sel_in in frame %0d step %0d", f, s));
      check(plate_low == (s < 64), $sformatf("plate_low in frame %0d step %0d", f, s));
      check(plate_high == (s >= 64 && s < 128), $sformatf("plate_high in frame %0d step %0d", f, s));
      if (s >= 128 && s < 384)
        check(clamp == plate_zero, $sformatf("clamp and plate_zero differ in frame %0d step %0d", f, s));
      else
        check(!plate_ref && !clamp, $sformatf("plate_ref or clamp in frame %0d step %0d", f, s));
      // a frame that reads 0 starts its auto-zero in HOLD, within a few clocks
      // of the count window's start
      if (f < FRAMES && expected[f] == 0) begin
        if (s < 128 || s >= 136)
          check(az == (s >= 136 && s < 510), $sformatf("early az in frame %0d step %0d", f, s));
      end else if (f < FRAMES) begin
        check(az == (s >= 384 && s < 510), $sformatf("az in frame %0d step %0d", f, s));
      end else if (s < 128 || s >= 384) begin
        check(az == (s >= 384 && s < 510), $sformatf("az in frame %0d step %0d", f, s));
      end
      check(az_cmp == (s >= 384), $sformatf("az_cmp in frame %0d step %0d", f, s));
      check(!boost, $sformatf("boost in frame %0d step %0d", f, s));
      check(valid == (f > 0 || s >= 385), $sformatf("valid in frame %0d step %0d", f, s));
      check((^{code, over}) !== 1'bx, $sformatf("code or over unknown in frame %0d step %0d", f, s));
      check(over == (code == 8'd255), $sformatf("code %0d with over %0b in frame %0d step %0d", code, over, f, s));

      // per-frame code and plates
      if (f < FRAMES) begin
        if (s == 128 && trip[f] > 1.0)
          check(plate_ref && !clamp, $sformatf("plate_ref at de-integration start, frame %0d (%s)", f, name[f]));
        if (s >= 128 && s < 384 && expected[f] < 255 && s - 128 >= expected[f] + 1)
          check(plate_zero && clamp, $sformatf("plate not at zero in HOLD, frame %0d (%s) step %0d", f, name[f], s));
        if (flip_at[f] >= 0.0 && s == 383)
          check(!cmp, $sformatf("bench: cmp did not fall again during HOLD, frame %0d", f));
        if (s == 384) begin
          flipped = 1'b0;
          check(!hold_broken, $sformatf("HOLD latch released: the plate left zero after the first trip, frame %0d (%s)", f, name[f]));
          hold_broken = 1'b0;
        end
        if (s == 385) begin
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
    check(glitches == 2, $sformatf("bench: %0d of 2 second cmp pulses placed", glitches));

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

    // power-down in HOLD
    wait (deint_phase && clamp);
    #(PERIOD * 0.4);
    en = 1'b0;
    #0.001;
    check(power_down_values(), "reset: outputs not at power-down values when en fell in HOLD");
    #(PERIOD * 4.0);

    // restart, en rising 1 ns after a clock edge, to the first code
    @(posedge clk);
    #1.0;
    frame = -1;
    en = 1'b1;
    wait (frame == 1);
    @(posedge az_cmp);
    #(PERIOD * 2.0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0)
      $stop(0);
    $finish(0);
  end

endmodule
