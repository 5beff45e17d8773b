// Feedback edge count over a gate of reference cycles.
module vp_fbcount #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb,
  input  logic             fb_rst_n,     // feedback domain, synchronised release
  input  logic             start,        // ignored while busy
  input  logic             abort,
  input  logic [7:0]       window,       // gate length, reference cycles
  output logic             busy,
  output logic             done,         // one cycle, count valid
  output logic [WIDTH-1:0] count
);

  typedef enum logic [1:0] {IDLE, FLUSH, OPEN, DRAIN} phase_t;

  phase_t           phase;
  logic [8:0]       timer;
  logic             gate;
  logic             gate_launch;
  logic             seen;
  logic             ack;
  logic [1:0]       gate_fb;          // synchroniser, [1] is the gate in use
  logic [WIDTH-1:0] count_fb;

  logic [8:0] window_end;
  logic [8:0] return_limit;

  assign window_end   = {1'b0, window} - 9'd1;
  assign return_limit = {window, 1'b0} - 9'd1;
  assign busy         = (phase != IDLE);

  // GATE CONTROL

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      gate  <= 1'b0;
      seen  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
        gate  <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              timer <= '0;
              seen  <= 1'b0;
              if (ack) begin
                phase <= FLUSH;
              end else begin
                phase <= OPEN;
                gate  <= 1'b1;
              end
            end

          // A gate left open by an earlier abort must be seen closed first
          FLUSH:
            if (!ack) begin
              phase <= OPEN;
              gate  <= 1'b1;
              timer <= '0;
            end else if (timer == return_limit) begin
              phase <= IDLE;
              count <= '0;
              done  <= 1'b1;
            end else begin
              timer <= timer + 9'd1;
            end

          OPEN: begin
            seen  <= seen | ack;
            timer <= timer + 9'd1;
            if (timer == window_end) begin
              phase <= DRAIN;
              gate  <= 1'b0;
            end
          end

          // The count is read once the closed gate has come back, and a count
          // that has not come back within two windows is taken as zero.
          DRAIN: begin
            seen  <= seen | ack;
            timer <= timer + 9'd1;
            if (seen && !ack) begin
              phase <= IDLE;
              count <= count_fb;
              done  <= 1'b1;
            end else if (timer == return_limit) begin
              phase <= IDLE;
              count <= '0;
              done  <= 1'b1;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end

  // The gate is launched on the falling edge, so a feedback clock in lock
  // samples it half a reference period away from its change.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      gate_launch <= 1'b0;
    else
      gate_launch <= gate;

  // FEEDBACK DOMAIN

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      gate_fb  <= 2'b00;
      count_fb <= '0;
    end else begin
      gate_fb <= {gate_fb[0], gate_launch};
      if (gate_fb[1]) begin
        if (count_fb != {WIDTH{1'b1}})
          count_fb <= count_fb + 1'b1;
      end else if (gate_fb[0]) begin
        count_fb <= '0;
      end
    end

  // RETURN

  vp_sync return_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gate_fb[1]),
    .q     (ack)
  );

endmodule
