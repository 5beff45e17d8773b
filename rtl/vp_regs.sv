// Register block of the control logic.
module vp_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // CONTROL
  output logic [1:0] div,
  output logic       pd,
  output logic       qen,
  output logic       byp,
  output logic       manual,
  output logic [3:0] icp,
  output logic [4:0] band_manual,
  output logic [5:0] trimi_manual,
  output logic [5:0] trimq_manual,

  // EVENTS, one cycle after the write
  output logic       restart,        // div or manual changed
  output logic       trim_request,   // qen set or byp cleared
  output logic       band_write,

  // READ BACK
  input  logic [4:0] band,
  input  logic [5:0] trimi,
  input  logic [5:0] trimq,
  input  logic [5:0] ctr,
  input  logic [5:0] status,         // ref_lost, trim_fail, cal_fail, loss of lock, lock, ready
  input  logic       relock_set,
  input  logic       gap_set         // a reference edge missed while locked
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] ICP    = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] TRIMI  = 3'd3;
  localparam logic [2:0] TRIMQ  = 3'd4;
  localparam logic [2:0] CTR    = 3'd5;
  localparam logic [2:0] STATUS = 3'd6;

  logic relock;
  logic ref_gap;
  logic write_ctrl;

  assign write_ctrl = reg_write && (reg_addr == CTRL);

  // WRITE

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      div          <= 2'b10;
      pd           <= 1'b0;
      qen          <= 1'b1;
      byp          <= 1'b0;
      manual       <= 1'b0;
      icp          <= 4'd4;
      band_manual  <= 5'd16;
      trimi_manual <= 6'd32;
      trimq_manual <= 6'd32;
      restart      <= 1'b0;
      trim_request <= 1'b0;
      band_write   <= 1'b0;
    end else begin
      restart      <= write_ctrl && (reg_wdata[1:0] != div || reg_wdata[5] != manual);
      trim_request <= write_ctrl && ((reg_wdata[3] && !qen) || (!reg_wdata[4] && byp));
      band_write   <= reg_write && (reg_addr == BAND);

      if (reg_write)
        case (reg_addr)
          CTRL: begin
            div    <= reg_wdata[1:0];
            pd     <= reg_wdata[2];
            qen    <= reg_wdata[3];
            byp    <= reg_wdata[4];
            manual <= reg_wdata[5];
          end
          ICP:     icp          <= reg_wdata[3:0];
          BAND:    band_manual  <= reg_wdata[4:0];
          TRIMI:   trimi_manual <= reg_wdata[5:0];
          TRIMQ:   trimq_manual <= reg_wdata[5:0];
          default: ;
        endcase
    end

  // STICKY RELOCK

  // A new relock wins over a clear in the same cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      relock <= 1'b0;
    else if (relock_set)
      relock <= 1'b1;
    else if (reg_write && reg_addr == STATUS && reg_wdata[6])
      relock <= 1'b0;

  // STICKY REFERENCE GAP

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ref_gap <= 1'b0;
    else if (gap_set)
      ref_gap <= 1'b1;
    else if (reg_write && reg_addr == STATUS && reg_wdata[7])
      ref_gap <= 1'b0;

  // READ

  always_comb
    case (reg_addr)
      CTRL:    reg_rdata = {2'b00, manual, byp, qen, pd, div};
      ICP:     reg_rdata = {4'b0000, icp};
      BAND:    reg_rdata = {3'b000, band};
      TRIMI:   reg_rdata = {2'b00, trimi};
      TRIMQ:   reg_rdata = {2'b00, trimq};
      CTR:     reg_rdata = {2'b00, ctr};
      STATUS:  reg_rdata = {ref_gap, relock, status};
      default: reg_rdata = 8'h00;
    endcase

endmodule
