`timescale 1ns/1fs

module tb_step;
  logic ref_clk = 1'b0;
  logic fb, wide, vlow, vhigh, dutyi, dutyq;
  logic [4:0] band;
  logic [3:0] icp;
  logic [1:0] div;
  real vctrl, step, stop, t_ref [$], t_fb [$];
  int  n;

  vp_model analog (
    .ref_clk(ref_clk), .pd(1'b0), .hold(1'b0), .freeze(1'b0), .band(band), .ctr(6'd32), .icp(icp),
    .div(div), .trimi(6'd32), .trimq(6'd32), .qen(1'b1), .byp(1'b0),
    .fb(fb), .wide(wide), .vlow(vlow), .vhigh(vhigh), .dutyi(dutyi), .dutyq(dutyq)
  );

  // SETTINGS
  initial begin
    int value;
    if (!($value$plusargs("band=%d", value))) $fatal(1, "no +band");
    band = value;
    if (!($value$plusargs("icp=%d", value))) $fatal(1, "no +icp");
    icp = value;
    if (!($value$plusargs("n=%d", n))) $fatal(1, "no +n");
    case (n)
      24: div = 2'b00;
      28: div = 2'b01;
      32: div = 2'b10;
      default: $fatal(1, "N must be 24, 28 or 32");
    endcase
    if (!($value$plusargs("vctrl=%g", vctrl))) $fatal(1, "no +vctrl");
    if (!($value$plusargs("step=%g", step))) $fatal(1, "no +step");
    if (!($value$plusargs("stop=%g", stop))) $fatal(1, "no +stop");
  end

  // REFERENCE
  // The ring is placed so that its first feedback edge meets the first reference edge of an unstepped
  // reference, and every reference edge then comes step seconds late.
  initial begin
    real period, f_start;
    wait (analog.loaded);
    #0;
    period = 1e9 / analog.f_ref;
    f_start = analog.band_f[band] * $exp(analog.band_k[band] * (vctrl - analog.vmid));
    analog.preset(vctrl, f_start * (period * 1e-9 - analog.t_delay_div));
    #(period + step * 1e9);
    forever begin
      ref_clk = 1'b1;
      #(period / 2.0);
      ref_clk = 1'b0;
      #(period / 2.0);
    end
  end

  // OFFSETS
  always @(posedge ref_clk) begin
    t_ref.push_back($realtime * 1e-9);
    report();
  end

  always @(posedge fb) begin
    t_fb.push_back($realtime * 1e-9);
    report();
  end

  task automatic report();
    while (t_ref.size() > 0 && t_fb.size() > 0)
      $display("offset %.9e %.9e", t_ref[0], t_fb.pop_front() - t_ref.pop_front());
  endtask

  initial begin
    wait (analog.loaded);
    #(stop * 1e9);
    if (analog.assertion_failures > 0) $fatal(1, "%0d model assertions failed", analog.assertion_failures);
    $display("done");
    $finish;
  end
endmodule
