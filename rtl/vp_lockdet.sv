// Lock and loss-of-lock detection over windows of reference cycles.
module vp_lockdet #(
  parameter int WINDOW = 64,
  parameter int SETTLE = 4         // good windows in a row before settled
) (
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  input  logic wide,             // asynchronous pulse from the PFD
  input  logic enable,           // loop closed
  input  logic gap,              // missed reference edge, synchronised
  output logic lock,
  output logic settled,          // lock held over the last SETTLE windows
  output logic lost              // one cycle, lock dropped after two bad windows
);

  logic       count_done;
  logic       count_busy;
  logic [9:0] count;
  logic       wide_caught;
  logic       wide_caught_sync;
  logic       wide_clear_n;
  logic       wide_level;
  logic       wide_event;
  logic       wide_flag;
  logic       good;
  logic       gap_flag;
  logic       void_before;       // the last window was not judged
  logic       judged;
  logic       bad_before;
  logic [2:0] good_run;

  // WIDE CAPTURE

  // A pulse of about 1 ns can fall between reference edges, so it sets a flop
  // that the reference domain clears once it has seen it. The clear is a flop
  // held low in reset, so the catcher starts known without a wide edge. The
  // level is sampled as well to catch a flag that stays high.
  always_ff @(posedge wide or negedge wide_clear_n)
    if (!wide_clear_n)
      wide_caught <= 1'b0;
    else
      wide_caught <= 1'b1;

  vp_sync #(.WIDTH(2)) wide_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({wide_caught, wide}),
    .q     ({wide_caught_sync, wide_level})
  );

  assign wide_event = wide_caught_sync || wide_level;

  // WINDOW VERDICT

  assign good    = (count == 10'(WINDOW)) && !wide_flag && !wide_event;
  // A window with a missed reference edge is not judged, unless the one before was
  // not judged either, so a loop that keeps raising wide still loses lock
  assign judged  = !gap_flag || void_before;
  assign lost    = enable && count_done && !good && judged && bad_before && lock;
  assign settled = lock && (good_run == 3'(SETTLE));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wide_clear_n <= 1'b0;
      wide_flag    <= 1'b0;
      gap_flag     <= 1'b0;
      void_before  <= 1'b0;
      lock         <= 1'b0;
      bad_before   <= 1'b0;
      good_run     <= '0;
    end else begin
      wide_clear_n <= !wide_caught_sync;

      if (!enable) begin
        wide_flag   <= 1'b0;
        gap_flag    <= 1'b0;
        void_before <= 1'b0;
        lock        <= 1'b0;
        bad_before  <= 1'b0;
        good_run    <= '0;
      end else if (count_done) begin
        wide_flag   <= 1'b0;
        gap_flag    <= gap;
        void_before <= !judged;
        if (judged) begin
          bad_before <= !good;
          if (good)
            lock <= 1'b1;
          else if (bad_before)
            lock <= 1'b0;
        end
        // A loop that slips slowly passes single windows between its slips
        if (!good || gap_flag)
          good_run <= '0;
        else if (good_run != 3'(SETTLE))
          good_run <= good_run + 3'd1;
      end else begin
        wide_flag <= wide_flag | wide_event;
        gap_flag  <= gap_flag | gap;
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
