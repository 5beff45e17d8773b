// Control logic of the volute PLL, clocked by the reference.
module vp_logic #(
  parameter int REACH        = 7,       // count error over 128 cycles that the vctrl window absorbs (6 %)
  parameter int WALK         = 2,       // bands counted beyond the neighbour when both lie on one side
  parameter int LOCK_TIMEOUT = 2000,    // reference cycles of lock wait before cal_fail
  parameter int CENTRE_WAIT  = 16000    // reference cycles between centring steps
) (
  input  logic       clk,            // reference clock, 100 MHz
  input  logic       rst_n,          // asynchronous power-on reset
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,      // combinational

  input  logic       fb,             // feedback clock, asynchronous
  input  logic       wide,           // PFD pulse longer than about 1 ns
  input  logic       vlow,
  input  logic       vhigh,
  input  logic       dutyi,
  input  logic       dutyq,

  output logic       pd,
  output logic       hold,
  output logic       freeze,
  output logic [4:0] band,
  output logic [5:0] ctr,
  output logic [3:0] icp,
  output logic [1:0] div,
  output logic [5:0] trimi,
  output logic [5:0] trimq,
  output logic       qen,
  output logic       byp,
  output logic       ready,
  output logic       lock
);

  logic       clk_rst_n;
  logic       fb_enable;
  logic       fb_rst_n;

  logic       qen_request;
  logic       byp_request;
  logic       pd_request;
  logic       manual;
  logic [4:0] band_manual;
  logic [5:0] trimi_manual;
  logic [5:0] trimq_manual;
  logic       restart;
  logic       trim_request;
  logic       band_write;

  logic       band_start;
  logic       band_load;
  logic       band_abort;
  logic       band_done;
  logic       band_fail;
  logic       trim_start;
  logic       trim_abort;
  logic       trim_done;
  logic       trim_end_code;
  logic [5:0] trim_code_i;
  logic [5:0] trim_code_q;
  logic       lock_enable;
  logic       lock_window;
  logic       lock_settled;
  logic       lost;
  logic       ref_lost;
  logic       ref_lost_sync;
  logic       ref_gone;
  logic       gap;
  logic       gap_sync;
  logic       seq_freeze;
  logic       seq_ready;
  logic       q_force;
  logic       loss;
  logic       cal_fail;
  logic       trim_fail;
  logic       relock_set;

  // RESETS

  vp_reset_sync clk_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (clk_rst_n)
  );

  // The feedback domain is held in reset while powered down, so a flag
  // cannot stay stuck when the ring stops. Its reset comes from a flop, which
  // is glitch-free and clears the domain even before the first feedback edge.
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n)
      fb_enable <= 1'b0;
    else
      fb_enable <= !pd;

  vp_reset_sync fb_reset (
    .clk        (fb),
    .rst_n      (fb_enable),
    .rst_sync_n (fb_rst_n)
  );

  // REGISTERS

  vp_regs regs (
    .clk          (clk),
    .rst_n        (clk_rst_n),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .div          (div),
    .pd           (pd_request),
    .qen          (qen_request),
    .byp          (byp_request),
    .manual       (manual),
    .icp          (icp),
    .band_manual  (band_manual),
    .trimi_manual (trimi_manual),
    .trimq_manual (trimq_manual),
    .restart      (restart),
    .trim_request (trim_request),
    .band_write   (band_write),
    .band         (band),
    .trimi        (trimi),
    .trimq        (trimq),
    .ctr          (ctr),
    .status       ({ref_lost, trim_fail, cal_fail, loss, lock, ready}),
    .relock_set   (relock_set),
    .gap_set      (gap_sync)
  );

  // SEQUENCER

  vp_seq #(
    .LOCK_TIMEOUT (LOCK_TIMEOUT)
  ) sequencer (
    .clk           (clk),
    .rst_n         (clk_rst_n),
    .pd_request    (pd_request),
    .manual        (manual),
    .byp           (byp_request),
    .restart       (restart),
    .trim_request  (trim_request),
    .band_write    (band_write),
    .band_done     (band_done),
    .band_fail     (band_fail),
    .lock          (lock_window),
    .settled       (lock_settled),
    .lost          (lost),
    .trim_done     (trim_done),
    .trim_end_code (trim_end_code),
    .ref_lost      (ref_lost_sync),
    .band_start    (band_start),
    .band_load     (band_load),
    .band_abort    (band_abort),
    .trim_start    (trim_start),
    .trim_abort    (trim_abort),
    .lock_enable   (lock_enable),
    .pd            (pd),
    .hold          (hold),
    .freeze        (seq_freeze),
    .q_force       (q_force),
    .ready         (seq_ready),
    .loss          (loss),
    .cal_fail      (cal_fail),
    .trim_fail     (trim_fail),
    .relock_set    (relock_set)
  );

  // BAND SEARCH

  vp_bandcal #(
    .REACH (REACH),
    .WALK  (WALK)
  ) band_search (
    .clk       (clk),
    .rst_n     (clk_rst_n),
    .fb        (fb),
    .fb_rst_n  (fb_rst_n),
    .start     (band_start),
    .abort     (band_abort),
    .load      (band_load),
    .load_band (band_manual),
    .band      (band),
    .done      (band_done),
    .fail      (band_fail)
  );

  // LOCK DETECTOR

  vp_lockdet lock_detector (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .fb          (fb),
    .fb_rst_n    (fb_rst_n),
    .wide        (wide),
    .enable      (lock_enable),
    .gap         (gap_sync),
    .lock        (lock_window),
    .settled     (lock_settled),
    .lost        (lost)
  );

  // REFERENCE MONITOR

  vp_refmon reference_monitor (
    .clk           (clk),
    .rst_n         (clk_rst_n),
    .fb            (fb),
    .fb_rst_n      (fb_rst_n),
    .wide          (wide),
    .locked        (lock_window),
    .ref_lost      (ref_lost),
    .ref_lost_sync (ref_lost_sync),
    .gap           (gap),
    .gap_sync      (gap_sync)
  );

  // DUTY TRIM

  vp_trim duty_trim (
    .clk    (clk),
    .rst_n  (clk_rst_n),
    .start  (trim_start),
    .abort  (trim_abort),
    .dutyi  (dutyi),
    .dutyq  (dutyq),
    .code_i (trim_code_i),
    .code_q (trim_code_q),
    .done   (trim_done),
    .fail   (trim_end_code)
  );

  // CENTRING

  vp_centre #(
    .WAIT (CENTRE_WAIT)
  ) centring (
    .clk    (clk),
    .rst_n  (clk_rst_n),
    .enable (lock),
    .vlow   (vlow),
    .vhigh  (vhigh),
    .ctr    (ctr)
  );

  // OUTPUTS

  // A lost reference stops clk, so these gates act without it.
  assign ref_gone = ref_lost || ref_lost_sync;
  assign lock     = lock_window && !ref_gone;
  assign ready    = seq_ready && !ref_gone;
  assign freeze   = seq_freeze || ref_lost || gap;

  assign trimi = manual ? trimi_manual : trim_code_i;
  assign trimq = manual ? trimq_manual : trim_code_q;
  assign qen   = qen_request || q_force;
  assign byp   = byp_request;

endmodule
