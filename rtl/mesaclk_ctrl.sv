// mesaclk control logic

module mesaclk_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic [6:0]  tdc_cnt,
  input  logic        tdc_ovf,
  input  logic [7:0]  tdc_ph,
  input  logic        bus_we,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        ring_en,
  output logic        loop_en,
  output logic        bias_en,
  output logic        preset,
  output logic        hold,
  output logic [3:0]  band,
  output logic        tsign,
  output logic [30:0] trim,
  output logic [2:0]  swallow,
  output logic        div_rst_n,
  output logic        tdc_swap,
  output logic        tdc_arm,
  output logic        tdc_clr,
  output logic        locked
);

  // Assert the reset at once and release it on ref_clk. The calibration and
  // TDC measurement reset synchronously, so they take their own copy.
  logic reset_first, reset_n, sync_reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_first <= 1'b0;
      reset_n <= 1'b0;
      sync_reset_n <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      reset_n <= reset_first;
      sync_reset_n <= reset_first;
    end
  end

  // registers
  logic        enable, standby, cal_en, band_force, trim_force, track_en;
  logic [2:0]  nsel;
  logic        nsel_write;
  logic [3:0]  band_set;
  logic [4:0]  trim_set;
  logic        sign_set;
  logic [9:0]  calk;
  logic        lol_set;
  logic [4:0]  code_applied;
  logic        cal_done, cal_fail, cal_range;
  logic        done_applied, fail_applied, range_applied;
  logic [15:0] tdcn, tdcs;

  regs registers (
    .clk(ref_clk), .rst_n(reset_n),
    .we(bus_we), .addr(bus_addr), .wdata(bus_wdata), .rdata(bus_rdata),
    .enable(enable), .standby(standby), .cal_en(cal_en), .band_force(band_force),
    .trim_force(trim_force), .track_en(track_en),
    .nsel(nsel), .nsel_write(nsel_write), .band_set(band_set), .trim_set(trim_set),
    .sign_set(sign_set), .calk(calk),
    .locked(locked), .cal_done(done_applied), .cal_fail(fail_applied), .cal_range(range_applied),
    .lol_set(lol_set), .band_applied(band), .trim_applied(code_applied), .sign_applied(tsign),
    .tdcn(tdcn), .tdcs(tdcs)
  );

  // lock detector
  logic       det_enable, det_locked, slip;
  logic       count_go, count_done;
  logic [8:0] count;

  lockdet detector (
    .clk(ref_clk), .rst_n(reset_n), .fb(fb), .enable(det_enable), .count_go(count_go),
    .locked(det_locked), .slip(slip), .count(count), .count_done(count_done)
  );

  // sequencer
  logic [3:0] band_found;
  logic       tdc_hold, cal_start, cal_pause;

  seq sequencer (
    .clk(ref_clk), .rst_n(reset_n),
    .enable(enable), .standby(standby), .cal_en(cal_en), .band_force(band_force),
    .band_forced(band_set), .nsel_write(nsel_write),
    .det_locked(det_locked), .slip(slip), .count(count), .count_done(count_done),
    .bias_en(bias_en), .hold(hold), .preset(preset), .ring_en(ring_en), .div_rst_n(div_rst_n),
    .loop_en(loop_en), .tdc_hold(tdc_hold), .band(band_found), .det_enable(det_enable),
    .count_go(count_go), .locked(locked), .cal_start(cal_start), .cal_pause(cal_pause),
    .lol_set(lol_set)
  );

  // calibration, paused in standby and while the trim is forced
  logic [30:0] cal_trim;
  logic        cal_tsign;
  logic [4:0]  cal_code;
  logic        meas_clr;
  logic        cal_busy;
  logic [1:0]  cal_steps;

  cal calibration (
    .clk(ref_clk), .rst_n(sync_reset_n), .start(cal_start), .locked(locked),
    .pause(cal_pause || trim_force), .track_en(track_en), .calk(calk),
    .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .tdc_arm(tdc_arm), .tdc_clr(meas_clr), .tdc_swap(tdc_swap),
    .trim(cal_trim), .tsign(cal_tsign), .code(cal_code), .busy(cal_busy),
    .cal_done(cal_done), .cal_fail(cal_fail), .cal_range(cal_range),
    .cal_steps(cal_steps), .tdcn(tdcn), .tdcs(tdcs)
  );

  // Hold the TDC cleared in standby. The hold is retimed to the falling edge
  // like the measurement's own clear.
  logic clr_hold;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) clr_hold <= 1'b0;
    else clr_hold <= tdc_hold;
  end

  assign tdc_clr = meas_clr | clr_hold;

  // Apply the forced band and trim through registers. The calibration's
  // status bits are registered with its code, so STATUS never shows a result
  // before the core has its code.
  logic [30:0] forced_trim;

  always_comb begin
    for (int i = 0; i < 31; i++) forced_trim[i] = (i < trim_set);
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      band <= '0;
      trim <= '0;
      tsign <= 1'b0;
      code_applied <= '0;
      done_applied <= 1'b0;
      fail_applied <= 1'b0;
      range_applied <= 1'b0;
      swallow <= 3'd4;
    end else begin
      band <= band_force ? band_set : band_found;
      trim <= trim_force ? forced_trim : cal_trim;
      tsign <= trim_force ? sign_set : cal_tsign;
      code_applied <= trim_force ? trim_set : cal_code;
      done_applied <= cal_done;
      fail_applied <= cal_fail;
      range_applied <= cal_range;
      swallow <= nsel;
    end
  end

  // drop status bits that no register shows
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = cal_busy ^ (^cal_steps);
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
