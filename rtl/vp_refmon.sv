// Reference monitor clocked by the feedback clock.
module vp_refmon #(
  parameter int MISSING = 8      // feedback edges with no reference edge
) (
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  output logic ref_lost,         // feedback domain
  output logic ref_lost_sync     // reference domain, also the acknowledge
);

  logic [3:0] binary;
  logic [3:0] gray;
  logic [3:0] gray_fb;
  logic [3:0] gray_last;
  logic       ref_edge;
  logic [3:0] missing;
  logic       ack;

  // REFERENCE PHASE

  // A Gray count changes one bit a cycle, so the feedback domain samples
  // either the old or the new value. It is launched on the falling edge for
  // the same reason as the count gate.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 4'd1;
      gray   <= (binary + 4'd1) ^ ((binary + 4'd1) >> 1);
    end

  vp_sync #(.WIDTH(4)) phase_sync (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (gray),
    .q     (gray_fb)
  );

  // FEEDBACK DOMAIN

  assign ref_edge = (gray_fb != gray_last);

  // The flag clears only once the reference domain has acknowledged it.
  // Its clock was stopped, and it would otherwise miss a short outage.
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      gray_last <= '0;
      missing   <= '0;
      ref_lost  <= 1'b0;
    end else begin
      gray_last <= gray_fb;
      if (ref_edge)
        missing <= '0;
      else if (missing != 4'(MISSING))
        missing <= missing + 4'd1;

      if (!ref_edge && missing == 4'(MISSING - 1))
        ref_lost <= 1'b1;
      else if (ref_edge && ack)
        ref_lost <= 1'b0;
    end

  // HANDSHAKE

  vp_sync lost_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (ref_lost),
    .q     (ref_lost_sync)
  );

  vp_sync ack_sync (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (ref_lost_sync),
    .q     (ack)
  );

endmodule
