// Band search by feedback frequency count.
module vp_bandcal #(
  parameter int REACH = 7,   // count error over 128 cycles that the vctrl window absorbs
  parameter int WALK  = 2    // further bands that may be counted after the neighbour band, 0 to 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       load,           // apply load_band instead of searching
  input  logic [4:0] load_band,
  output logic [4:0] band,           // band in use, trial band while searching
  output logic       done,           // one cycle
  output logic       fail            // valid with done
);

  localparam int FINAL_WINDOW = 128;

  typedef enum logic [1:0] {IDLE, MEASURE, DECIDE} phase_t;

  phase_t      phase;
  logic [2:0]  step;                 // 0 to 4 binary search, 5 neighbour and walked bands
  logic [4:0]  code;                 // bits decided so far
  logic        count_start;
  logic        count_done;
  logic [9:0]  count;
  logic [7:0]  window;
  logic        fast;
  logic        has_slow;             // band code + 1 exists
  logic [9:0]  count_fast;           // at band code
  logic [9:0]  count_slow;           // at band code + 1
  logic [9:0]  error_fast;
  logic [9:0]  error_slow;
  logic        pick_slow;
  logic [4:0]  chosen;
  logic [9:0]  error_chosen;
  logic [1:0]  walks;
  logic        walk_up;
  logic        walk_down;

  always_comb
    case (step)
      3'd0, 3'd1: window = 8'd16;
      3'd2:       window = 8'd32;
      3'd3:       window = 8'd64;
      default:    window = 8'd128;
    endcase

  assign fast = (count > {2'b00, window});

  // FINAL CHOICE

  function automatic logic [9:0] distance(input logic [9:0] value);
    distance = (value > 10'(FINAL_WINDOW)) ? value - 10'(FINAL_WINDOW) : 10'(FINAL_WINDOW) - value;
  endfunction

  assign error_fast   = distance(count_fast);
  assign error_slow   = distance(count_slow);
  assign pick_slow    = has_slow && (error_slow < error_fast);
  assign chosen       = pick_slow ? code + 5'd1 : code;
  assign error_chosen = pick_slow ? error_slow : error_fast;

  // A 16-cycle window cannot tell a trial band up to 6 % fast from one on
  // target, so the search can end beside that band with the target up to two
  // bands slower. When both final bands lie on the same side of the target,
  // the pair moves one band towards it and the new band is counted over 128.
  assign walk_up   = (walks != 2'd0) && has_slow && (count_slow > 10'(FINAL_WINDOW)) && (code != 5'd30);
  assign walk_down = (walks != 2'd0) && (count_fast < 10'(FINAL_WINDOW)) && (code != 5'd0);

  // SEARCH

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      step        <= '0;
      code        <= '0;
      band        <= 5'd16;
      has_slow    <= 1'b0;
      walks       <= '0;
      count_fast  <= '0;
      count_slow  <= '0;
      count_start <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else if (load && phase == IDLE) begin
        band <= load_band;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              phase       <= MEASURE;
              step        <= '0;
              code        <= '0;
              band        <= 5'd16;
              has_slow    <= 1'b1;
              walks       <= 2'(WALK);
              count_start <= 1'b1;
            end

          MEASURE:
            if (count_done) begin
              if (step < 3'd4) begin
                if (fast)
                  code <= band;
                band        <= (fast ? band : code) | (5'd8 >> step);
                step        <= step + 3'd1;
                count_start <= 1'b1;
              end else if (step == 3'd4) begin
                // The last step leaves the boundary between code and code + 1,
                // and the band not yet counted over 128 cycles is counted next.
                step <= 3'd5;
                if (fast) begin
                  code       <= band;
                  count_fast <= count;
                  if (band == 5'd31) begin
                    has_slow <= 1'b0;
                    phase    <= DECIDE;
                  end else begin
                    band        <= band + 5'd1;
                    count_start <= 1'b1;
                  end
                end else begin
                  count_slow  <= count;
                  band        <= code;
                  count_start <= 1'b1;
                end
              end else begin
                if (band == code)
                  count_fast <= count;
                else
                  count_slow <= count;
                phase <= DECIDE;
              end
            end

          DECIDE:
            if (walk_up) begin
              code        <= code + 5'd1;
              count_fast  <= count_slow;
              band        <= code + 5'd2;
              walks       <= walks - 2'd1;
              count_start <= 1'b1;
              phase       <= MEASURE;
            end else if (walk_down) begin
              code        <= code - 5'd1;
              count_slow  <= count_fast;
              has_slow    <= 1'b1;
              band        <= code - 5'd1;
              walks       <= walks - 2'd1;
              count_start <= 1'b1;
              phase       <= MEASURE;
            end else begin
              band  <= chosen;
              fail  <= (chosen == 5'd0 || chosen == 5'd31) && (error_chosen > 10'(REACH));
              done  <= 1'b1;
              phase <= IDLE;
            end

          default: phase <= IDLE;
        endcase
      end
    end

  // COUNTER

  vp_fbcount counter (
    .clk      (clk),
    .rst_n    (rst_n),
    .fb       (fb),
    .fb_rst_n (fb_rst_n),
    .start    (count_start),
    .abort    (abort),
    .window   (window),
    .busy     (),
    .done     (count_done),
    .count    (count)
  );

endmodule
