// register block

module regs #(
  parameter logic [5:0] CTRL_RESET = 6'h25,
  parameter logic [2:0] NSEL_RESET = 3'd4,
  parameter logic [2:0] NSEL_MAX = 3'd6,
  parameter logic [9:0] CALK_RESET = 10'd224
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  // fields
  output logic        enable,
  output logic        standby,
  output logic        cal_en,
  output logic        band_force,
  output logic        trim_force,
  output logic        track_en,
  output logic [2:0]  nsel,
  output logic        nsel_write,
  output logic [3:0]  band_set,
  output logic [4:0]  trim_set,
  output logic        sign_set,
  output logic [9:0]  calk,

  // status and read-back
  input  logic        locked,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        cal_range,
  input  logic        lol_set,
  input  logic [3:0]  band_applied,
  input  logic [4:0]  trim_applied,
  input  logic        sign_applied,
  input  logic [15:0] tdcn,
  input  logic [15:0] tdcs
);

  localparam logic [2:0] CTRL = 3'd0, NSEL = 3'd1, BAND = 3'd2, TRIM = 3'd3,
                         CALK = 3'd4, STATUS = 3'd5, TDCN = 3'd6, TDCS = 3'd7;

  logic lol, reg_err;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {track_en, trim_force, band_force, cal_en, standby, enable} <= CTRL_RESET;
      nsel <= NSEL_RESET;
      nsel_write <= 1'b0;
      band_set <= '0;
      trim_set <= '0;
      sign_set <= 1'b0;
      calk <= CALK_RESET;
      lol <= 1'b0;
      reg_err <= 1'b0;
    end else begin
      nsel_write <= 1'b0;

      // clear sticky bits on a write of 1, but let a new event win
      if (we && addr == STATUS) begin
        if (wdata[4]) lol <= 1'b0;
        if (wdata[5]) reg_err <= 1'b0;
      end
      if (lol_set) lol <= 1'b1;

      if (we) case (addr)
        CTRL: {track_en, trim_force, band_force, cal_en, standby, enable} <= wdata[5:0];
        NSEL: begin
          nsel_write <= 1'b1;
          if (wdata > 16'(NSEL_MAX)) begin
            nsel <= NSEL_MAX;
            reg_err <= 1'b1;
          end else nsel <= wdata[2:0];
        end
        BAND: band_set <= wdata[3:0];
        TRIM: {sign_set, trim_set} <= wdata[5:0];
        CALK: if (wdata[9:0] == 10'd0) begin
          calk <= CALK_RESET;
          reg_err <= 1'b1;
        end else calk <= wdata[9:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (addr)
      CTRL: rdata = {10'd0, track_en, trim_force, band_force, cal_en, standby, enable};
      NSEL: rdata = {13'd0, nsel};
      BAND: rdata = {12'd0, band_applied};
      TRIM: rdata = {10'd0, sign_applied, trim_applied};
      CALK: rdata = {6'd0, calk};
      STATUS: rdata = {10'd0, reg_err, lol, cal_range, cal_fail, cal_done, locked};
      TDCN: rdata = tdcn;
      TDCS: rdata = tdcs;
      default: rdata = '0;
    endcase
  end

endmodule
