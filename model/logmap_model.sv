`timescale 1ns/1ps

module logmap_model (
  input  real        vdda, vddd, vss,
  input  real        iin, iref, ibias,
  input  logic       clk, en,
  output logic [7:0] code,
  output logic       valid, over
);

  localparam int HOLD_CLOCKS = 2;
  localparam int HALF_CLOCKS = 64;
  localparam int REF_CLOCKS = 255;
  localparam int MAX_CLOCK_NS = 100000;
  localparam int AUTOZERO_STRIDE = 4;

  // cmp falls this long after the clamp or az_cmp, well inside a clock; no code depends on it
  localparam real RELEASE_NS = 100.0;

  logic cmp;
  logic az, az_cmp, sel_in, pd_n, boost, pre, plate_zero, plate_low, plate_high, plate_ref, clamp;

  logmap_sequencer sequencer (
    .clk, .en, .cmp,
    .az, .az_cmp, .sel_in, .pd_n, .boost, .pre,
    .plate_zero, .plate_low, .plate_high, .plate_ref, .clamp,
    .code, .valid, .over
  );

  // parameters
  real vaz, c_integrate, c_az, c_vp, c_in_node, c_ref_node, tau_gm, noise_rms, noise_cmp_rms, full_vd;
  real vbe_ln_start, vbe_ln_step, u_start, u_step;
  real vbe[], common[], swing[], curve[], delay_slope[], delay_time[];
  real hold_first[], low_first[], high_first[], ref_first[];
  real hold_steady[], low_steady[], high_steady[], ref_steady[];
  real hold_first_full[], low_first_full[], high_first_full[], ref_first_full[];
  real hold_steady_full[], low_steady_full[], high_steady_full[], ref_steady_full[];
  int  u_count, swing_count, common_count;

  function automatic void fail(input string what);
    $fatal(1, "logmap_model: %s", what);
  endfunction

  real values[];

  task automatic read_table(input int fd, input string name);
    int count, status;
    real value;
    status = $fscanf(fd, "%d", count);
    if (status != 1 || count < 1 || count > 100000)
      fail($sformatf("parameter %s has no valid count", name));
    values = new[count];
    for (int index = 0; index < count; index++) begin
      status = $fscanf(fd, "%f", value);
      if (status != 1 || value != value)
        fail($sformatf("parameter %s: value %0d is not a number", name, index));
      values[index] = value;
    end
  endtask

  task automatic read_parameters(input string file);
    int fd, status;
    string name, rest;
    real value;
    string seen[$];
    string required[$] = '{"vaz", "c_integrate", "c_az", "c_vp", "c_in_node", "c_ref_node", "tau_gm",
                           "noise_rms", "noise_cmp_rms", "full_vd", "vbe_ln_start", "vbe_ln_step", "vbe",
                           "u_start", "u_step", "common", "swing", "curve", "delay_slope", "delay_time",
                           "hold_first", "low_first", "high_first", "ref_first",
                           "hold_steady", "low_steady", "high_steady", "ref_steady",
                           "hold_first_full", "low_first_full", "high_first_full", "ref_first_full",
                           "hold_steady_full", "low_steady_full", "high_steady_full", "ref_steady_full"};

    fd = $fopen(file, "r");
    if (fd == 0)
      fail({"cannot open parameter file ", file});
    forever begin
      status = $fscanf(fd, "%s", name);
      if (status != 1)
        break;
      if (name.substr(0, 0) == "#") begin
        status = $fgets(rest, fd);
        continue;
      end
      foreach (seen[index])
        if (seen[index] == name)
          fail({"parameter ", name, " is given twice"});
      seen.push_back(name);

      // names are matched by if and not by case, because Icarus 13 matches every
      // string to the first item of a case on a string
      if (name == "vbe") begin
        read_table(fd, name);
        vbe = new[values.size()](values);
      end
      else if (name == "common") begin
        read_table(fd, name);
        common = new[values.size()](values);
      end
      else if (name == "swing") begin
        read_table(fd, name);
        swing = new[values.size()](values);
      end
      else if (name == "curve") begin
        read_table(fd, name);
        curve = new[values.size()](values);
      end
      else if (name == "delay_slope") begin
        read_table(fd, name);
        delay_slope = new[values.size()](values);
      end
      else if (name == "delay_time") begin
        read_table(fd, name);
        delay_time = new[values.size()](values);
      end
      else if (name == "hold_first") begin
        read_table(fd, name);
        hold_first = new[values.size()](values);
      end
      else if (name == "low_first") begin
        read_table(fd, name);
        low_first = new[values.size()](values);
      end
      else if (name == "high_first") begin
        read_table(fd, name);
        high_first = new[values.size()](values);
      end
      else if (name == "ref_first") begin
        read_table(fd, name);
        ref_first = new[values.size()](values);
      end
      else if (name == "hold_steady") begin
        read_table(fd, name);
        hold_steady = new[values.size()](values);
      end
      else if (name == "low_steady") begin
        read_table(fd, name);
        low_steady = new[values.size()](values);
      end
      else if (name == "high_steady") begin
        read_table(fd, name);
        high_steady = new[values.size()](values);
      end
      else if (name == "ref_steady") begin
        read_table(fd, name);
        ref_steady = new[values.size()](values);
      end
      else if (name == "hold_first_full") begin
        read_table(fd, name);
        hold_first_full = new[values.size()](values);
      end
      else if (name == "hold_steady_full") begin
        read_table(fd, name);
        hold_steady_full = new[values.size()](values);
      end
      else if (name == "low_first_full") begin
        read_table(fd, name);
        low_first_full = new[values.size()](values);
      end
      else if (name == "low_steady_full") begin
        read_table(fd, name);
        low_steady_full = new[values.size()](values);
      end
      else if (name == "high_first_full") begin
        read_table(fd, name);
        high_first_full = new[values.size()](values);
      end
      else if (name == "high_steady_full") begin
        read_table(fd, name);
        high_steady_full = new[values.size()](values);
      end
      else if (name == "ref_first_full") begin
        read_table(fd, name);
        ref_first_full = new[values.size()](values);
      end
      else if (name == "ref_steady_full") begin
        read_table(fd, name);
        ref_steady_full = new[values.size()](values);
      end
      else begin
        status = $fscanf(fd, "%f", value);
        if (status != 1 || value != value)
          fail({"parameter ", name, " is not a number"});
        if (name == "vaz") vaz = value;
        else if (name == "c_integrate") c_integrate = value;
        else if (name == "c_az") c_az = value;
        else if (name == "c_vp") c_vp = value;
        else if (name == "c_in_node") c_in_node = value;
        else if (name == "c_ref_node") c_ref_node = value;
        else if (name == "tau_gm") tau_gm = value;
        else if (name == "noise_rms") noise_rms = value;
        else if (name == "noise_cmp_rms") noise_cmp_rms = value;
        else if (name == "full_vd") full_vd = value;
        else if (name == "vbe_ln_start") vbe_ln_start = value;
        else if (name == "vbe_ln_step") vbe_ln_step = value;
        else if (name == "u_start") u_start = value;
        else if (name == "u_step") u_step = value;
        else fail({"unknown parameter ", name});
      end
    end
    $fclose(fd);

    foreach (required[index]) begin
      bit found = 0;
      foreach (seen[other])
        if (seen[other] == required[index])
          found = 1;
      if (!found)
        fail({"parameter ", required[index], " is missing"});
    end

    // sizes and ranges
    if (c_integrate <= 0 || c_az <= 0 || c_vp < 0 || c_in_node <= 0 || c_ref_node <= 0)
      fail("capacitances must be positive");
    if (tau_gm < 0 || noise_rms < 0 || noise_cmp_rms < 0 || vbe_ln_step <= 0 || u_step <= 0)
      fail("tau_gm, the noise and the grid steps must not be negative");
    if (full_vd <= 0)
      fail("full_vd must be positive");
    if (vbe.size() < 2)
      fail("vbe needs two points or more");
    for (int index = 1; index < vbe.size(); index++)
      if (vbe[index] <= vbe[index - 1])
        fail("vbe must rise with current");
    for (int index = 1; index < swing.size(); index++)
      if (swing[index] <= swing[index - 1])
        fail("swing must rise");
    for (int index = 1; index < common.size(); index++)
      if (common[index] <= common[index - 1])
        fail("common must rise");
    swing_count = swing.size();
    common_count = common.size();
    if (common_count < 2 || swing_count < 2 || curve.size() % (swing_count * common_count) != 0 ||
        curve.size() / (swing_count * common_count) < 2)
      fail("curve must hold two levels or more of common and of swing, and a row of two points or more for each");
    u_count = curve.size() / (swing_count * common_count);
    if (delay_slope.size() != delay_time.size() || delay_slope.size() < 1)
      fail("delay_slope and delay_time must have the same length");
    for (int index = 0; index < delay_slope.size(); index++)
      if (delay_slope[index] <= 0 || index > 0 && delay_slope[index] <= delay_slope[index - 1])
        fail("delay_slope must be positive and rise");
    if (hold_first.size() != HOLD_CLOCKS || hold_steady.size() != HOLD_CLOCKS)
      fail("hold tables need 2 clocks");
    if (low_first.size() != HALF_CLOCKS || low_steady.size() != HALF_CLOCKS ||
        high_first.size() != HALF_CLOCKS || high_steady.size() != HALF_CLOCKS)
      fail("low and high tables need 64 clocks");
    if (ref_first.size() != REF_CLOCKS || ref_steady.size() != REF_CLOCKS)
      fail("ref tables need 255 clocks");
    if (hold_first_full.size() != HOLD_CLOCKS || hold_steady_full.size() != HOLD_CLOCKS ||
        low_first_full.size() != HALF_CLOCKS || low_steady_full.size() != HALF_CLOCKS ||
        high_first_full.size() != HALF_CLOCKS || high_steady_full.size() != HALF_CLOCKS ||
        ref_first_full.size() != REF_CLOCKS || ref_steady_full.size() != REF_CLOCKS)
      fail("full-scale step tables need 2, 64, 64 and 255 clocks");
  endtask

  // diode
  function automatic real diode_volts(input real amps);
    real position;
    int index;
    if (!(amps > 0))
      fail("diode currents must be positive");
    position = ($ln(amps) - vbe_ln_start) / vbe_ln_step;
    index = $floor(position);
    if (index < 0) index = 0;
    if (index > vbe.size() - 2) index = vbe.size() - 2;
    return vbe[index] + (position - index) * (vbe[index + 1] - vbe[index]);
  endfunction

  function automatic real diode_slope(input real amps);
    int index;
    index = $floor(($ln(amps) - vbe_ln_start) / vbe_ln_step);
    if (index < 0) index = 0;
    if (index > vbe.size() - 2) index = vbe.size() - 2;
    return (vbe[index + 1] - vbe[index]) / vbe_ln_step;
  endfunction

  // a diode node fed by its current, offset away from its level, time_s later
  function real relax(input real offset, input real slope, input real tau, input real time_s);
    if (offset < 1e-9 && offset > -1e-9)
      return 0.0;
    return -slope * $ln(1.0 + ($exp(-offset / slope) - 1.0) * $exp(-time_s / tau));
  endfunction

  // transconductor
  int swing_index = 0;
  int common_index = 0;

  // look-ups outside the measured table, and the highest vo1 reached
  localparam real TABLE_MARGIN = 1e-6;
  int outside = 0;
  real peak_y = -1.0e9;
  // which of the table's inputs left it, and how far, for the bench's report
  int outside_u = 0, outside_swing = 0, outside_common = 0;
  real outside_u_low = 1.0e9, outside_u_high = -1.0e9;
  real outside_swing_high = -1.0e9, outside_common_low = 1.0e9, outside_common_high = -1.0e9;

  // bilinear in u and y on one level of common
  function real plane(input int level, input int index, input real position, input real share);
    real low, high, upper_low, upper_high;
    int base;
    base = (level * swing_count + swing_index) * u_count + index;
    low = curve[base];
    high = curve[base + 1];
    upper_low = curve[base + u_count];
    upper_high = curve[base + u_count + 1];
    low = low + position * (high - low);
    return low + share * (upper_low + position * (upper_high - upper_low) - low);
  endfunction

  // output current into vo1 at input u, y = vo1 - vaz and vp's level cm above vref
  function real output_current(input real u, input real y, input real cm);
    real position, share, weight, u_end;
    int index;
    u_end = u_start + (u_count - 1) * u_step;
    if (u < u_start - TABLE_MARGIN || u > u_end + TABLE_MARGIN ||
        y < swing[0] - TABLE_MARGIN || y > swing[swing_count - 1] + TABLE_MARGIN ||
        cm < common[0] - TABLE_MARGIN || cm > common[common_count - 1] + TABLE_MARGIN)
      outside++;
    if (u < u_start - TABLE_MARGIN || u > u_end + TABLE_MARGIN) begin
      outside_u++;
      if (u < outside_u_low) outside_u_low = u;
      if (u > outside_u_high) outside_u_high = u;
    end
    if (y < swing[0] - TABLE_MARGIN || y > swing[swing_count - 1] + TABLE_MARGIN) begin
      outside_swing++;
      if (y > outside_swing_high) outside_swing_high = y;
    end
    if (cm < common[0] - TABLE_MARGIN || cm > common[common_count - 1] + TABLE_MARGIN) begin
      outside_common++;
      if (cm < outside_common_low) outside_common_low = cm;
      if (cm > outside_common_high) outside_common_high = cm;
    end
    position = (u - u_start) / u_step;
    if (position < 0) position = 0;
    if (position > u_count - 1) position = u_count - 1;
    index = $floor(position);
    if (index > u_count - 2) index = u_count - 2;
    position = position - index;
    while (swing_index > 0 && y < swing[swing_index])
      swing_index--;
    while (swing_index < swing_count - 2 && y > swing[swing_index + 1])
      swing_index++;
    share = (y - swing[swing_index]) / (swing[swing_index + 1] - swing[swing_index]);
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    while (common_index > 0 && cm < common[common_index])
      common_index--;
    while (common_index < common_count - 2 && cm > common[common_index + 1])
      common_index++;
    weight = (cm - common[common_index]) / (common[common_index + 1] - common[common_index]);
    if (weight < 0) weight = 0;
    if (weight > 1) weight = 1;
    return (1.0 - weight) * plane(common_index, index, position, share)
           + weight * plane(common_index + 1, index, position, share);
  endfunction

  // comparator
  function real trip_delay(input real slope);
    real position;
    int index;
    if (delay_slope.size() == 1 || slope <= delay_slope[0])
      return delay_time[0];
    if (slope >= delay_slope[delay_slope.size() - 1])
      return delay_time[delay_slope.size() - 1];
    index = 0;
    while (slope > delay_slope[index + 1])
      index++;
    position = ($ln(slope) - $ln(delay_slope[index])) / ($ln(delay_slope[index + 1]) - $ln(delay_slope[index]));
    return delay_time[index] + position * (delay_time[index + 1] - delay_time[index]);
  endfunction

  int pending = 0;
  real pending_ns = -1.0;

  task automatic drive_cmp(input int id, input real wait_ns, input logic level);
    fork
      begin
        #(wait_ns);
        if (id == pending)
          cmp = level;
      end
    join_none
  endtask

  task schedule_cmp(input real at_ns, input logic level);
    pending++;
    pending_ns = level ? at_ns : -1.0;
    if (at_ns >= $realtime)
      drive_cmp(pending, at_ns - $realtime, level);
  endtask

  // analog state, volts relative to the auto-zero level
  real clock_ns = 6250.0;
  real last_clock_ns = -1.0;
  real vo1;
  real y, vm_held, current, offset_in, offset_ref, threshold;
  real last_ns, phase_ns, vd;
  real last_iin, last_iref, slope_in, slope_ref;
  int  frames, seed;
  logic [1:0] phase;
  logic was_az, was_sel, was_low, was_high, was_ref, was_az_cmp, was_enabled, was_on, hold_first_frame;

  localparam logic [1:0] HOLD = 2'd0, LOW = 2'd1, HIGH = 2'd2, REF = 2'd3;

  function real blend(input real base, input real full, input real scale);
    return base + scale * (full - base);
  endfunction

  // The tables are taken at equal currents and at 350 nA; between them the step is linear in V_d,
  // because the extra charge that the mux and the diode nodes move grows with V_d.
  function real delivered(input real mid_ns);
    int clock;
    bit first;
    real scale;
    clock = $floor((mid_ns - phase_ns) / clock_ns);
    if (clock < 0) clock = 0;
    first = frames <= 1;
    scale = vd / full_vd;
    case (phase)
      LOW: begin
        if (clock > HALF_CLOCKS - 1) clock = HALF_CLOCKS - 1;
        return first ? blend(low_first[clock], low_first_full[clock], scale) : blend(low_steady[clock], low_steady_full[clock], scale);
      end
      HIGH: begin
        if (clock > HALF_CLOCKS - 1) clock = HALF_CLOCKS - 1;
        return first ? blend(high_first[clock], high_first_full[clock], scale) : blend(high_steady[clock], high_steady_full[clock], scale);
      end
      REF: begin
        if (clock > REF_CLOCKS - 1) clock = REF_CLOCKS - 1;
        return first ? blend(ref_first[clock], ref_first_full[clock], scale) : blend(ref_steady[clock], ref_steady_full[clock], scale);
      end
      default: begin
        if (clock > HOLD_CLOCKS - 1) clock = HOLD_CLOCKS - 1;
        return hold_first_frame ? blend(hold_first[clock], hold_first_full[clock], scale)
                                : blend(hold_steady[clock], hold_steady_full[clock], scale);
      end
    endcase
  endfunction

  // input of the transconductor, relative to its null
  function real input_volts(input real mid_ns, input real y_now, input real in_now, input real ref_now);
    real vp;
    vp = was_sel ? vd + in_now : ref_now;
    if (was_az)
      return vp - y_now;
    return vp - vm_held + delivered(mid_ns);
  endfunction

  task diode_levels;
    if (iin != last_iin || iref != last_iref) begin
      vd = diode_volts(iin) - diode_volts(iref);
      slope_in = diode_slope(iin);
      slope_ref = diode_slope(iref);
      last_iin = iin;
      last_iref = iref;
    end
  endtask

  // one piece of time with the controls held
  task integrate(input real from_ns, input real to_ns);
    real h, mid_ns, u, target, decay, charge, capacitance, y_new, crossing_ns, slope;
    real tau_in, tau_ref, in_mid, ref_mid;
    h = (to_ns - from_ns) * 1e-9;
    if (h <= 0)
      return;
    if (!was_on) begin
      y = -vaz;
      vo1 = vss;
      current = 0;
      offset_in = 0;
      offset_ref = 0;
      return;
    end
    mid_ns = (from_ns + to_ns) / 2;
    capacitance = was_az ? c_integrate + c_az : c_integrate;
    tau_in = (c_in_node + (was_sel ? c_vp : 0.0)) * slope_in / iin;
    tau_ref = (c_ref_node + (was_sel ? 0.0 : c_vp)) * slope_ref / iref;

    in_mid = relax(offset_in, slope_in, tau_in, h / 2);
    ref_mid = relax(offset_ref, slope_ref, tau_ref, h / 2);
    u = input_volts(mid_ns, y, in_mid, ref_mid);
    target = output_current(u, y, was_sel ? vd + in_mid : ref_mid);
    offset_in = relax(offset_in, slope_in, tau_in, h);
    offset_ref = relax(offset_ref, slope_ref, tau_ref, h);

    // the output current lags its curve
    if (tau_gm > 0) begin
      decay = $exp(-h / tau_gm);
      charge = target * h + (current - target) * tau_gm * (1.0 - decay);
      current = target + (current - target) * decay;
    end else begin
      charge = target * h;
      current = target;
    end
    y_new = y + charge / capacitance;
    if (was_az)
      vm_held = y_new;

    // comparator, auto-zeroed to vo1 at the end of az_cmp
    if (was_enabled && y > threshold && y_new <= threshold) begin
      crossing_ns = from_ns + (to_ns - from_ns) * (y - threshold) / (y - y_new);
      slope = (y - y_new) / h;
      crossing_ns = crossing_ns + trip_delay(slope) * 1e9;
      if (crossing_ns >= $realtime)
        schedule_cmp(crossing_ns, 1'b1);
      else if (!was_ref && cmp !== 1'b1 && pending_ns < 0)
        // Outside de-integration trips are not predicted, so one found within the last clock
        // is raised now; the sequencer reads cmp in de-integration only.
        schedule_cmp($realtime, 1'b1);
      else if (cmp !== 1'b1 && pending_ns < 0)
        fail("the comparator trip fell behind the model's step");
    end else if (was_enabled && y <= threshold && y_new > threshold) begin
      crossing_ns = from_ns + (to_ns - from_ns) * (threshold - y) / (y_new - y);
      schedule_cmp(crossing_ns + trip_delay((y_new - y) / h) * 1e9 > $realtime ?
                   crossing_ns + trip_delay((y_new - y) / h) * 1e9 : $realtime, 1'b0);
    end
    y = y_new;
    vo1 = vaz + y;
    if (y > peak_y)
      peak_y = y;
  endtask

  // where vo1 will cross the comparator's level within the next clock, from its present slope
  task predict;
    real slope, crossing_ns;
    // Trips are predicted in de-integration only. At the opening of az_cmp vo1 can sit a few
    // microvolts above the level with a slope of picoamperes, which a comparator of finite gain
    // does not resolve within a clock; elsewhere integrate() finds a crossing at each update.
    if (!was_enabled || !was_on || !was_ref || y <= threshold || cmp === 1'b1)
      return;
    slope = -current / (was_az ? c_integrate + c_az : c_integrate);

    // a trip predicted at an earlier edge is withdrawn once vo1 turns upward
    if (slope <= 0) begin
      if (pending_ns >= 0)
        schedule_cmp(-1.0, 1'b0);
      return;
    end
    crossing_ns = $realtime + (y - threshold) / slope * 1e9;
    if (crossing_ns < $realtime + 1.5 * clock_ns)
      schedule_cmp(crossing_ns + trip_delay(slope) * 1e9, 1'b1);
    else if (pending_ns >= 0)
      schedule_cmp(-1.0, 1'b0);
  endtask

  // switch events
  task switch_controls;
    logic enabled;
    if ((sel_in === 1'b1) !== was_sel) begin
      // vp's charge is shared with the diode node that it joins
      if (sel_in)
        offset_in = offset_in + c_vp / (c_in_node + c_vp) * (offset_ref - offset_in - vd);
      else
        offset_ref = offset_ref + c_vp / (c_ref_node + c_vp) * (offset_in - offset_ref + vd);
    end
    if (was_az && az !== 1'b1) begin
      vm_held = y + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
      phase = HOLD;
      phase_ns = $realtime;
      hold_first_frame = frames == 0;
    end
    if (plate_low === 1'b1 && !was_low) begin
      frames++;
      phase = LOW;
      phase_ns = $realtime;
    end
    if (plate_high === 1'b1 && !was_high) begin
      phase = HIGH;
      phase_ns = $realtime;
    end
    if (plate_ref === 1'b1 && !was_ref) begin
      phase = REF;
      phase_ns = $realtime;
    end
    if (was_ref && plate_ref !== 1'b1 && plate_low !== 1'b1 && plate_high !== 1'b1) begin
      // the plate is back on lad_zero after a trip, as in the hold before integration
      phase = HOLD;
      phase_ns = $realtime - HOLD_CLOCKS * clock_ns;
    end
    if (was_az_cmp && az_cmp !== 1'b1)
      threshold = y + noise_cmp_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;

    enabled = pd_n === 1'b1 && az_cmp === 1'b0 && clamp === 1'b0;
    if (was_enabled && !enabled)
      schedule_cmp($realtime + RELEASE_NS, 1'b0);
    if (pd_n !== 1'b1) begin
      frames = 0;
      phase = HOLD;
    end
    was_az = az === 1'b1;
    was_sel = sel_in === 1'b1;
    was_low = plate_low === 1'b1;
    was_high = plate_high === 1'b1;
    was_ref = plate_ref === 1'b1;
    was_az_cmp = az_cmp === 1'b1;
    was_enabled = enabled;
    was_on = pd_n === 1'b1;
  endtask

  initial begin
    string file;
    if (!$value$plusargs("parameters=%s", file))
      fail("no +parameters=FILE");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    read_parameters(file);
    cmp = 0;
    y = -vaz;
    vo1 = 0;
    vm_held = 0;
    current = 0;
    offset_in = 0;
    offset_ref = 0;
    threshold = 0;
    last_ns = 0;
    phase_ns = 0;
    frames = 0;
    phase = HOLD;
    hold_first_frame = 1;
    last_iin = -1;
    last_iref = -1;
    {was_az, was_sel, was_low, was_high, was_ref, was_az_cmp, was_enabled, was_on} = '0;
  end

  // The analog state is brought up to date at every clock edge and every switch event. The
  // comparator's trip is scheduled ahead from the slope of vo1, because its delay can be shorter
  // than a clock.
  logic [7:0] controls, held_controls = 'x;

  assign controls = {az, az_cmp, sel_in, plate_low, plate_high, plate_ref, clamp, pd_n};

  task catch_up;
    integrate(last_ns, $realtime);
    last_ns = $realtime;
  endtask

  // While vm is held on lad_zero (after a trip and before integration) nothing moves that
  // matters, and auto-zero settles over some 20 clocks, so these are caught up less often.
  int autozero_clocks = 0;

  always @(posedge clk) begin
    if (last_clock_ns >= 0 && $realtime - last_clock_ns < MAX_CLOCK_NS)
      clock_ns = $realtime - last_clock_ns;
    last_clock_ns = $realtime;
    if (!(was_on && !was_az && phase == HOLD) && !(was_on && was_az && ++autozero_clocks % AUTOZERO_STRIDE != 0)) begin
      catch_up();
      if (was_on)
        predict();
    end
  end

  always @(controls) begin
    catch_up();
    if (controls !== held_controls) begin
      held_controls = controls;
      switch_controls();
      if (was_on) begin
        diode_levels();
        predict();
      end
    end
  end

  always @(iin or iref) begin
    catch_up();
    if (was_on)
      diode_levels();
  end

endmodule
