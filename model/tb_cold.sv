`timescale 1ns/1fs

module tb_cold;
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;              // falls at 1 ns, a power-on reset
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic       pd, hold, freeze, qen, byp, ready, lock;
  logic [4:0] band;
  logic [5:0] ctr, trimi, trimq;
  logic [3:0] icp;
  logic [1:0] div;
  int         n;
  real        period, t_release;

  vp_pll pll (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .pd(pd), .hold(hold), .freeze(freeze), .band(band), .ctr(ctr), .icp(icp),
    .div(div), .trimi(trimi), .trimq(trimq), .qen(qen), .byp(byp), .ready(ready), .lock(lock)
  );

  initial begin
    wait (pll.analog.loaded);
    period = 1e9 / pll.analog.f_ref;
    forever #(period / 2.0) ref_clk = ~ref_clk;
  end

  // START-UP SEQUENCE
  always @(pll.control.sequencer.state)
    if (rst_n === 1'b1)
      $display("state %-7s at %8.3f us, band %0d", pll.control.sequencer.state.name(), ($realtime - t_release) * 1e-3, band);

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n=N given");
    if (n != 24 && n != 28 && n != 32) $fatal(1, "N must be 24, 28 or 32");
    #1 rst_n = 1'b0;
    wait (pll.analog.loaded);
    #(5 * period);
    rst_n = 1'b1;
    t_release = $realtime;
    $display("state %-7s at %8.3f us, band %0d", pll.control.sequencer.state.name(), 0.0, band);

    // A divide-ratio write just after release restarts the sequencer at once.
    if (n != 32) begin
      #(4 * period);
      @(negedge ref_clk);
      reg_wdata = {4'b0000, 1'b1, 1'b0, n == 28 ? 2'b01 : 2'b00};
      reg_write = 1'b1;
      @(negedge ref_clk);
      reg_write = 1'b0;
    end

    fork
      wait (lock === 1'b1);
      #(100000.0);
    join_any
    if (lock !== 1'b1) $fatal(1, "no lock within 100 us of reset release at N = %0d", n);
    if (pll.analog.assertion_failures > 0) $fatal(1, "%0d model assertions failed", pll.analog.assertion_failures);
    $display("cold_lock_us = %.3f", ($realtime - t_release) * 1e-3);

    // With +ready the run goes on through the trims to ready
    if ($test$plusargs("ready")) begin
      fork
        wait (ready === 1'b1);
        #(100000.0);
      join_any
      if (ready !== 1'b1) $fatal(1, "no ready within 100 us of lock at N = %0d", n);
      $display("ready_us = %.3f", ($realtime - t_release) * 1e-3);
    end
    $finish;
  end
endmodule
