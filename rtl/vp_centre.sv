// Background centring of vctrl by the slow frequency DAC.
module vp_centre #(
  parameter int WAIT = 16000     // reference cycles after a step, four DAC filter time constants
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,     // locked
  input  logic       vlow,       // asynchronous, vctrl below 0.45 V
  input  logic       vhigh,      // asynchronous, vctrl above 0.70 V
  output logic [5:0] ctr
);

  localparam int TIMER_WIDTH = $clog2(WAIT);

  logic [TIMER_WIDTH-1:0] timer;
  logic                   low;
  logic                   high;

  vp_sync #(.WIDTH(2)) monitor_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({vlow, vhigh}),
    .q     ({low, high})
  );

  // A high vctrl means that the ring runs slow for its band, so the code
  // goes up, which raises the frequency and lets the loop bring vctrl down.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctr   <= 6'd32;
      timer <= '0;
    end else if (timer != '0) begin
      timer <= timer - 1'b1;
    end else if (enable) begin
      if (high && !low && ctr != 6'd63) begin
        ctr   <= ctr + 6'd1;
        timer <= TIMER_WIDTH'(WAIT - 1);
      end else if (low && !high && ctr != 6'd0) begin
        ctr   <= ctr - 6'd1;
        timer <= TIMER_WIDTH'(WAIT - 1);
      end
    end

endmodule
