`timescale 1ns/1fs

module tb_system;
  localparam real OFFSET_I = 0.009;    // duty offsets of the untrimmed buffers
  localparam real OFFSET_Q = -0.006;
  localparam real CASE_LIMIT_NS = 600000.0;
  localparam real CENTRING_BOUND_PS = 3.0;  // feedback offset move allowed for one centring step
  localparam real REACH_SHORT = 0.0005;     // target beyond the ring's reach, out_of_reach case

  logic       ref_clk = 1'b0;
  logic       ref_running = 1'b1;
  logic       rst_n = 1'b1;              // falls at 1 ns, a power-on reset
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd6;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;                // reg_addr rests at STATUS
  logic       pd, hold, freeze, qen, byp, ready, lock;
  logic [4:0] band;
  logic [5:0] ctr, trimi, trimq;
  logic [3:0] icp;
  logic [1:0] div;

  string case_name;
  string printed_name;
  string failure = "";
  bit    finished = 0;
  real   period;                         // reference period, ns
  int    lock_drops = 0;
  int    byp_drops = 0;
  int    hold_rises = 0;
  real   vctrl_low = 10.0, vctrl_high = -10.0;

  vp_pll pll (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .pd(pd), .hold(hold), .freeze(freeze), .band(band), .ctr(ctr), .icp(icp),
    .div(div), .trimi(trimi), .trimq(trimq), .qen(qen), .byp(byp), .ready(ready), .lock(lock)
  );

  // REFERENCE
  initial begin
    wait (pll.analog.loaded);
    period = 1e9 / pll.analog.f_ref;
    forever begin
      #(period / 2.0);
      ref_clk = ref_running ? ~ref_clk : 1'b0;
    end
  end

  // MONITORS
  always @(negedge lock) if (rst_n) lock_drops++;
  always @(negedge byp) if (rst_n) byp_drops++;
  always @(posedge hold) hold_rises++;

  task automatic watch_vctrl(input real duration_ns);
    real t_end;
    t_end = $realtime + duration_ns;
    while ($realtime < t_end) begin
      #(period);
      if (pll.analog.v2 < vctrl_low) vctrl_low = pll.analog.v2;
      if (pll.analog.v2 > vctrl_high) vctrl_high = pll.analog.v2;
    end
  endtask

  // HELPERS
  task automatic check(input bit condition, input string reason);
    if (!condition && failure == "") failure = reason;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr = 3'd6;
  endtask

  function automatic logic [7:0] control(input logic [1:0] ratio, input bit power_down, input bit q_enable,
                                         input bit bypass);
    return {3'b000, bypass, q_enable, power_down, ratio};
  endfunction

  task automatic wait_until_ready(input real limit_us, output bit reached);
    real t_end;
    t_end = $realtime + limit_us * 1e3;
    reached = 0;
    while ($realtime < t_end && !reached) begin
      #(period);
      reached = ready === 1'b1;
    end
  endtask

  task automatic wait_for_status(input int bit_index, input real limit_us, output bit reached);
    real t_end;
    t_end = $realtime + limit_us * 1e3;
    reached = 0;
    while ($realtime < t_end && !reached) begin
      #(period);
      reached = reg_rdata[bit_index] === 1'b1;
    end
  endtask

  // Register writes wait for the release to pass the logic's reset synchroniser.
  task automatic release_reset();
    #(5 * period);
    rst_n = 1'b1;
    #(4 * period);
  endtask

  function automatic real ratio_of(input logic [1:0] code);
    return code == 2'b00 ? 24.0 : (code == 2'b01 ? 28.0 : 32.0);
  endfunction

  task automatic check_locked(input logic [1:0] ratio, input string label);
    real target, error;
    target = ratio_of(ratio) * pll.analog.f_ref;
    error = pll.analog.f_now / target - 1.0;
    check(lock === 1'b1, {"no lock ", label});
    check(reg_rdata[3] === 1'b0, {"cal_fail ", label});
    check(error < 1e-3 && error > -1e-3, $sformatf("ring %.4f %% from N fref %s", error * 100.0, label));
  endtask

  // A trimmed code leaves the duty within one step of 50 %.
  task automatic check_trim(input string label);
    real residual_i, residual_q;
    residual_i = OFFSET_I + pll.analog.DUTY_STEP * (trimi - 32.0);
    residual_q = OFFSET_Q + pll.analog.DUTY_STEP * (trimq - 32.0);
    check(residual_i <= pll.analog.DUTY_STEP && residual_i >= -pll.analog.DUTY_STEP,
          $sformatf("trimi %0d leaves %.3f %% %s", trimi, residual_i * 100.0, label));
    check(residual_q <= pll.analog.DUTY_STEP && residual_q >= -pll.analog.DUTY_STEP,
          $sformatf("trimq %0d leaves %.3f %% %s", trimq, residual_q * 100.0, label));
    check(reg_rdata[4] === 1'b0, {"trim_fail ", label});
  endtask

  task automatic start_and_lock(input logic [1:0] ratio, input string label);
    bit reached;
    release_reset();
    if (ratio != 2'b10) write_register(3'd0, control(ratio, 0, 1, 0));
    wait_until_ready(40.0, reached);
    check(reached, {"not ready within 40 us ", label});
  endtask

  // The target sits between the vmid frequencies of two adjacent bands, a little nearer the one that
  // leaves vctrl on the side where the drift takes it further (the faster band for a ring that speeds up
  // when hot).
  task automatic place_target_at_band_edge(input real target);
    real f_fast, f_slow, edge_frequency;
    int b;
    b = 0;
    while (b < 30 && pll.analog.band_f[b + 1] >= target) b++;
    f_fast = pll.analog.band_f[b];
    f_slow = pll.analog.band_f[b + 1];
    edge_frequency = $sqrt(f_fast * f_slow);
    if (pll.analog.drift < 0.0) edge_frequency = edge_frequency * (1.0 - 0.1 * (f_fast / f_slow - 1.0));
    else edge_frequency = edge_frequency * (1.0 + 0.1 * (f_fast / f_slow - 1.0));
    pll.analog.set_scale(target / edge_frequency);
    $display("info band edge between bands %0d and %0d, scale %.4f", b, b + 1, target / edge_frequency);
  endtask

  // The target is placed at the vmid frequency of its nearest band, so the loop closes near vmid and
  // the centring waits for the ramp that the case applies.
  task automatic place_target_at_band_centre(input real target);
    int b;
    b = 0;
    while (b < 31 && pll.analog.band_f[b + 1] >= target) b++;
    if (b < 31 && pll.analog.band_f[b] / target > target / pll.analog.band_f[b + 1]) b++;
    pll.analog.set_scale(target / pll.analog.band_f[b]);
  endtask

  // CASES
  task automatic start_case(input logic [1:0] ratio);
    start_and_lock(ratio, "after start");
    if (failure != "") return;
    check_locked(ratio, "at ready");
    check_trim("at ready");
    $display("info cold start ready at %.2f us, band %0d, vctrl %.3f V, trim %0d %0d",
             $realtime * 1e-3, band, pll.analog.v2, trimi, trimq);
    lock_drops = 0;
    watch_vctrl(5000.0);
    check(lock_drops == 0, "lock dropped after ready");
    check_locked(ratio, "5 us after ready");
  endtask

  task automatic unreachable_case();
    bit reached;
    pll.analog.set_scale(0.6);
    release_reset();
    wait_for_status(3, 60.0, reached);
    $display("cal_fail_flagged = %0d", reached);
    check(reached, "cal_fail not raised within 60 us");
    check(ready === 1'b0 && lock === 1'b0, "ready or lock with cal_fail");
  endtask

  task automatic dead_ring_case();
    bit reached;
    release_reset();
    #(120 * period);
    check(hold === 1'b1 && pd === 1'b0, "band search not running 1.2 us after release");
    pll.analog.set_dead(1);
    wait_for_status(3, 60.0, reached);
    check(reached, "cal_fail not raised within 60 us of a dead ring");
    check(ready === 1'b0 && lock === 1'b0, "ready or lock with a dead ring");
  endtask

  task automatic ref_stop_case();
    logic [4:0] band_locked;
    real vctrl_locked, vctrl_stopped;
    bit reached;
    start_and_lock(2'b10, "before the stop");
    if (failure != "") return;
    band_locked = band;
    hold_rises = 0;
    vctrl_locked = pll.analog.v2;
    ref_running = 1'b0;
    #(1000.0);
    check(freeze === 1'b1, "freeze not asserted 1 us into the stop");
    vctrl_stopped = pll.analog.v2;
    $display("info vctrl moved %.1f mV before freeze", (vctrl_stopped - vctrl_locked) * 1e3);
    check(vctrl_stopped - vctrl_locked < 0.030 && vctrl_locked - vctrl_stopped < 0.030,
          $sformatf("vctrl moved %.1f mV before freeze", (vctrl_stopped - vctrl_locked) * 1e3));
    check(lock === 1'b0 && ready === 1'b0, "lock or ready kept 1 us into the stop");
    check(reg_rdata[5] === 1'b1, "ref_lost not reported 1 us into the stop");
    #(4000.0);
    check(pll.analog.v2 - vctrl_stopped < 0.005 && vctrl_stopped - pll.analog.v2 < 0.005,
          $sformatf("vctrl moved %.1f mV while frozen", (pll.analog.v2 - vctrl_stopped) * 1e3));
    ref_running = 1'b1;
    wait_until_ready(40.0, reached);
    check(reached, "not ready within 40 us of the reference's return");
    check(hold_rises == 0, "band search rerun after the reference returned");
    check(band === band_locked, "band changed across the stop");
    check(freeze === 1'b0, "freeze kept after the reference returned");
    check_locked(2'b10, "after the reference returned");
  endtask

  task automatic pump_off_case();
    real target;
    release_reset();
    wait (hold === 1'b0);
    target = 32.0 * pll.analog.f_ref;
    pll.analog.set_pump(0);
    pll.analog.set_offset((1.0 + pll.analog.offset) * target * 1.005 / pll.analog.f_now - 1.0);
    lock_drops = 0;
    fork
      begin : watch
        forever begin
          @(posedge lock or posedge ready);
          check(0, $sformatf("lock reported at %.2f us with the pump off", $realtime * 1e-3));
        end
      end
      #(30000.0);
    join_any
    disable watch;
    check(lock === 1'b0 && ready === 1'b0, "lock or ready with the pump off");
  endtask

  // Rising reference edges left out after the next falling edge, with the phase kept.
  task automatic skip_reference_edges(input int count);
    @(negedge ref_clk);
    ref_running = 1'b0;
    #((count + 0.25) * period);
    ref_running = 1'b1;
  endtask

  // A short reference gap while ready or during the trim: no band search, the event in STATUS[7].
  // The filter's integrating capacitor holds the loop's state, so its voltage is watched.
  task automatic gap_case(input int count, input bit during_trim);
    real held, low, high;
    bit reached;
    release_reset();
    if (during_trim) begin
      wait (pll.control.sequencer.state == pll.control.sequencer.TRIM);
      #(20 * period);
    end else begin
      wait_until_ready(40.0, reached);
      check(reached, "not ready within 40 us before the gap");
      #(100 * period);
    end
    check(reg_rdata[7] === 1'b0, "reference gap reported before the gap");
    hold_rises = 0;
    lock_drops = 0;
    held = pll.analog.v1;
    low = held;
    high = held;
    fork
      skip_reference_edges(count);
      repeat (4 * (count + 20)) begin
        #(period / 4.0);
        if (pll.analog.v1 < low) low = pll.analog.v1;
        if (pll.analog.v1 > high) high = pll.analog.v1;
      end
    join
    $display("info C1 voltage within %+.1f and %+.1f mV of its value before the gap",
             (low - held) * 1e3, (high - held) * 1e3);
    check(high - held < 0.030 && held - low < 0.030, "C1 voltage moved more than 30 mV over the gap");
    wait_until_ready(40.0, reached);
    check(reached, "not ready within 40 us of the gap");
    #(500 * period);
    check(hold_rises == 0, "band search after the reference gap");
    check(lock_drops == 0, "lock dropped over the reference gap");
    check(reg_rdata[7] === 1'b1, "reference gap not recorded in STATUS[7]");
    check_locked(2'b10, "after the reference gap");
    write_register(3'd6, 8'h80);
    check(reg_rdata[7] === 1'b0, "STATUS[7] not cleared by writing one");
  endtask

  // A ring a little off with the pump off slips slowly and passes single windows between slips.
  task automatic slow_slip_case(input real error);
    real target;
    release_reset();
    wait (hold === 1'b0);
    target = 32.0 * pll.analog.f_ref;
    pll.analog.set_pump(0);
    pll.analog.set_offset((1.0 + pll.analog.offset) * target * (1.0 + error) / pll.analog.f_now - 1.0);
    fork
      begin : watch
        forever begin
          @(posedge ready);
          check(0, $sformatf("ready at %.2f us with the pump off and the ring %+.2f %% off", $realtime * 1e-3,
                             error * 100.0));
        end
      end
      #(30000.0);
    join_any
    disable watch;
    check(ready === 1'b0, "ready with the pump off");
  endtask

  // The fastest band with Kvco/f 16 % low, as with ss transistors and bcs passives, passes the band
  // search's count, while the top of its window at mid DAC code falls 0.05 % short of the target.
  task automatic out_of_reach_case();
    real target, f_top;
    bit reached;
    target = 32.0 * pll.analog.f_ref;
    pll.analog.band_k[0] = 0.84 * pll.analog.band_k[0];
    f_top = pll.analog.band_f[0] * $exp(pll.analog.band_k[0] * (pll.analog.window_high - pll.analog.vmid));
    pll.analog.set_scale((1.0 - REACH_SHORT) * target / f_top);
    hold_rises = 0;
    lock_drops = 0;
    release_reset();
    wait_for_status(3, 60.0, reached);
    $display("info band %0d, %0d band searches and %0d lock drops, cal_fail %0d at %.2f us", band, hold_rises,
             lock_drops, reached, $realtime * 1e-3);
    check(reached, "cal_fail not raised within 60 us with the target just out of reach");
    check(ready === 1'b0, "ready with the target out of reach");
  endtask

  task automatic byp_after_cal_fail_case();
    bit reached;
    pll.analog.set_scale(0.6);
    release_reset();
    wait_for_status(3, 60.0, reached);
    check(reached, "cal_fail not raised");
    write_register(3'd0, control(2'b10, 0, 1, 1));
    repeat (3) @(posedge ref_clk);
    check(byp === 1'b1, "byp not applied within 3 cycles after cal_fail");
  endtask

  task automatic byp_relock_case();
    bit reached;
    start_and_lock(2'b10, "before bypass");
    if (failure != "") return;
    write_register(3'd0, control(2'b10, 0, 1, 1));
    repeat (3) @(posedge ref_clk);
    check(byp === 1'b1, "byp not applied within 3 cycles while locked");
    byp_drops = 0;
    pll.analog.set_offset(0.12);
    wait_for_status(6, 60.0, reached);
    check(reached, "no relock within 60 us of a 12 % ring jump");
    wait_until_ready(40.0, reached);
    check(reached, "not ready again after the relock");
    check(byp_drops == 0 && byp === 1'b1, "byp dropped during the relock");
    check_locked(2'b10, "after the relock");
  endtask

  task automatic mode_start_case(input bit q_enable, input bit bypass);
    bit reached;
    logic [5:0] first_i, first_q;
    release_reset();
    write_register(3'd0, control(2'b10, 0, q_enable, bypass));
    wait_until_ready(40.0, reached);
    check(reached, "not ready within 40 us");
    if (failure != "") return;
    check(qen === q_enable && byp === bypass, "qen or byp not applied at ready");
    check_locked(2'b10, "at the first ready");
    if (!bypass) check_trim("at the first ready");
    first_i = trimi;
    first_q = trimq;
    write_register(3'd0, control(2'b10, 0, 1, 0));
    #(200 * period);
    wait_until_ready(40.0, reached);
    check(reached, "not ready within 40 us of the mode change");
    check(qen === 1'b1 && byp === 1'b0, "qen or byp not applied after the change");
    check_trim("after the mode change");
    if (!bypass) check(trimi === first_i && trimq === first_q, "trim codes changed with the mode");
    check_locked(2'b10, "after the mode change");
  endtask

  // Moves vctrl above the monitor's upper threshold by a slow ring ramp, then follows one
  // centring step and records the largest move of the feedback offset at the PFD.
  real offset_ps, offset_reference, offset_worst;
  real t_ref_edge;
  bit  offset_watch = 0;

  always @(posedge ref_clk) t_ref_edge = $realtime;
  always @(posedge pll.analog.fb) if (offset_watch) begin
    offset_ps = ($realtime - t_ref_edge) * 1e3;
    if (offset_ps > period * 500.0) offset_ps -= period * 1e3;
    if (offset_ps - offset_reference > offset_worst) offset_worst = offset_ps - offset_reference;
    if (offset_reference - offset_ps > offset_worst) offset_worst = offset_reference - offset_ps;
  end

  task automatic centring_case();
    real shift;
    logic [5:0] ctr_before;
    int waited;
    place_target_at_band_centre(32.0 * pll.analog.f_ref);
    start_and_lock(2'b10, "before centring");
    if (failure != "") return;
    // A fast ramp brings vctrl to 10 mV below the threshold and a slow one carries it across, so the
    // offset measured against its value before the step holds the step's effect alone.
    shift = -pll.analog.band_k[band] * (pll.analog.monitor_high - 0.01 - pll.analog.v2);
    if (shift < 0.0) pll.analog.start_ramp(shift, 10e-6);
    lock_drops = 0;
    #(13000.0);
    shift -= pll.analog.band_k[band] * 0.05;
    pll.analog.start_ramp(shift, 100e-6);
    offset_watch = 1;
    #(3000.0);
    offset_reference = offset_ps;
    offset_worst = 0.0;
    ctr_before = ctr;
    waited = 0;
    while (ctr === ctr_before && waited < 20000) begin
      #(period);
      waited++;
    end
    check(ctr === ctr_before + 6'd1, $sformatf("ctr went from %0d to %0d", ctr_before, ctr));
    #(40000.0);
    offset_watch = 0;
    $display("info centring step %0d to %0d, feedback offset moved %.3f ps at most", ctr_before, ctr, offset_worst);
    check(offset_worst < CENTRING_BOUND_PS, $sformatf("feedback offset moved %.3f ps", offset_worst));
    check(lock_drops == 0, "lock dropped during centring");
  endtask

  task automatic drift_case();
    bit reached;
    if (!pll.analog.has_drift) $fatal(1, "the drift case needs a drift record");
    place_target_at_band_edge(32.0 * pll.analog.f_ref);
    start_and_lock(2'b10, "before the drift");
    if (failure != "") return;
    $display("info calibrated in band %0d, vctrl %.3f V, drift %.4f over 200 us", band, pll.analog.v2,
             pll.analog.drift);
    lock_drops = 0;
    vctrl_low = 10.0;
    vctrl_high = -10.0;
    pll.analog.start_ramp(pll.analog.drift, 200e-6);
    watch_vctrl(220000.0);
    $display("info vctrl %.3f to %.3f V, ctr %0d", vctrl_low, vctrl_high, ctr);
    check(lock_drops == 0, $sformatf("lock dropped %0d times", lock_drops));
    check(vctrl_low >= pll.analog.window_low && vctrl_high <= pll.analog.window_high,
          $sformatf("vctrl left the window (%.3f to %.3f V)", vctrl_low, vctrl_high));
    check(reg_rdata[6] === 1'b0, "relock during the drift");
    check_locked(2'b10, "after the drift");
  endtask

  task automatic divide_case();
    bit reached;
    start_and_lock(2'b10, "at N = 32");
    if (failure != "") return;
    write_register(3'd0, control(2'b00, 0, 1, 0));
    #(10 * period);
    check(ready === 1'b0, "ready kept after a divide-ratio write");
    wait_until_ready(40.0, reached);
    check(reached, "not ready within 40 us at N = 24");
    check(div === 2'b00, "div not applied");
    check_locked(2'b00, "at N = 24");
  endtask

  task automatic power_down_case();
    bit reached;
    int rises;
    start_and_lock(2'b10, "before power-down");
    if (failure != "") return;
    write_register(3'd0, control(2'b10, 1, 1, 0));
    #(10 * period);
    check(pd === 1'b1, "pd not asserted");
    check(lock === 1'b0 && ready === 1'b0, "lock or ready kept in power-down");
    rises = pll.analog.fb_rises;
    #(2000.0);
    check(pll.analog.fb_rises == rises, "feedback still running in power-down");
    write_register(3'd0, control(2'b10, 0, 1, 0));
    wait_until_ready(40.0, reached);
    check(reached, "not ready within 40 us of power-up");
    check(pd === 1'b0, "pd kept after power-up");
    check_locked(2'b10, "after power-up");
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME given");
    if (!$value$plusargs("name=%s", printed_name)) printed_name = case_name;
    #1 rst_n = 1'b0;
    wait (pll.analog.loaded);
    pll.analog.duty_offset_i = OFFSET_I;
    pll.analog.duty_offset_q = OFFSET_Q;
    #1;
    fork
      begin
        if (case_name == "start_n24") start_case(2'b00);
        else if (case_name == "start_n28") start_case(2'b01);
        else if (case_name == "start_n32") start_case(2'b10);
        else if (case_name == "unreachable") unreachable_case();
        else if (case_name == "dead_ring") dead_ring_case();
        else if (case_name == "ref_stop") ref_stop_case();
        else if (case_name == "pump_off") pump_off_case();
        else if (case_name == "slip_fast") slow_slip_case(0.001);
        else if (case_name == "slip_slow") slow_slip_case(-0.001);
        else if (case_name == "out_of_reach") out_of_reach_case();
        else if (case_name == "gap1_ready") gap_case(1, 0);
        else if (case_name == "gap3_ready") gap_case(3, 0);
        else if (case_name == "gap1_trim") gap_case(1, 1);
        else if (case_name == "gap3_trim") gap_case(3, 1);
        else if (case_name == "byp_after_cal_fail") byp_after_cal_fail_case();
        else if (case_name == "byp_relock") byp_relock_case();
        else if (case_name == "qen_start") mode_start_case(0, 0);
        else if (case_name == "byp_start") mode_start_case(1, 1);
        else if (case_name == "centring_step") centring_case();
        else if (case_name == "drift_125c") drift_case();
        else if (case_name == "div_change") divide_case();
        else if (case_name == "power_down") power_down_case();
        else $fatal(1, "unknown case %s", case_name);
        finished = 1;
      end
      #(CASE_LIMIT_NS);
    join_any
    check(finished, "no result within the case's time limit");
    check(pll.analog.assertion_failures == 0,
          $sformatf("%0d model assertions failed", pll.analog.assertion_failures));
    if (failure == "") $display("case %s pass", printed_name);
    else $display("case %s FAIL %s", printed_name, failure);
    $finish;
  end
endmodule
