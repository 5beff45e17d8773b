`timescale 1ps/1ps
// Sequencer paths of vp_logic around an idealised loop, ring and duty detector.
module tb_logic;

  localparam real REF_PERIOD   = 10000.0;
  localparam real BAND_STEP    = 0.975;
  localparam real REACH        = 0.06;     // frequency the vctrl window absorbs
  localparam int  SETTLE       = 150;      // reference cycles from loop close to phase lock
  localparam int  LOCK_TIMEOUT = 600;
  localparam int  CENTRE_WAIT  = 200;
  localparam int  NULL_I       = 40;       // trim code that gives 50 % duty
  localparam int  NULL_Q       = 25;

  // DUT

  logic       clk = 1'b0;
  logic       rst_n;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic       fb = 1'b0;
  logic       wide = 1'b0;
  logic       vlow = 1'b0;
  logic       vhigh = 1'b0;
  logic       dutyi;
  logic       dutyq;
  logic       pd;
  logic       hold;
  logic       freeze;
  logic [4:0] band;
  logic [5:0] ctr;
  logic [3:0] icp;
  logic [1:0] div;
  logic [5:0] trimi;
  logic [5:0] trimq;
  logic       qen;
  logic       byp;
  logic       ready;
  logic       lock;

  vp_logic #(
    .LOCK_TIMEOUT (LOCK_TIMEOUT),
    .CENTRE_WAIT  (CENTRE_WAIT)
  ) dut (.*);

  // REFERENCE

  bit clk_running = 1'b1;
  always #(REF_PERIOD / 2)
    if (clk_running || clk)
      clk = ~clk;

  // RING AND LOOP

  // The loop is not modelled. Once closed it pulls the ring onto the
  // reference after SETTLE cycles if the band is within reach.
  typedef enum {OPEN, SETTLING, LOCKED, RAILED} loop_t;

  real   scale = 1.35;        // feedback over reference frequency at band 0
  real   period = REF_PERIOD;
  real   disturbance = 0.0;   // fractional frequency error added in lock
  bit    dead = 1'b0;
  bit    realign = 1'b0;
  loop_t loop = OPEN;
  int    settle_left;

  function automatic real band_ratio(input int code);
    band_ratio = scale * (BAND_STEP ** code);
  endfunction

  always @(posedge clk or posedge hold or posedge pd or negedge hold)
    if (pd || hold) begin
      loop   = OPEN;
      period = REF_PERIOD / band_ratio(band);
    end else if (!freeze && loop == OPEN) begin
      loop        = SETTLING;
      settle_left = SETTLE;
    end else if (!freeze && loop == SETTLING && clk) begin
      settle_left--;
      if (settle_left == 0) begin
        if (band_ratio(band) > 1.0 - REACH && band_ratio(band) < 1.0 + REACH) begin
          loop    = LOCKED;
          period  = REF_PERIOD;
          realign = 1'b1;
        end else begin
          loop   = RAILED;
          period = REF_PERIOD / (band_ratio(band) > 1.0 ? band_ratio(band) - REACH : band_ratio(band) + REACH);
        end
      end
    end

  // After a lost reference the phase is arbitrary, so the loop settles again
  always @(negedge freeze)
    if (!hold && !pd) begin
      loop        = SETTLING;
      settle_left = SETTLE;
    end

  always @(band)
    if (hold)
      period = REF_PERIOD / band_ratio(band);

  initial
    forever begin
      if (pd || dead) begin
        fb = 1'b0;
        #(REF_PERIOD);
      end else begin
        if (realign) begin
          @(posedge clk);
          #30;
          realign = 1'b0;
        end
        fb = 1'b1;
        #(period * (1.0 + (loop == LOCKED ? disturbance : 0.0)) / 2);
        fb = 1'b0;
        #(period * (1.0 + (loop == LOCKED ? disturbance : 0.0)) / 2);
      end
    end

  // PFD WIDE FLAG

  real last_ref = 0.0;
  always @(posedge clk) last_ref = $realtime;

  always @(posedge fb)
    if (!hold && !freeze) begin
      real offset;
      offset = $realtime - last_ref;
      if (offset > REF_PERIOD / 2)
        offset = offset - REF_PERIOD;
      if (offset > 1000.0 || offset < -1000.0) begin
        wide = 1'b1;
        #(1000.0);
        wide = 1'b0;
      end
    end

  // DUTY DETECTOR

  // In bypass both outputs carry the reference, whose duty nulls at code 32.
  // A disabled Q output is static and reads low.
  assign #(20000) dutyi = byp ? (trimi > 6'd32) : (trimi > 6'(NULL_I));
  assign #(20000) dutyq = !qen ? 1'b0 : byp ? (trimq > 6'd32) : (trimq > 6'(NULL_Q));

  // BUS

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read(input logic [2:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // CHECKS

  int passed = 0;
  int failed = 0;
  int band_searches = 0;
  int byp_dropped = 0;
  bit watch_byp = 1'b0;

  always @(negedge byp)
    if (watch_byp)
      byp_dropped++;

  always @(posedge clk)
    if (dut.band_start)
      band_searches++;

  task automatic report(input string name, input bit ok, input string reason);
    if (ok) begin
      passed++;
      $display("case %s pass", name);
    end else begin
      failed++;
      $display("case %s FAIL %s", name, reason);
    end
  endtask

  task automatic wait_ready(input int limit, output int cycles);
    cycles = 0;
    while (!ready && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    #1;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic int nearest_band();
    real best_error;
    real error;
    nearest_band = 0;
    best_error   = 10.0;
    for (int code = 0; code < 32; code++) begin
      error = band_ratio(code) > 1.0 ? band_ratio(code) - 1.0 : 1.0 - band_ratio(code);
      if (error < best_error) begin
        best_error   = error;
        nearest_band = code;
      end
    end
  endfunction

  // INVARIANTS

  int ready_without_lock = 0;
  int band_moves_closed = 0;

  always @(ready or lock)
    #1 if (ready && !lock)
      ready_without_lock++;

  always @(band)
    if (!hold && rst_n)
      band_moves_closed++;

  // STATE TIMES

  int cycle = 0;
  always @(posedge clk) cycle++;

  always @(dut.sequencer.state)
    if ($time > 0)
      $display("state %s at cycle %0d", dut.sequencer.state.name(), cycle);

  // CASES

  initial begin
    logic [7:0] data;
    logic [7:0] status;
    int         cycles;
    int         searches;
    logic [4:0] band_before;
    bit         unknown;
    logic [42:0] outputs;

    rst_n = 1'b1;
    #(2500) rst_n = 1'b0;
    #(3 * REF_PERIOD);

    // Reset values
    // Icarus misjudges $isunknown of a concatenation, so the outputs are gathered first
    outputs = {pd, hold, freeze, band, ctr, icp, div, trimi, trimq, qen, byp, ready, lock};
    unknown = $isunknown(outputs);
    for (int address = 0; address < 8; address++) begin
      read(3'(address), data);
      unknown = unknown || $isunknown(data);
    end
    read(3'd0, data);
    report("reset_known", !unknown && data == 8'h0A && hold && !pd && icp == 4'd4 && div == 2'b10 && band == 5'd16 && ctr == 6'd32,
           $sformatf("unknown %0d ctrl %h", unknown, data));

    // Cold start
    #(REF_PERIOD * 1.3) rst_n = 1'b1;
    cycle = 0;
    wait_ready(3000, cycles);
    read(3'd6, status);
    report("cold_start", ready && lock && band == 5'(nearest_band()) && trimi == 6'(NULL_I) && trimq == 6'(NULL_Q) && status == 8'h03,
           $sformatf("ready %0d band %0d trim %0d %0d status %h", ready, band, trimi, trimq, status));
    $display("cold start ready after %0d cycles", cycles);

    // Reference stopped for 5 us
    band_before = band;
    searches    = band_searches;
    wait_cycles(20);
    clk_running = 1'b0;
    #(2000000);
    read(3'd6, status);
    report("reference_lost", freeze && !lock && !ready && status[5] && !hold,
           $sformatf("freeze %0d lock %0d ready %0d status %h", freeze, lock, ready, status));
    #(3000000);
    clk_running = 1'b1;
    wait_ready(2000, cycles);
    read(3'd6, status);
    report("reference_back", ready && lock && band == band_before && band_searches == searches && !freeze && status == 8'h83,
           $sformatf("ready %0d band %0d searches %0d status %h", ready, band, band_searches - searches, status));
    write(3'd6, 8'h80);
    read(3'd6, status);
    report("gap_clear", status == 8'h03, $sformatf("status %h", status));

    // Loss of lock reruns the band search
    searches    = band_searches;
    disturbance = 0.03;
    wait (hold);
    disturbance = 0.0;
    read(3'd6, status);
    report("loss_of_lock", !ready && !lock && status[2] && status[6], $sformatf("status %h", status));
    wait_ready(2000, cycles);
    read(3'd6, status);
    // The disturbance also raised wide while locked, which STATUS[7] records
    report("relock", ready && band_searches == searches + 1 && status == 8'hc3, $sformatf("status %h", status));
    write(3'd6, 8'hc0);
    read(3'd6, status);
    report("relock_clear", status == 8'h03, $sformatf("status %h", status));

    // qen cleared applies at once in ready, and set again reruns the trim
    write(3'd0, 8'h02);
    wait_cycles(2);
    report("qen_clear", !qen && ready, $sformatf("qen %0d ready %0d", qen, ready));
    write(3'd0, 8'h0A);
    wait_cycles(2);
    report("qen_set_trims", qen && !ready && dut.sequencer.state == dut.sequencer.TRIM, $sformatf("ready %0d", ready));
    wait_ready(500, cycles);
    report("qen_set_codes", ready && trimi == 6'(NULL_I) && trimq == 6'(NULL_Q), $sformatf("trim %0d %0d", trimi, trimq));

    // byp acts at once, and cleared reruns the trim
    write(3'd0, 8'h1A);
    report("byp_set", byp && ready && trimi == 6'(NULL_I), $sformatf("byp %0d ready %0d", byp, ready));
    write(3'd0, 8'h0A);
    wait_cycles(2);
    report("byp_clear_trims", !byp && dut.sequencer.state == dut.sequencer.TRIM, "no trim");
    wait_ready(500, cycles);
    report("byp_clear_codes", ready && trimi == 6'(NULL_I) && trimq == 6'(NULL_Q), $sformatf("trim %0d %0d", trimi, trimq));

    // A relock while byp is set keeps byp applied throughout
    write(3'd0, 8'h1A);
    searches    = band_searches;
    byp_dropped = 0;
    watch_byp   = 1'b1;
    disturbance = 0.03;
    wait (hold);
    #1 disturbance = 0.0;
    wait_ready(2000, cycles);
    watch_byp = 1'b0;
    read(3'd6, status);
    report("relock_in_bypass", ready && byp && byp_dropped == 0 && band_searches == searches + 1 && status[6] && trimi == 6'(NULL_I),
           $sformatf("ready %0d byp drops %0d status %h", ready, byp_dropped, status));
    write(3'd6, 8'h40);
    write(3'd0, 8'h0A);
    wait_cycles(2);
    wait_ready(500, cycles);

    // A reference lost during band search restarts the search
    searches = band_searches;
    write(3'd0, 8'h09);
    wait (dut.sequencer.state == dut.sequencer.BAND);
    wait_cycles(200);
    clk_running = 1'b0;
    #(2000000);
    clk_running = 1'b1;
    wait_ready(3000, cycles);
    report("reference_lost_in_search", ready && band_searches == searches + 2 && band == 5'(nearest_band()),
           $sformatf("ready %0d searches %0d band %0d", ready, band_searches - searches, band));

    // Divide-ratio write restarts
    write(3'd0, 8'h08);
    wait_cycles(2);
    report("div_restart", !ready && hold && div == 2'b00, $sformatf("ready %0d hold %0d div %b", ready, hold, div));
    wait_ready(3000, cycles);
    report("div_ready", ready && lock, "not ready");

    // Power-down cycle
    write(3'd0, 8'h0C);
    wait_cycles(4);
    report("power_down", pd && hold && !ready && !lock, $sformatf("pd %0d hold %0d", pd, hold));
    write(3'd0, 8'h08);
    wait_ready(3000, cycles);
    report("power_up", ready && lock && !pd && trimi == 6'(NULL_I), $sformatf("ready %0d", ready));

    // Start in bypass with Q off, then normal mode
    rst_n = 1'b0;
    #(3 * REF_PERIOD) rst_n = 1'b1;
    wait_cycles(3);
    write(3'd0, 8'h12);
    wait_ready(3000, cycles);
    read(3'd6, status);
    report("bypass_start", ready && byp && !qen && trimi == 6'd32 && trimq == 6'd32 && !status[4],
           $sformatf("ready %0d trim %0d %0d status %h", ready, trimi, trimq, status));
    write(3'd0, 8'h0A);
    wait_cycles(2);
    wait_ready(500, cycles);
    report("bypass_then_normal", ready && trimi == 6'(NULL_I) && trimq == 6'(NULL_Q), $sformatf("trim %0d %0d", trimi, trimq));

    // Manual band and trim
    write(3'd2, 8'd5);
    write(3'd3, 8'd10);
    write(3'd4, 8'd50);
    write(3'd0, 8'h2A);
    wait_cycles(2);
    report("manual_codes", trimi == 6'd10 && trimq == 6'd50, $sformatf("trim %0d %0d", trimi, trimq));
    wait_cycles(400);
    report("manual_band", band == 5'd5 && !ready, $sformatf("band %0d ready %0d", band, ready));
    write(3'd0, 8'h0A);
    wait_ready(3000, cycles);
    report("manual_off", ready && band == 5'(nearest_band()), $sformatf("band %0d", band));

    // Centring follows the vctrl monitor and stops at the end codes
    vhigh = 1'b1;
    wait_cycles(5 * CENTRE_WAIT);
    report("centre_up", ctr >= 6'd36 && ctr <= 6'd38, $sformatf("ctr %0d", ctr));
    wait_cycles(40 * CENTRE_WAIT);
    report("centre_top", ctr == 6'd63, $sformatf("ctr %0d", ctr));
    vhigh = 1'b0;
    vlow  = 1'b1;
    wait_cycles(3 * CENTRE_WAIT);
    vlow = 1'b0;
    report("centre_down", ctr >= 6'd60 && ctr <= 6'd61, $sformatf("ctr %0d", ctr));

    // A ring out of reach fails calibration, and byp still acts
    scale = 0.80;
    write(3'd0, 8'h08);
    wait_cycles(2000);
    read(3'd6, status);
    report("out_of_reach", status[3] && !ready && band == 5'd0 && hold, $sformatf("status %h band %0d", status, band));
    write(3'd0, 8'h18);
    report("byp_after_fail", byp, "byp not applied");

    // A dead ring fails calibration without a hang
    scale = 1.35;
    dead  = 1'b1;
    write(3'd0, 8'h0A);
    wait_cycles(2500);
    read(3'd6, status);
    report("dead_ring", status[3] && !ready && band == 5'd0, $sformatf("status %h band %0d", status, band));

    // A loop that never settles in phase times out
    dead  = 1'b0;
    scale = 1.35;
    write(3'd0, 8'h08);
    wait (dut.sequencer.state == dut.sequencer.CLOSE);
    disturbance = 0.005;
    wait_cycles(LOCK_TIMEOUT + 300);
    read(3'd6, status);
    report("lock_timeout", status[3] && !ready && !lock && hold, $sformatf("status %h", status));
    disturbance = 0.0;

    report("ready_implies_lock", ready_without_lock == 0, $sformatf("%0d times", ready_without_lock));
    report("band_still_when_closed", band_moves_closed == 0, $sformatf("%0d moves", band_moves_closed));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(2000000000);
    $display("time limit reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
