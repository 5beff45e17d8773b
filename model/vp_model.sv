// Real-number model of the pump, filter, PFD, banded ring, divider, monitor and duty detector.
`timescale 1ns/1fs

module vp_model #(
  parameter real VDD       = 1.2,      // 1.2 V domain, pump compliance
  parameter real STEP_NS   = 10.0,     // longest integration step between events
  parameter real WIDE_NS   = 1.0,      // UP or DN width that raises wide
  parameter real DAC_TAU   = 40e-6,    // centring DAC output filter, s
  parameter real DUTY_STEP = 0.0016,   // duty change per trim code at the ring frequency
  parameter real DUTY_TAU  = 5e-9      // duty detector RC average, s
) (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic       hold,
  input  logic       freeze,
  input  logic [4:0] band,
  input  logic [5:0] ctr,
  input  logic [3:0] icp,
  input  logic [1:0] div,
  input  logic [5:0] trimi,
  input  logic [5:0] trimq,
  input  logic       qen,
  input  logic       byp,
  output logic       fb,
  output logic       wide,
  output logic       vlow,
  output logic       vhigh,
  output logic       dutyi,
  output logic       dutyq
);

  // PARAMETER FILE
  real f_ref, window_low, window_high, vmid, monitor_low, monitor_high, ctr_step;
  real band_f [0:31];
  real band_k [0:31];
  real icp_up [0:15];
  real icp_dn [0:15];
  real r_filter, c1, c2, t_pfd_reset, t_delay_pfd, t_delay_div;
  real drift;
  bit  has_drift;
  bit  loaded;

  // CASE CONTROLS
  real scale        = 1.0;   // ring frequency factor
  real offset       = 0.0;   // fractional ring offset
  bit  dead         = 0;     // ring gives no cycle
  bit  pump_enabled = 1;
  real duty_offset_i = 0.0;
  real duty_offset_q = 0.0;
  real ramp_base    = 0.0;   // fractional ring change at the start of a ramp
  real ramp_target  = 0.0;   // fractional ring change reached at its end
  real ramp_start   = 0.0;
  real ramp_time    = 1.0;

  // STATE
  real t_last;               // s
  real v1, v2;               // C1 voltage and vctrl
  real phase;                // ring cycles
  real next_edge;            // phase of the next divider edge
  bit  next_rise;
  real ctr_from, t_ctr;      // DAC filter start
  real average_i, average_q; // duty detector averages
  real f_now;
  real t_gate;               // time hold or freeze was last asserted
  int  assertion_failures = 0;
  int  fb_rises = 0;

  // Inputs as the integrator last saw them, so a change is integrated up to its own time.
  logic       pd_seen, hold_seen, freeze_seen, up_seen, dn_seen, qen_seen, byp_seen;
  logic [4:0] band_seen;
  logic [5:0] ctr_seen, trimi_seen, trimq_seen;
  logic [3:0] icp_seen;
  logic [1:0] div_seen;
  logic       up, dn, both_late, pfd_clear, up_pump, dn_pump, up_late, dn_late;

  function automatic real seconds();
    return $realtime * 1e-9;
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  task automatic fail(input string message);
    assertion_failures++;
    $display("assertion %s at %.3f ns", message, $realtime);
  endtask

  task automatic refuse(input string path, input int number, input string message);
    $fatal(1, "%s:%0d: %s", path, number, message);
  endtask

  task automatic parse_number(input string text, output real value, output bit ok);
    string rest;
    ok = $sscanf(text, "%g%s", value, rest) == 1 && value == value;
  endtask

  task load(input string path);
    int fd, count, line_number, k;
    string line, word, key, tokens[$];
    bit comment;
    byte c;
    real x [0:3];
    bit seen_band [0:31];
    bit seen_icp [0:15];
    bit ok;
    bit [9:0] seen;
    string keys [0:11];
    int fields [0:11];
    int slot;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    line_number = 0;
    has_drift = 0;
    seen = '0;
    keys = '{"f_ref", "window", "vmid", "monitor", "ctr_step", "filter", "pfd_reset", "delay_pfd",
             "delay_div", "drift", "band", "icp"};
    fields = '{1, 2, 1, 2, 1, 3, 1, 1, 1, 1, 3, 3};
    foreach (seen_band[b]) seen_band[b] = 0;
    foreach (seen_icp[b]) seen_icp[b] = 0;

    while ($fgets(line, fd)) begin
      line_number++;
      tokens.delete();
      word = "";
      comment = 0;
      for (int i = 0; i < line.len(); i++) begin
        c = line[i];
        if (c == 8'd35) comment = 1;
        if (comment || c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
          if (word.len() > 0) tokens.push_back(word);
          word = "";
        end else begin
          word = {word, string'(c)};
        end
      end
      if (word.len() > 0) tokens.push_back(word);
      if (tokens.size() == 0) continue;

      key = tokens[0];
      slot = -1;
      foreach (keys[i]) if (key == keys[i]) slot = i;
      if (slot < 0) refuse(path, line_number, {"unknown key ", key});
      count = fields[slot];
      if (tokens.size() != count + 1) refuse(path, line_number, {"wrong field count for ", key});
      for (int i = 0; i < count; i++) begin
        parse_number(tokens[i + 1], x[i], ok);
        if (!ok) refuse(path, line_number, {"not a number: ", tokens[i + 1]});
      end

      if (slot >= 10) begin
        k = int'(x[0]);
        if (k != x[0] || k < 0 || k > (slot == 10 ? 31 : 15)) refuse(path, line_number, "index out of range");
        if (slot == 10) begin
          if (seen_band[k]) refuse(path, line_number, "band given twice");
          if (x[1] <= 0.0) refuse(path, line_number, "band frequency must be positive");
          seen_band[k] = 1;
          band_f[k] = x[1];
          band_k[k] = x[2];
        end else begin
          if (seen_icp[k]) refuse(path, line_number, "pump code given twice");
          seen_icp[k] = 1;
          icp_up[k] = x[1];
          icp_dn[k] = x[2];
        end
        continue;
      end

      case (slot)
        0: f_ref = x[0];
        1: begin window_low = x[0]; window_high = x[1]; end
        2: vmid = x[0];
        3: begin monitor_low = x[0]; monitor_high = x[1]; end
        4: ctr_step = x[0];
        5: begin r_filter = x[0]; c1 = x[1]; c2 = x[2]; end
        6: t_pfd_reset = x[0];
        7: t_delay_pfd = x[0];
        8: t_delay_div = x[0];
        default: begin drift = x[0]; has_drift = 1; end
      endcase
      if (seen[slot]) refuse(path, line_number, {key, " given twice"});
      seen[slot] = 1'b1;
    end
    $fclose(fd);

    foreach (seen_band[b]) if (!seen_band[b]) $fatal(1, "%s: band %0d is missing", path, b);
    foreach (seen_icp[b]) if (!seen_icp[b]) $fatal(1, "%s: pump code %0d is missing", path, b);
    if (seen[8:0] != 9'h1ff)
      $fatal(1, "%s: a required record is missing", path);
    if (f_ref <= 0.0 || r_filter <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || t_pfd_reset < 0.0
        || t_delay_pfd < 0.0 || t_delay_div < 0.0)
      $fatal(1, "%s: f_ref, filter and delays must be positive", path);
  endtask

  // RING AND PUMP
  function automatic real ctr_value(input real t);
    return ctr_seen + (ctr_from - ctr_seen) * $exp(-(t - t_ctr) / DAC_TAU);
  endfunction

  function automatic real ramp_value(input real t);
    return ramp_base + (ramp_target - ramp_base) * clip((t - ramp_start) / ramp_time, 0.0, 1.0);
  endfunction

  // The law is fitted over the control window only, so vctrl outside it tunes no further.
  function automatic real ring_frequency(input real vctrl, input real t);
    real tune;
    if (pd_seen || dead) return 0.0;
    tune = clip(vctrl, window_low, window_high);
    return scale * (1.0 + offset) * band_f[band_seen] * $exp(band_k[band_seen] * (tune - vmid))
           * (1.0 + ctr_step * (ctr_value(t) - 32.0)) * (1.0 + ramp_value(t));
  endfunction

  function automatic real pump_current();
    real current;
    if (pd_seen || !pump_enabled) return 0.0;
    current = (up_seen ? icp_up[icp_seen] : 0.0) - (dn_seen ? icp_dn[icp_seen] : 0.0);
    if ((current > 0.0 && v2 >= VDD) || (current < 0.0 && v2 <= 0.0)) return 0.0;
    return current;
  endfunction

  function automatic real divide_ratio();
    case (div_seen)
      2'b00:   return 24.0;
      2'b01:   return 28.0;
      default: return 32.0;
    endcase
  endfunction

  function automatic real duty(input bit enabled, input logic [5:0] code, input real buffer_offset, input real f_ring);
    real weight;
    if (!enabled || pd_seen || f_ring <= 0.0) return 0.0;
    // In bypass the trim moves an edge by the same time, which is a small share of the reference period.
    weight = byp_seen ? f_ref / f_ring : 1.0;
    return 0.5 + weight * (buffer_offset + DUTY_STEP * (code - 32.0));
  endfunction

  // FILTER
  // Exact over dt for a constant pump current: the total charge grows linearly and the voltage across R
  // settles with tau = R C1 C2 / (C1 + C2). Hold ties vctrl to vmid and C1 follows through R.
  task automatic filter_after(input real dt, input real current, output real v1_end, output real v2_end);
    real total, tau, settled, across;
    if (hold_seen) begin
      v2_end = vmid;
      v1_end = vmid + (v1 - vmid) * $exp(-dt / (r_filter * c1));
    end else begin
      total = c1 * v1 + c2 * v2 + current * dt;
      tau = r_filter * c1 * c2 / (c1 + c2);
      settled = current * r_filter * c1 / (c1 + c2);
      across = settled + (v2 - v1 - settled) * $exp(-dt / tau);
      v1_end = (total - c2 * across) / (c1 + c2);
      v2_end = v1_end + across;
    end
  endtask

  // DIVIDER
  real half_ratio;           // N / 2 taken at the last rising edge
  real next_wait_ns = STEP_NS;

  task automatic emit_edge(input real delay);
    if (delay < 0.0) delay = 0.0;
    if (next_rise) begin
      fb <= #(delay * 1e9) 1'b1;
      half_ratio = divide_ratio() / 2.0;
    end else begin
      fb <= #(delay * 1e9) 1'b0;
    end
    next_edge += half_ratio;
    next_rise = !next_rise;
  endtask

  // INTEGRATION
  // Simpson over each interval between events or steps. The divider edge is placed by the
  // quadratic phase of a linear frequency ramp, and the next step is cut to land on it.
  task automatic advance();
    real t, dt, current, v1_mid, v2_mid, v1_end, v2_end, f0, f_mid, f1, phase_end;
    real need, slope, root, crossing, wait_s;

    t = seconds();
    dt = t - t_last;
    if (dt > 0.0) begin
      current = pump_current();
      if ((hold_seen || freeze_seen) && t_last - t_gate > t_delay_pfd + 1e-12 && current != 0.0)
        fail("pump driven while hold or freeze is asserted");

      f0 = ring_frequency(v2, t_last);
      filter_after(dt / 2.0, current, v1_mid, v2_mid);
      filter_after(dt, current, v1_end, v2_end);
      f_mid = ring_frequency(v2_mid, t_last + dt / 2.0);
      f1 = ring_frequency(v2_end, t);
      phase_end = phase + dt * (f0 + 4.0 * f_mid + f1) / 6.0;

      while (phase_end >= next_edge) begin
        need = (next_edge - phase) / (phase_end - phase) * (f0 + f1) * dt / 2.0;
        slope = (f1 - f0) / dt;
        root = f0 * f0 + 2.0 * slope * need;
        crossing = 2.0 * need / (f0 + $sqrt(root > 0.0 ? root : 0.0));
        emit_edge(t_last + clip(crossing, 0.0, dt) + t_delay_div - t);
      end

      // DUTY DETECTOR
      average_i = duty(1'b1, trimi_seen, duty_offset_i, f1)
                  + (average_i - duty(1'b1, trimi_seen, duty_offset_i, f1)) * $exp(-dt / DUTY_TAU);
      average_q = duty(qen_seen, trimq_seen, duty_offset_q, f1)
                  + (average_q - duty(qen_seen, trimq_seen, duty_offset_q, f1)) * $exp(-dt / DUTY_TAU);

      v1 = v1_end;
      v2 = clip(v2_end, 0.0, VDD);
      phase = phase_end;
      f_now = f1;
      t_last = t;
      if (!(v2 >= 0.0 && v2 <= VDD)) fail("vctrl outside 0 V to vdd");
    end

    vlow = v2 < monitor_low;
    vhigh = v2 > monitor_high;
    dutyi = average_i > 0.5;
    dutyq = average_q > 0.5;

    wait_s = f_now > 0.0 ? (next_edge - phase) / f_now : 1.0;
    next_wait_ns = wait_s * 1e9 < STEP_NS ? wait_s * 1e9 : STEP_NS;
    if (next_wait_ns < 1e-6) next_wait_ns = 1e-6;
  endtask

  task automatic take_inputs();
    real t;
    t = seconds();
    if (ctr !== ctr_seen) begin
      ctr_from = ctr_value(t);
      t_ctr = t;
    end
    if ((hold || freeze) && !(hold_seen || freeze_seen)) t_gate = t;
    pd_seen = pd;
    hold_seen = hold;
    freeze_seen = freeze;
    up_seen = up_pump;
    dn_seen = dn_pump;
    band_seen = band;
    ctr_seen = ctr;
    icp_seen = icp;
    div_seen = div;
    trimi_seen = trimi;
    trimq_seen = trimq;
    qen_seen = qen;
    byp_seen = byp;
  endtask

  // PFD
  // Tri-state PFD whose reset pulse is its own AND output delayed by pfd_reset. The pump follows
  // UP and DN by delay_pfd as a transport delay.

  assign pfd_clear = both_late | hold | freeze | pd;

  always @(posedge ref_clk or posedge pfd_clear)
    if (pfd_clear) up <= 1'b0;
    else up <= 1'b1;

  always @(posedge fb or posedge pfd_clear)
    if (pfd_clear) dn <= 1'b0;
    else dn <= 1'b1;

  always @(up or dn) both_late <= #(t_pfd_reset * 1e9) (up & dn);
  always @(up) up_pump <= #(t_delay_pfd * 1e9) up;
  always @(dn) dn_pump <= #(t_delay_pfd * 1e9) dn;
  always @(up) up_late <= #(WIDE_NS) up;
  always @(dn) dn_late <= #(WIDE_NS) dn;

  assign wide = (up & up_late) | (dn & dn_late);

  // EVENTS
  always @(pd, hold, freeze, up_pump, dn_pump, band, ctr, icp, div, trimi, trimq, qen, byp) begin
    if (loaded) begin
      advance();
      take_inputs();
    end
  end

  always @(posedge fb) fb_rises++;

  // CASE CONTROLS
  task automatic preset(input real vctrl, input real cycles_to_edge);
    advance();
    v1 = vctrl;
    v2 = vctrl;
    next_edge = phase + cycles_to_edge;
    next_rise = 1'b1;
  endtask

  task automatic set_scale(input real value);
    advance();
    scale = value;
  endtask

  task automatic set_offset(input real value);
    advance();
    offset = value;
  endtask

  task automatic set_dead(input bit value);
    advance();
    dead = value;
  endtask

  task automatic set_pump(input bit value);
    advance();
    pump_enabled = value;
  endtask

  task automatic start_ramp(input real target, input real ramp);
    advance();
    ramp_base = ramp_value(seconds());
    ramp_target = target;
    ramp_start = seconds();
    ramp_time = ramp;
  endtask

  // START
  initial begin
    string path;
    fb = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    both_late = 1'b0;
    up_pump = 1'b0;
    dn_pump = 1'b0;
    up_late = 1'b0;
    dn_late = 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    load(path);
    t_last = seconds();
    v1 = vmid;
    v2 = vmid;
    phase = 0.0;
    next_edge = 16.0;
    next_rise = 1'b1;
    half_ratio = 16.0;
    average_i = 0.0;
    average_q = 0.0;
    f_now = 0.0;
    t_gate = 0.0;
    take_inputs();
    ctr_from = 32.0;
    t_ctr = 0.0;
    loaded = 1;
    forever begin
      #(next_wait_ns);
      advance();
    end
  end

endmodule
