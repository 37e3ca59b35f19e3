`timescale 1ns/1ps

module logmap_model_tb;

  localparam real PERIOD = 6250.0;
  localparam int  FRAME  = 512;
  localparam int  SWEEP  = 31;
  localparam int  RANDOM = 24;

  // kinds of frame
  localparam int IN_RANGE = 0;
  localparam int UNDER    = 1;
  localparam int OVER     = 2;

  real        vdda  = 1.8;
  real        vddd  = 1.8;
  real        vss   = 0.0;
  real        iin   = 11.1e-9;
  real        iref  = 250e-12;
  real        ibias = 10e-9;
  logic       clk   = 1'b0;
  logic       en    = 1'bx;
  logic [7:0] code;
  logic       valid, over;

  logmap_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int powerup;
  int first_valid;

  initial begin
    powerup     = dut.sequencer.POWERUP;
    first_valid = 2 + powerup + 385;
  end

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  function automatic bit power_down_values();
    return {dut.sequencer.pd_n, dut.sequencer.az, dut.sequencer.az_cmp, dut.sequencer.sel_in,
            dut.sequencer.boost, dut.sequencer.pre, dut.sequencer.plate_zero, dut.sequencer.plate_low,
            dut.sequencer.plate_high, dut.sequencer.plate_ref, dut.sequencer.clamp, valid, over, code} ===
           {1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 8'd0};
  endfunction

  function automatic string outputs();
    return $sformatf("pd_n %b az %b az_cmp %b sel_in %b boost %b pre %b plates %b%b%b%b clamp %b valid %b over %b code %0d",
                     dut.sequencer.pd_n, dut.sequencer.az, dut.sequencer.az_cmp, dut.sequencer.sel_in,
                     dut.sequencer.boost, dut.sequencer.pre, dut.sequencer.plate_zero, dut.sequencer.plate_low,
                     dut.sequencer.plate_high, dut.sequencer.plate_ref, dut.sequencer.clamp, valid, over, code);
  endfunction

  // Icarus gets $onehot of a concatenation wrong, so the four states are listed
  function automatic bit plate_one_hot();
    logic [3:0] plates;
    plates = {dut.sequencer.plate_zero, dut.sequencer.plate_low, dut.sequencer.plate_high, dut.sequencer.plate_ref};
    return plates === 4'b1000 || plates === 4'b0100 || plates === 4'b0010 || plates === 4'b0001;
  endfunction

  // clock edges since en rose, and the power-up or frame step that each starts
  int  edges     = 0;
  int  frame     = -1;
  int  step      = -1;
  real edge_time = 0.0;

  // first rise of the model's cmp in each de-integration, in de-integration
  // clocks, or -1 for none
  int  trip_clock   = -1;
  bit  trip_at_edge = 1'b0;
  bit  forcing      = 1'b0;
  event tripped;

  always @(posedge clk) begin
    edges     = en === 1'b1 ? edges + 1 : 0;
    edge_time = $realtime;
    if (edges - 2 < powerup) begin
      frame = -1;
      step  = -1;
    end else begin
      frame = (edges - 2 - powerup) / FRAME;
      step  = (edges - 2 - powerup) % FRAME;
    end
    if (step == 128) begin
      trip_clock   = dut.cmp === 1'b1 ? 0 : -1;
      trip_at_edge = 1'b0;
    end
  end

  // A rise in the same time step as a clock edge may be sampled by that edge
  // or by the next one, so either of the two codes is correct then.
  always @(posedge dut.cmp)
    if (en === 1'b1 && !forcing && step >= 128 && step < 384 && trip_clock < 0) begin
      trip_clock   = step - 128;
      trip_at_edge = $realtime == edge_time;
      -> tripped;
    end

  // cmp pulses in HOLD, forced after the latch, glitch_delay clocks after the
  // trip or, with from_edge, glitch_edge ns from the clock edge after it
  real glitch_delay = -1.0;
  real glitch_edge  = 0.0;
  bit  from_edge    = 1'b0;
  real glitch_width = 0.0;
  int  glitches     = 0;

  always @(tripped)
    if (glitch_delay >= 0.0 || from_edge) begin
      real start;
      start = from_edge ? edge_time + PERIOD + glitch_edge : $realtime + glitch_delay * PERIOD;
      if (start < $realtime)
        start = -1.0;
      else
        #(start - $realtime);
      if (en === 1'b1 && step >= 128 && step < 384 && start >= 0.0) begin
        check(dut.cmp === 1'b0, $sformatf("bench: cmp not parked when the HOLD pulse starts, frame %0d step %0d", frame, step));
        forcing = 1'b1;
        force dut.cmp = 1'b1;
        #(glitch_width);
        force dut.cmp = 1'b0;
        #1.0;
        release dut.cmp;
        forcing = 1'b0;
        glitches++;
      end
    end

  // frame record
  real   next_current = 0.0;
  int    next_kind    = IN_RANGE;
  string next_name    = "";
  real   frame_current;
  int    frame_kind;
  string frame_name;
  real   sweep_current  [SWEEP];
  int    sweep_code     [SWEEP];
  real   random_current [RANDOM];
  int    random_code    [RANDOM];
  int    swept          = -1;
  int    drawn          = -1;
  int    codes          = 0;
  event  loaded;

  // exact timing of pd_n, valid and code
  always @(posedge dut.sequencer.pd_n)
    check(edges == 2, $sformatf("pd_n rose at edge %0d, not 2 after en", edges));

  always @(posedge valid)
    check(edges == first_valid, $sformatf("valid rose at edge %0d, not %0d after en", edges, first_valid));

  always @(code or over or valid)
    if (en === 1'b1)
      check(step == 385 && $realtime - edge_time < 0.1 * PERIOD,
            $sformatf("code, over or valid changed at frame %0d step %0d, not one clock into auto-zero", frame, step));

  // plates follow cmp without a clock
  always @(posedge dut.cmp)
    if (en === 1'b1 && !forcing && step >= 128 && step < 384) begin
      #0.001;
      check(!dut.sequencer.plate_ref && dut.sequencer.plate_zero && dut.sequencer.clamp,
            "plate_ref, plate_zero or clamp did not follow cmp");
    end

  // clamp only on a trip, and to the end of de-integration
  always @(posedge dut.sequencer.clamp) begin
    #0.001;
    check(dut.cmp === 1'b1 && step >= 128 && step < 384, "clamp rose without a trip in de-integration");
  end

  always @(negedge dut.sequencer.clamp) begin
    #0.001;
    check(dut.sequencer.az_cmp === 1'b1, "clamp fell before the end of de-integration");
  end

  // windows, codes and timing, sampled mid-clock
  always @(negedge clk) begin
    int c, s, f, expected;
    bit early;
    c = edges - 2;
    if (en !== 1'b1) begin
      check(power_down_values(), {"outputs not at power-down values with en low: ", outputs()});
    end else if (c < 0) begin
      check(power_down_values(), $sformatf("outputs moved at edge %0d, before the 2-clock synchroniser", edges));
    end else if (c < powerup) begin
      check(dut.sequencer.pd_n && dut.sequencer.az_cmp && !dut.sequencer.sel_in && !dut.sequencer.clamp && !valid,
            $sformatf("power-up step %0d", c));
      check(dut.sequencer.plate_zero && !dut.sequencer.plate_low && !dut.sequencer.plate_high && !dut.sequencer.plate_ref,
            $sformatf("plates at power-up step %0d", c));
      check(dut.sequencer.pre == (c < 64), $sformatf("pre at power-up step %0d", c));
      check(dut.sequencer.boost == (c < 128), $sformatf("boost at power-up step %0d", c));
      check(dut.sequencer.az == (c < powerup - 2), $sformatf("az at power-up step %0d", c));
      check(code === 8'd0 && over === 1'b0, $sformatf("code or over unknown or set at power-up step %0d", c));
    end else begin
      f = frame;
      s = step;
      check(dut.sequencer.pd_n && !dut.sequencer.pre && !dut.sequencer.boost, $sformatf("pd_n, pre or boost in frame %0d step %0d", f, s));
      check(plate_one_hot(), $sformatf("plates not one-hot in frame %0d step %0d", f, s));
      check(dut.sequencer.sel_in == (s >= 64 && s < 128), $sformatf("sel_in in frame %0d step %0d", f, s));
      check(dut.sequencer.plate_low == (s < 64), $sformatf("plate_low in frame %0d step %0d", f, s));
      check(dut.sequencer.plate_high == (s >= 64 && s < 128), $sformatf("plate_high in frame %0d step %0d", f, s));
      check(dut.sequencer.az_cmp == (s >= 384), $sformatf("az_cmp in frame %0d step %0d", f, s));
      check(valid == (f > 0 || s >= 385), $sformatf("valid in frame %0d step %0d", f, s));
      check((^{code, over}) !== 1'bx, $sformatf("code or over unknown in frame %0d step %0d", f, s));
      check(over == (code == 8'd255), $sformatf("code %0d with over %0b in frame %0d step %0d", code, over, f, s));
      check(code === dut.sequencer.code, $sformatf("model code %0d is not the sequencer's %0d", code, dut.sequencer.code));

      // plates in de-integration: reference until the trip, zero from the
      // clock after it to the end
      if (s >= 128 && s < 384) begin
        check(dut.sequencer.clamp == dut.sequencer.plate_zero, $sformatf("clamp and plate_zero differ in frame %0d step %0d", f, s));
        if (trip_clock >= 0 && s - 128 > trip_clock)
          check(dut.sequencer.plate_zero && dut.sequencer.clamp, $sformatf("plate left zero in HOLD, frame %0d step %0d", f, s));
        if (trip_clock < 0)
          check(dut.sequencer.plate_ref, $sformatf("plate_ref low before a trip, frame %0d step %0d", f, s));
      end else begin
        check(!dut.sequencer.plate_ref && !dut.sequencer.clamp, $sformatf("plate_ref or clamp in frame %0d step %0d", f, s));
      end

      // a frame that reads 0 starts its auto-zero in HOLD, within a few
      // clocks of the count window's start
      early = trip_clock == 0 && !trip_at_edge;
      if (s < 128 || s >= 384 || trip_clock > 1 || trip_clock < 0 && s >= 136)
        check(dut.sequencer.az == (s >= 384 && s < 510), $sformatf("az in frame %0d step %0d", f, s));
      else if (early && s >= 136)
        check(dut.sequencer.az, $sformatf("early az in frame %0d step %0d", f, s));

      if (s == 100) begin
        frame_current = iin;
        frame_kind    = next_kind;
        frame_name    = next_name;
      end

      // code against the count of de-integration clocks before cmp rose
      if (s == 385) begin
        expected = trip_clock < 0 ? 255 : trip_clock;
        check(code == expected || trip_at_edge && (code == expected - 1 || code == expected + 1),
              $sformatf("%s, %.4g A: code %0d, but cmp rose in de-integration clock %0d", frame_name, frame_current,
                        code, trip_clock));
        case (frame_kind)
          IN_RANGE: check(code > 0 && code < 255 && !over, $sformatf("%s, %.4g A: code %0d over %0b in range", frame_name, frame_current, code, over));
          UNDER:    check(code == 0 && !over, $sformatf("%s, %.4g A: code %0d below range", frame_name, frame_current, code));
          OVER:     check(code == 255 && over, $sformatf("%s, %.4g A: code %0d over %0b above range", frame_name, frame_current, code, over));
        endcase
        if (swept >= 0 && swept < SWEEP) begin
          sweep_current[swept] = frame_current;
          sweep_code[swept]    = code;
        end
        if (drawn >= 0 && drawn < RANDOM) begin
          random_current[drawn] = frame_current;
          random_code[drawn]    = code;
        end
        $display("code %3d at %.4e A, cmp in clock %0d, %s", code, frame_current, trip_clock, frame_name);
        codes++;
        -> loaded;
      end
    end
  end

  // next frame's current, set in auto-zero or power-up, then its code
  task automatic convert(input real current, input int kind, input string what);
    iin       = current;
    next_kind = kind;
    next_name = what;
    @(loaded);
  endtask

  task automatic wake(input real phase);
    @(posedge clk);
    #(phase);
    en = 1'b1;
  endtask

  // en falls a tenth of a clock after the caller's edge, clear of the
  // mid-clock checks
  task automatic power_down(input string where);
    #(PERIOD * 0.1);
    en = 1'b0;
    #0.001;
    check(power_down_values(), $sformatf("outputs not at power-down values at once when en fell %s: %s", where, outputs()));
    #(PERIOD * 4.0);
    check(power_down_values(), $sformatf("outputs not at power-down values 4 clocks after en fell %s: %s", where, outputs()));
  endtask

  initial begin
    int seed;
    real current;
    bit woke;
    seed = 7;
    $timeformat(-6, 3, " us", 0);

    // en unknown while the supplies ramp, then held low
    #10.0;
    en = 1'b0;
    #1.0;
    check(power_down_values(), "outputs not at power-down values after en fell, no clock edge");
    repeat (4) @(posedge clk);

    // an en pulse shorter than the synchroniser must not wake the converter
    woke = 1'b0;
    wake(PERIOD * 0.8);
    @(posedge clk);
    #(PERIOD * 0.3);
    en = 1'b0;
    fork : pulse
      @(posedge dut.sequencer.pd_n) woke = 1'b1;
      #(PERIOD * 4.0);
    join_any
    disable pulse;
    check(!woke, "a one-clock en pulse woke the converter");

    // wake with en rising mid-clock, then directed currents over the range
    iin = 350e-12;
    wake(PERIOD * 0.8);
    for (int i = 0; i < SWEEP; i++) begin
      swept = i;
      convert(350e-12 * 10.0 ** (3.0 * i / (SWEEP - 1)), IN_RANGE, $sformatf("sweep %0d", i));
    end
    swept = -1;

    // ends of the range and beyond
    convert(100e-12, UNDER, "below range");
    convert(350e-9, IN_RANGE, "full scale after below range");
    convert(5e-6, OVER, "above range");
    convert(5e-6, OVER, "above range, second frame");
    convert(350e-12, IN_RANGE, "350 pA after above range");
    convert(11.1e-9, IN_RANGE, "mid range");

    // cmp rising again in HOLD after the latch
    glitch_width = 200.0;
    glitch_delay = 1.5;
    convert(11.1e-9, IN_RANGE, "HOLD: cmp pulse 1.5 clocks after the trip");
    glitch_delay = -1.0;
    from_edge    = 1'b1;
    glitch_width = 100.0;
    glitch_edge  = -300.0;
    convert(62.2e-9, IN_RANGE, "HOLD: cmp pulse ending 200 ns before the clock edge after the trip");
    glitch_edge  = 5.0;
    convert(62.2e-9, IN_RANGE, "HOLD: cmp pulse from 5 ns after the clock edge after the trip");
    from_edge    = 1'b0;
    glitch_width = 1.0;
    glitch_delay = 40.0;
    convert(1.97e-9, IN_RANGE, "HOLD: 1 ns cmp pulse 40 clocks after the trip");
    glitch_width = 2.0 * PERIOD;
    glitch_delay = 10.5;
    convert(350e-9, IN_RANGE, "HOLD: cmp high for two clocks, 10.5 clocks after the trip");
    glitch_delay = -1.0;
    convert(11.1e-9, IN_RANGE, "after the HOLD pulses");
    check(glitches == 5, $sformatf("bench: %0d of 5 cmp pulses forced in HOLD", glitches));

    // random currents, uniform in ln(current)
    for (int i = 0; i < RANDOM; i++) begin
      drawn   = i;
      current = 350e-12 * 10.0 ** (3.0 * ($unsigned($random(seed)) / 4294967296.0));
      convert(current, IN_RANGE, $sformatf("random %0d", i));
    end
    drawn = -1;

    // en dropped in integration, wake with en rising 1 ns before a clock edge
    repeat (FRAME) if (step != 100) @(negedge clk);
    check(step == 100, "bench: no integration step to drop en in");
    power_down("in integration");
    iin = 1.97e-9;
    wake(PERIOD - 1.0);
    convert(1.97e-9, IN_RANGE, "first code after a wake from integration");
    convert(1.97e-9, IN_RANGE, "second code after a wake from integration");

    // en dropped in HOLD, wake with en rising 1 ns after a clock edge
    repeat (2 * FRAME) if (!(step >= 128 && step < 384 && dut.sequencer.clamp === 1'b1)) @(negedge clk);
    check(step >= 128 && step < 384 && dut.sequencer.clamp === 1'b1, "bench: no HOLD to drop en in");
    #(PERIOD * 0.4);
    power_down("in HOLD");
    iin = 62.2e-9;
    wake(1.0);
    convert(62.2e-9, IN_RANGE, "first code after a wake from HOLD");

    // en dropped just after a code loads, and in power-up
    #(PERIOD * 0.2);
    check(code != 8'd0 && valid, "bench: no code to clear");
    power_down("just after a code loaded");
    iin = 350e-9;
    wake(PERIOD * 0.25);
    repeat (FRAME) if (edges != 300) @(negedge clk);
    check(edges == 300 && step == -1, "bench: no power-up step to drop en in");
    power_down("in power-up");
    wake(PERIOD * 0.5);
    convert(350e-9, IN_RANGE, "first code after a wake from power-up");
    convert(350e-12, IN_RANGE, "350 pA after full scale");

    // codes rise with current
    for (int i = 1; i < SWEEP; i++)
      check(sweep_code[i] > sweep_code[i - 1], $sformatf("sweep: %0d at %.4g A after %0d at %.4g A", sweep_code[i],
                                                       sweep_current[i], sweep_code[i - 1], sweep_current[i - 1]));
    for (int i = 0; i < RANDOM; i++)
      for (int j = 0; j < RANDOM; j++)
        if (random_current[j] > 1.5 * random_current[i])
          check(random_code[j] > random_code[i], $sformatf("random: %0d at %.4g A against %0d at %.4g A", random_code[j],
                                                          random_current[j], random_code[i], random_current[i]));

    $display("codes = %0d", codes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
