// Start-up sequencer of the loop.
module vp_seq #(
  parameter int BIAS_CYCLES  = 90,      // after reset, with the bias settled before rst_n rises
  parameter int WAKE_CYCLES  = 300,     // after power-down, the bias restarting (1.3 to 1.6 us)
  parameter int RING_CYCLES  = 10,
  parameter int CLOSE_CYCLES = 2,
  parameter int LOCK_TIMEOUT = 2000
) (
  input  logic clk,
  input  logic rst_n,

  // REGISTERS
  input  logic pd_request,
  input  logic manual,
  input  logic byp,
  input  logic restart,
  input  logic trim_request,
  input  logic band_write,

  // ENGINES
  input  logic band_done,
  input  logic band_fail,
  input  logic lock,
  input  logic settled,           // four good windows in a row
  input  logic lost,
  input  logic trim_done,
  input  logic trim_end_code,
  input  logic ref_lost,          // synchronised

  output logic band_start,
  output logic band_load,
  output logic band_abort,
  output logic trim_start,
  output logic trim_abort,
  output logic lock_enable,

  // ANALOG CONTROL
  output logic pd,
  output logic hold,
  output logic freeze,
  output logic q_force,

  // STATUS
  output logic ready,
  output logic loss,
  output logic cal_fail,
  output logic trim_fail,
  output logic relock_set
);

  typedef enum logic [3:0] {
    OFF, BIAS, RING, BAND, CLOSE, LOCK, TRIM, READY, REFLOST, FAIL
  } state_t;

  state_t      state;
  state_t      next;
  logic [11:0] timer;
  logic        enter;             // next state is entered afresh
  logic        trim_due;
  logic        trim_due_next;
  logic        trim_wanted;
  logic        calibrated;
  logic        lost_before;       // lock lost once since the loop was last ready
  logic        waking;            // BIAS entered from power-down
  logic        reband;
  logic        needs_reference;

  assign trim_wanted  = trim_due && !byp && !manual;
  assign reband       = band_write && manual;
  assign needs_reference = (state == BAND) || (state == CLOSE) || (state == LOCK) ||
                        (state == TRIM) || (state == READY);

  // NEXT STATE

  always_comb begin
    next  = state;
    enter = 1'b0;

    if (pd_request) begin
      next = OFF;
    end else if (restart) begin
      next  = BIAS;
      enter = 1'b1;
    end else if (ref_lost && needs_reference) begin
      next = REFLOST;
    end else if (reband && state != OFF && state != BIAS && state != RING) begin
      next  = BAND;
      enter = 1'b1;
    end else begin
      case (state)
        OFF:     next = BIAS;
        BIAS:    if (timer == 12'((waking ? WAKE_CYCLES : BIAS_CYCLES) - 1)) next = RING;
        RING:    if (timer == 12'(RING_CYCLES - 1)) next = BAND;
        BAND:
          if (manual ? (timer == 12'd1) : band_done) begin
            if (band_fail && !manual)
              next = FAIL;
            else
              next = CLOSE;
          end
        CLOSE:   if (timer == 12'(CLOSE_CYCLES - 1)) next = LOCK;
        LOCK:
          if (lost && lost_before)
            next = FAIL;
          else if (lost)
            next = BAND;
          else if (settled && trim_wanted)
            next = TRIM;
          else if (settled)
            next = READY;
          else if (timer == 12'(LOCK_TIMEOUT - 1))
            next = FAIL;
        TRIM:
          if (lost && lost_before)
            next = FAIL;
          else if (lost)
            next = BAND;
          else if (trim_done || byp)
            next = READY;
        READY:
          if (lost)
            next = BAND;
          else if (trim_wanted)
            next = TRIM;
        REFLOST:
          if (!ref_lost && calibrated)
            next = CLOSE;
          else if (!ref_lost)
            next = BAND;
        FAIL:    ;
        default: next = OFF;
      endcase
    end

    if (next != state)
      enter = 1'b1;
  end

  always_comb begin
    trim_due_next = trim_due;
    if (state == TRIM && trim_done)
      trim_due_next = 1'b0;
    if (trim_request || (next == BIAS && enter))
      trim_due_next = 1'b1;
  end

  // ENGINE CONTROL

  // The band moves one cycle after hold has risen and has settled a cycle
  // before hold falls, so it never changes while the loop is closed.
  assign band_start  = (state == BAND) && (timer == 12'd0) && !manual && !enter;
  assign band_load   = (state == BAND) && (timer == 12'd0) && manual && !enter;
  assign band_abort  = (state == BAND) && enter && !band_done;
  assign trim_start  = (state == TRIM) && (timer == 12'd0) && !enter;
  assign trim_abort  = (state == TRIM) && enter && !trim_done;
  assign relock_set  = lost && ((state == LOCK) || (state == TRIM) || (state == READY));

  // STATE AND OUTPUTS

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= BIAS;
      timer       <= '0;
      trim_due    <= 1'b1;
      calibrated  <= 1'b0;
      lost_before <= 1'b0;
      waking      <= 1'b0;
      pd          <= 1'b0;
      hold        <= 1'b1;
      freeze      <= 1'b0;
      q_force     <= 1'b1;
      ready       <= 1'b0;
      lock_enable <= 1'b0;
      loss        <= 1'b0;
      cal_fail    <= 1'b0;
      trim_fail   <= 1'b0;
    end else begin
      state    <= next;
      timer    <= enter ? '0 : (timer == '1 ? timer : timer + 12'd1);
      trim_due <= trim_due_next;

      pd          <= (next == OFF);
      hold        <= (next == OFF) || (next == BIAS) || (next == RING) || (next == BAND) || (next == FAIL);
      freeze      <= (next == REFLOST);
      ready       <= (next == READY);
      lock_enable <= (next == CLOSE) || (next == LOCK) || (next == TRIM) || (next == READY);
      q_force     <= (next == TRIM) ||
                     (trim_due_next && next != READY && next != FAIL && next != OFF);

      if (next == BIAS && enter)
        waking <= (state == OFF);

      // A second loss before ready ends the calibration, so a target just out of reach
      // cannot cycle through band search for ever
      if ((next == BIAS && enter) || next == READY)
        lost_before <= 1'b0;
      else if (relock_set)
        lost_before <= 1'b1;

      // Calibration status
      if (next == BAND && enter)
        calibrated <= 1'b0;
      else if (state == BAND && next == CLOSE)
        calibrated <= 1'b1;

      if ((next == BIAS || next == BAND) && enter)
        cal_fail <= 1'b0;
      else if (next == FAIL && enter)
        cal_fail <= 1'b1;

      if (next == BIAS && enter)
        trim_fail <= 1'b0;
      else if (state == TRIM && trim_done)
        trim_fail <= trim_end_code;

      if (next == BIAS && enter)
        loss <= 1'b0;
      else if (relock_set)
        loss <= 1'b1;
      else if (state == LOCK && lock)
        loss <= 1'b0;
    end

endmodule
