// Reference monitor clocked by the feedback clock.
module vp_refmon #(
  parameter int MISSING = 8      // feedback edges with no reference edge
) (
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  input  logic wide,             // PFD flag, asynchronous
  input  logic locked,           // lock, reference domain
  output logic ref_lost,         // feedback domain
  output logic ref_lost_sync,    // reference domain, also the acknowledge
  output logic gap,              // a PFD pulse past the wide threshold while locked
  output logic gap_sync          // reference domain
);

  logic [3:0] binary;
  logic [3:0] gray;
  logic [3:0] gray_fb;
  logic [3:0] gray_last;
  logic       ref_edge;
  logic [3:0] missing;
  logic       ack;
  logic       locked_fb;
  logic       gap_fb;
  logic       gap_ack;
  logic       gap_clear_n;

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

  // MISSED EDGE

  // While locked, a PFD pulse longer than the wide threshold means that an edge is
  // missing, so the catcher is clocked by wide itself and stops the pump about 1 ns
  // into the pulse. It is cleared on a feedback edge once reference edges have
  // returned and the reference domain has seen the event.
  vp_sync lock_sync (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (locked),
    .q     (locked_fb)
  );

  always_ff @(posedge wide or negedge gap_clear_n)
    if (!gap_clear_n)
      gap <= 1'b0;
    else
      gap <= locked_fb;

  vp_sync gap_to_fb (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (gap),
    .q     (gap_fb)
  );

  vp_sync gap_to_ref (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gap),
    .q     (gap_sync)
  );

  vp_sync gap_ack_sync (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (gap_sync),
    .q     (gap_ack)
  );

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n)
      gap_clear_n <= 1'b0;
    else
      gap_clear_n <= !(gap_fb && gap_ack && ref_edge);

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
