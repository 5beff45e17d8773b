// Duty trim of the I and Q outputs by successive approximation.
module vp_trim #(
  parameter int SETTLE = 16      // reference cycles a step, detector RC about 20 ns
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,        // restores the codes of the last whole trim
  input  logic       dutyi,        // asynchronous, 1 when the high share is above 50 %
  input  logic       dutyq,
  output logic [5:0] code_i,
  output logic [5:0] code_q,
  output logic       done,         // one cycle
  output logic       fail          // valid with done, a code ended at 0 or 63
);

  localparam int TIMER_WIDTH = $clog2(SETTLE + 1);

  logic                   busy;
  logic [5:0]             saved_i;
  logic [5:0]             saved_q;
  logic [2:0]             bit_index;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   high_i;
  logic                   high_q;
  logic [5:0]             next_i;
  logic [5:0]             next_q;

  vp_sync #(.WIDTH(2)) duty_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({dutyi, dutyq}),
    .q     ({high_i, high_q})
  );

  // STEP DECISION

  // A high share above 50 % clears the trial bit, because a higher code
  // raises the duty. The next lower bit is set for the following trial.
  always_comb begin
    next_i = code_i;
    next_q = code_q;
    if (high_i)
      next_i[bit_index] = 1'b0;
    if (high_q)
      next_q[bit_index] = 1'b0;
    if (bit_index != 3'd0) begin
      next_i[bit_index - 3'd1] = 1'b1;
      next_q[bit_index - 3'd1] = 1'b1;
    end
  end

  // SEARCH

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_i    <= 6'd32;
      code_q    <= 6'd32;
      saved_i   <= 6'd32;
      saved_q   <= 6'd32;
      bit_index <= '0;
      timer     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        if (busy) begin
          code_i <= saved_i;
          code_q <= saved_q;
        end
        busy <= 1'b0;
      end else if (!busy) begin
        if (start) begin
          saved_i   <= code_i;
          saved_q   <= code_q;
          code_i    <= 6'd32;
          code_q    <= 6'd32;
          bit_index <= 3'd5;
          timer     <= '0;
          busy      <= 1'b1;
        end
      end else if (timer != TIMER_WIDTH'(SETTLE - 1)) begin
        timer <= timer + 1'b1;
      end else begin
        code_i <= next_i;
        code_q <= next_q;
        timer  <= '0;
        if (bit_index == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= (next_i == 6'd0) || (next_i == 6'd63) || (next_q == 6'd0) || (next_q == 6'd63);
        end else begin
          bit_index <= bit_index - 3'd1;
        end
      end
    end

endmodule
