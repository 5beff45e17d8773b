`timescale 1ps/1ps
// Lock detector against a feedback clock of set frequency and phase, with the PFD's wide flag.
module tb_lockdet;

  localparam real REF_PERIOD = 10000.0;
  localparam int  WINDOW     = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fb = 1'b0;
  logic fb_rst_n;
  logic wide = 1'b0;
  logic enable = 1'b0;
  logic lock;
  logic lost;

  real fb_period = REF_PERIOD;
  real fb_delay  = 30.0;          // feedback edge after the reference edge, applied by align
  bit  align     = 1'b1;
  bit  running   = 1'b1;
  int  lost_count;
  int  passed = 0;
  int  failed = 0;

  always #(REF_PERIOD / 2) clk = ~clk;

  // FEEDBACK CLOCK

  initial
    forever begin
      if (align) begin
        @(posedge clk);
        #(fb_delay);
        align = 1'b0;
      end
      if (running) begin
        fb = 1'b1;
        #(fb_period / 2);
        fb = 1'b0;
        #(fb_period / 2);
      end else begin
        #(REF_PERIOD);
      end
    end

  // WIDE FLAG

  // The flag rises 1 ns after the earlier of a reference and the nearest
  // feedback edge and falls at the later one.
  real last_ref;
  always @(posedge clk) last_ref = $realtime;

  always @(posedge fb) begin
    real offset;
    offset = $realtime - last_ref;
    if (offset > REF_PERIOD / 2)
      offset = offset - REF_PERIOD;
    if (offset > 1000.0) begin
      wide = 1'b1;
      #(1.0);
      wide = 1'b0;
    end else if (offset < -1000.0) begin
      wide = 1'b1;
      #(-offset - 1000.0);
      wide = 1'b0;
    end
  end

  vp_reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  vp_lockdet #(.WINDOW(WINDOW)) dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .fb_rst_n    (fb_rst_n),
    .wide        (wide),
    .enable      (enable),
    .gap         (1'b0),
    .lock        (lock),
    .lost        (lost)
  );

  always @(posedge clk)
    if (lost)
      lost_count++;

  // CHECKS

  task automatic report(input string name, input bit ok, input string reason);
    if (ok) begin
      passed++;
      $display("case %s pass", name);
    end else begin
      failed++;
      $display("case %s FAIL %s", name, reason);
    end
  endtask

  // Returns the cycle at which lock first rose, or -1
  task automatic watch(input int cycles, output int lock_at, output int lock_cycles);
    lock_at     = -1;
    lock_cycles = 0;
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      if (lock) begin
        lock_cycles++;
        if (lock_at < 0)
          lock_at = n;
      end
    end
  endtask

  task automatic restart_detector();
    @(posedge clk) enable <= 1'b0;
    repeat (4) @(posedge clk);
    lost_count = 0;
    enable <= 1'b1;
  endtask

  initial begin
    int lock_at;
    int lock_cycles;

    #(3 * REF_PERIOD) rst_n = 1'b1;
    #(5 * REF_PERIOD);

    // In lock, with a 30 ps offset
    restart_detector();
    watch(2000, lock_at, lock_cycles);
    report("locked", lock_at >= 0 && lock_at < 2 * (WINDOW + 8) && lost_count == 0 && lock_cycles == 2000 - lock_at,
           $sformatf("lock at %0d, %0d cycles locked, %0d losses", lock_at, lock_cycles, lost_count));
    $display("lock detected %0d cycles after enable", lock_at);

    // Same frequency, 2 ns phase error: the counts agree but wide is seen
    fb_delay = 2000.0;
    align    = 1'b1;
    restart_detector();
    watch(2000, lock_at, lock_cycles);
    report("phase_error_2ns", lock_at < 0, $sformatf("lock at %0d", lock_at));

    // Feedback 0.5 % slow, as with the pump off
    fb_delay  = 30.0;
    fb_period = REF_PERIOD * 1.005;
    align     = 1'b1;
    restart_detector();
    watch(4000, lock_at, lock_cycles);
    report("frequency_0p5_percent", lock_at < 0, $sformatf("lock at %0d", lock_at));

    // Lock, then the feedback 2 % fast
    fb_period = REF_PERIOD;
    align     = 1'b1;
    restart_detector();
    wait (lock);
    fb_period = REF_PERIOD / 1.02;
    watch(400, lock_at, lock_cycles);
    report("loss_frequency", !lock && lost_count == 1 && lock_cycles <= 3 * (WINDOW + 8),
           $sformatf("lock %0d, %0d losses, %0d cycles still locked", lock, lost_count, lock_cycles));
    $display("loss of lock %0d cycles after the step", lock_cycles);

    // Lock, then the feedback stops
    fb_period = REF_PERIOD;
    align     = 1'b1;
    restart_detector();
    wait (lock);
    running = 1'b0;
    watch(600, lock_at, lock_cycles);
    report("loss_dead_feedback", !lock && lost_count == 1, $sformatf("lock %0d, %0d losses", lock, lost_count));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
