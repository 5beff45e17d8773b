`timescale 1ps/1ps
// Band search against a banded ring whose feedback frequency is a ratio of the reference.
module tb_bandcal #(
  parameter int WALK = 2
);

  localparam real REF_PERIOD = 10000.0;
  localparam real BAND_STEP  = 0.975;     // frequency ratio of adjacent bands
  localparam int  REACH      = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic       fb_rst_n;
  logic       start = 1'b0;
  logic [4:0] band;
  logic       done;
  logic       fail;

  real scale = 1.0;          // feedback over reference frequency at band 0
  bit  running = 1'b1;
  real worst_error = 0.0;
  int  passed = 0;
  int  failed = 0;

  always #(REF_PERIOD / 2) clk = ~clk;

  // RING AND DIVIDER

  function automatic real ratio(input int code);
    ratio = scale * (BAND_STEP ** code);
  endfunction

  initial begin
    #1234;
    forever begin
      if (running) begin
        fb = 1'b1;
        #(REF_PERIOD / ratio(band) / 2);
        fb = 1'b0;
        #(REF_PERIOD / ratio(band) / 2);
      end else begin
        fb = 1'b0;
        #(REF_PERIOD);
      end
    end
  end

  vp_reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  vp_bandcal #(.REACH(REACH), .WALK(WALK)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .fb_rst_n  (fb_rst_n),
    .start     (start),
    .abort     (1'b0),
    .load      (1'b0),
    .load_band (5'd0),
    .band      (band),
    .done      (done),
    .fail      (fail)
  );

  // CHECKS

  function automatic real error_of(input int code);
    error_of = (ratio(code) > 1.0) ? ratio(code) - 1.0 : 1.0 - ratio(code);
  endfunction

  task automatic search(output int cycles);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    cycles = 1;
    while (!done && cycles < 4000) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic report(input string name, input bit ok, input string reason);
    if (ok) begin
      passed++;
      $display("case %s pass", name);
    end else begin
      failed++;
      $display("case %s FAIL %s", name, reason);
    end
  endtask

  // A live ring must end within one band of the nearest and 2 % of the
  // target, or in the nearest end band, and must fail only at an end band
  // out of reach.
  task automatic live_case(input real band0_ratio);
    int    cycles;
    int    best;
    real   margin;
    bit    ok;
    bit    fail_expected;
    bit    borderline;
    bit    near;
    string name;

    scale   = band0_ratio;
    running = 1'b1;
    best    = 0;
    for (int code = 1; code < 32; code++)
      if (error_of(code) < error_of(best))
        best = code;
    fail_expected = (best == 0 || best == 31) && error_of(best) * 128.0 > REACH + 0.5;
    margin        = error_of(best) * 128.0 - (REACH + 0.5);
    borderline    = (best == 0 || best == 31) && margin < 1.5 && margin > -1.5;

    search(cycles);
    name = $sformatf("live_%0.3f", band0_ratio);
    ok = done && (borderline || fail == fail_expected);
    near = (band <= best + 1) && (band + 1 >= best) && error_of(band) < 0.02;
    if (fail_expected)
      ok = ok && (band == best);
    else if (best == 0 || best == 31)
      ok = ok && (band == best || near);
    else
      ok = ok && near;
    if (best != 0 && best != 31 && error_of(band) > worst_error)
      worst_error = error_of(band);
    report(name, ok, $sformatf("band %0d fail %0d, nearest %0d, cycles %0d", band, fail, best, cycles));
    $display("search %s band %0d nearest %0d fail %0d cycles %0d", name, band, best, fail, cycles);
  endtask

  initial begin
    int cycles;

    #(3 * REF_PERIOD) rst_n = 1'b1;
    #(3 * REF_PERIOD);

    // Target in every part of the bank, and past both ends
    for (int k = 0; k <= 150; k++)
      live_case(0.80 + 0.01 * k);

    live_case(0.97);
    live_case(0.90);
    live_case(4.00);

    // Dead ring
    running = 1'b0;
    search(cycles);
    report("dead_ring", done && fail && band == 5'd0, $sformatf("done %0d fail %0d band %0d cycles %0d", done, fail, band, cycles));
    $display("search dead_ring cycles %0d", cycles);

    // Ring restarted after the dead one
    running = 1'b1;
    #(20 * REF_PERIOD);
    live_case(1.35);

    $display("worst frequency error inside the bank %0.4f", worst_error);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
