`timescale 1ns/1fs

module tb_reset;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;              // falls at 1 ns, a power-on reset
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_rdata;
  logic       pd, hold, freeze, qen, byp, ready, lock;
  logic [4:0] band;
  logic [5:0] ctr, trimi, trimq;
  logic [3:0] icp;
  logic [1:0] div;
  bit   [15:0] unknown = '0;         // one bit an output port

  vp_logic dut (
    .clk(clk), .rst_n(rst_n), .reg_write(1'b0), .reg_addr(reg_addr), .reg_wdata(8'd0), .reg_rdata(reg_rdata),
    .fb(1'b0), .wide(1'b0), .vlow(1'b0), .vhigh(1'b0), .dutyi(1'b0), .dutyq(1'b0),
    .pd(pd), .hold(hold), .freeze(freeze), .band(band), .ctr(ctr), .icp(icp), .div(div),
    .trimi(trimi), .trimq(trimq), .qen(qen), .byp(byp), .ready(ready), .lock(lock)
  );

  always #5 clk = ~clk;

  task automatic sample();
    for (int a = 0; a < 8; a++) begin
      reg_addr = a;
      #0.1;
      if ($isunknown(reg_rdata)) unknown[0] = 1;
    end
    if ($isunknown(pd))     unknown[1] = 1;
    if ($isunknown(hold))   unknown[2] = 1;
    if ($isunknown(freeze)) unknown[3] = 1;
    if ($isunknown(band))   unknown[4] = 1;
    if ($isunknown(ctr))    unknown[5] = 1;
    if ($isunknown(icp))    unknown[6] = 1;
    if ($isunknown(div))    unknown[7] = 1;
    if ($isunknown(trimi))  unknown[8] = 1;
    if ($isunknown(trimq))  unknown[9] = 1;
    if ($isunknown(qen))    unknown[10] = 1;
    if ($isunknown(byp))    unknown[11] = 1;
    if ($isunknown(ready))  unknown[12] = 1;
    if ($isunknown(lock))   unknown[13] = 1;
  endtask

  // Outputs are read in reset with the clock running and again after release.
  initial begin
    string names [0:13];
    names = '{"reg_rdata", "pd", "hold", "freeze", "band", "ctr", "icp", "div", "trimi", "trimq", "qen", "byp",
              "ready", "lock"};
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    sample();
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    sample();
    foreach (names[i]) if (unknown[i]) $display("info %s unknown", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
