// The control logic closed around the real-number model of the analog loop.
`timescale 1ns/1fs

module vp_pll (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       pd,
  output logic       hold,
  output logic       freeze,
  output logic [4:0] band,
  output logic [5:0] ctr,
  output logic [3:0] icp,
  output logic [1:0] div,
  output logic [5:0] trimi,
  output logic [5:0] trimq,
  output logic       qen,
  output logic       byp,
  output logic       ready,
  output logic       lock
);
  logic fb, wide, vlow, vhigh, dutyi, dutyq;

  vp_logic control (
    .clk(ref_clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .fb(fb), .wide(wide), .vlow(vlow), .vhigh(vhigh), .dutyi(dutyi), .dutyq(dutyq),
    .pd(pd), .hold(hold), .freeze(freeze), .band(band), .ctr(ctr), .icp(icp), .div(div),
    .trimi(trimi), .trimq(trimq), .qen(qen), .byp(byp), .ready(ready), .lock(lock)
  );

  vp_model analog (
    .ref_clk(ref_clk), .pd(pd), .hold(hold), .freeze(freeze), .band(band), .ctr(ctr), .icp(icp), .div(div),
    .trimi(trimi), .trimq(trimq), .qen(qen), .byp(byp),
    .fb(fb), .wide(wide), .vlow(vlow), .vhigh(vhigh), .dutyi(dutyi), .dutyq(dutyq)
  );

  // ASSERTIONS
  logic [4:0] band_before;
  logic       hold_before;

  always @(posedge ref_clk) begin
    if (rst_n === 1'b1) begin
      assert (!(ready === 1'b1) || lock === 1'b1) else analog.fail("ready without lock");
      assert (band === band_before || hold || hold_before || pd) else analog.fail("band changed with the loop closed");
    end
    band_before <= band;
    hold_before <= hold;
  end
endmodule
