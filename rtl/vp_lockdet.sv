// Lock and loss-of-lock detection over windows of reference cycles.
module vp_lockdet #(
  parameter int WINDOW = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic async_rst_n,      // unsynchronised, clears the wide capture
  input  logic fb,
  input  logic fb_rst_n,
  input  logic wide,             // asynchronous pulse from the PFD
  input  logic enable,           // loop closed
  output logic lock,
  output logic lost              // one cycle, lock dropped after two bad windows
);

  logic       count_done;
  logic       count_busy;
  logic [9:0] count;
  logic       wide_toggle;
  logic       wide_toggle_sync;
  logic       wide_toggle_last;
  logic       wide_level;
  logic       wide_event;
  logic       wide_flag;
  logic       good;
  logic       bad_before;

  // WIDE CAPTURE

  // A pulse of about 1 ns would slip between reference edges, so it clocks a
  // toggle that is synchronised. The level is sampled as well to catch a flag
  // that stays high across a whole window.
  always_ff @(posedge wide or negedge async_rst_n)
    if (!async_rst_n)
      wide_toggle <= 1'b0;
    else
      wide_toggle <= ~wide_toggle;

  vp_sync #(.WIDTH(2)) wide_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({wide_toggle, wide}),
    .q     ({wide_toggle_sync, wide_level})
  );

  assign wide_event = (wide_toggle_sync != wide_toggle_last) || wide_level;

  // WINDOW VERDICT

  assign good = (count == 10'(WINDOW)) && !wide_flag && !wide_event;
  assign lost = enable && count_done && !good && bad_before && lock;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wide_toggle_last <= 1'b0;
      wide_flag        <= 1'b0;
      lock             <= 1'b0;
      bad_before       <= 1'b0;
    end else begin
      wide_toggle_last <= wide_toggle_sync;

      if (!enable) begin
        wide_flag  <= 1'b0;
        lock       <= 1'b0;
        bad_before <= 1'b0;
      end else if (count_done) begin
        wide_flag  <= 1'b0;
        bad_before <= !good;
        if (good)
          lock <= 1'b1;
        else if (bad_before)
          lock <= 1'b0;
      end else begin
        wide_flag <= wide_flag | wide_event;
      end
    end

  // COUNTER

  vp_fbcount counter (
    .clk      (clk),
    .rst_n    (rst_n),
    .fb       (fb),
    .fb_rst_n (fb_rst_n),
    .start    (enable && !count_busy),
    .abort    (!enable),
    .window   (8'(WINDOW)),
    .busy     (count_busy),
    .done     (count_done),
    .count    (count)
  );

endmodule
