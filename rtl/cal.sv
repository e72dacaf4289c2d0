// offset calibration

module cal #(
  parameter logic [9:0] CALK_RESET = 10'd224,
  parameter int         WINDOWS = 64,
  parameter int         SETTLE = 64,
  parameter int         TRACK_PERIOD = 4096
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        locked,
  input  logic        pause,
  input  logic        track_en,
  input  logic [9:0]  calk,
  input  logic [6:0]  tdc_cnt,
  input  logic        tdc_ovf,
  input  logic [7:0]  tdc_ph,
  output logic        tdc_arm,
  output logic        tdc_clr,
  output logic        tdc_swap,
  output logic [30:0] trim,
  output logic        tsign,
  output logic [4:0]  code,
  output logic        busy,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        cal_range,
  output logic [1:0]  cal_steps,
  output logic [15:0] tdcn,
  output logic [15:0] tdcs
);

  typedef enum logic [3:0] {
    IDLE, ZERO, MEAS1, DIV1, SETTLING, MEAS2, DIV2, FIT, DONE, TRACK
  } state_t;

  state_t state;

  logic        start_q, go, pending, request, restart;
  logic        stalled, resume;
  logic        meas_go, meas_done, meas_ovf;
  logic signed [12:0] count_n, count_s;
  logic signed [12:0] d1;
  logic [10:0] mag1;
  logic        sign1;
  logic [4:0]  code1;
  logic [9:0]  unit16;
  logic [9:0]  k16;

  assign k16 = (calk == 10'd0) ? CALK_RESET : calk;
  assign go = start & ~start_q;
  assign request = go | pending;
  assign restart = request && locked && !pause;
  assign resume = stalled && locked && !pause;

  // Abort on loss of lock or counter overflow. A pause (standby or a forced
  // trim) cancels the measurement in progress instead, and it is made again
  // once the pause ends in lock.
  logic abort;
  assign abort = (busy || state == TRACK) && ((!locked && !pause) || (meas_done && meas_ovf));

  tdc_meas #(.WINDOWS(WINDOWS)) measure (
    .clk(clk), .rst_n(rst_n), .go(meas_go), .cancel(abort || restart || pause),
    .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .tdc_swap(tdc_swap),
    .count_n(count_n), .count_s(count_s), .done(meas_done), .ovf(meas_ovf)
  );

  // divider
  logic        div_start, div_done;
  logic [19:0] div_num, div_den, div_quo;

  cal_divide #(.W(20)) divider (
    .clk(clk), .rst_n(rst_n), .start(div_start),
    .num(div_num), .den(div_den), .quo(div_quo), .done(div_done)
  );

  // signed difference of the two orders
  logic signed [12:0] diff;
  logic [12:0] diff_mag;
  assign diff = count_n - count_s;
  assign diff_mag = diff[12] ? 13'(-diff) : diff;

  // change of the offset by the first step, in the sense of d1
  logic signed [13:0] change;
  logic [13:0] change_mag;
  assign change = sign1 ? 14'(d1) - 14'(diff) : 14'(diff) - 14'(d1);
  assign change_mag = change[13] ? 14'(-change) : change;

  // step sequencer
  logic [12:0] track_timer;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= IDLE;
      start_q <= 1'b0;
      pending <= 1'b0;
      stalled <= 1'b0;
      code <= '0; tsign <= 1'b0;
      busy <= 1'b0;
      cal_done <= 1'b0; cal_fail <= 1'b0; cal_range <= 1'b0;
      cal_steps <= '0;
      meas_go <= 1'b0;
      div_start <= 1'b0; div_num <= '0; div_den <= '0;
      d1 <= '0; mag1 <= '0; sign1 <= 1'b0; code1 <= '0;
      unit16 <= '0;
      track_timer <= '0;
      tdcn <= '0; tdcs <= '0;
    end else begin
      start_q <= start;
      meas_go <= 1'b0;
      div_start <= 1'b0;

      // Hold a start until it can be served in lock and out of a pause. A
      // start in any state begins a new calibration, because the status
      // register has no busy bit and a start must not be lost.
      if (go) pending <= 1'b1;

      if (meas_done) begin
        tdcn <= 16'(count_n);
        tdcs <= 16'(count_s);
      end

      if (abort && state == TRACK) begin
        // A loss of lock only ends the tracking run, and the code and cal_done
        // stay. An overflow in lock also sets cal_fail, which stops tracking.
        state <= DONE;
        stalled <= 1'b0;
        track_timer <= 13'(TRACK_PERIOD - 1);
        cal_range <= 1'b0;
        if (locked) cal_fail <= 1'b1;
      end else if (abort) begin
        state <= IDLE;
        stalled <= 1'b0;
        busy <= 1'b0;
        cal_fail <= 1'b1;
        cal_done <= 1'b0;
        cal_range <= 1'b0;
        code <= '0;
        tsign <= 1'b0;
      end else if (restart) begin
        if (code != 0) state <= ZERO;
        else state <= MEAS1;
        pending <= 1'b0;
        stalled <= 1'b0;
        busy <= 1'b1;
        cal_done <= 1'b0; cal_fail <= 1'b0; cal_range <= 1'b0;
        cal_steps <= '0;
        code <= '0; tsign <= 1'b0;
        track_timer <= 13'(SETTLE - 1);
        meas_go <= (code == 0);
      end else begin
        case (state)
          IDLE: ;

          // start a tracking run only in lock and out of a pause
          DONE: if (track_en && !cal_fail && !pause) begin
            if (track_timer != 0) track_timer <= track_timer - 1'b1;
            else if (locked) begin
              state <= TRACK;
              meas_go <= 1'b1;
              track_timer <= 13'(TRACK_PERIOD - 1);
            end
          end

          // settle after the old code is removed
          ZERO: if (pause) stalled <= 1'b1;
          else if (resume) begin
            stalled <= 1'b0;
            track_timer <= 13'(SETTLE - 1);
          end else if (track_timer == 0) begin
            state <= MEAS1;
            meas_go <= 1'b1;
          end else track_timer <= track_timer - 1'b1;

          // step one: M1 = round(16 |d1| / K16)
          MEAS1: if (meas_done) begin
            d1 <= diff;
            mag1 <= diff_mag[10:0];
            sign1 <= ~diff[12] && (diff != 0);
            div_num <= 20'({diff_mag, 5'd0}) + 20'(k16);
            div_den <= 20'({k16, 1'b0});
            div_start <= 1'b1;
            state <= DIV1;
          end else if (pause) stalled <= 1'b1;
          else if (resume) begin
            stalled <= 1'b0;
            meas_go <= 1'b1;
          end
          DIV1: if (div_done) begin
            cal_steps <= 2'd1;
            if (div_quo == 0) begin
              state <= DONE;
              busy <= 1'b0;
              cal_done <= 1'b1;
              unit16 <= k16;
              track_timer <= 13'(TRACK_PERIOD - 1);
            end else begin
              if (div_quo > 31) begin
                code1 <= 5'd31;
                code <= 5'd31;
                cal_range <= 1'b1;
              end else begin
                code1 <= div_quo[4:0];
                code <= div_quo[4:0];
              end
              tsign <= sign1;
              track_timer <= 13'(SETTLE - 1);
              state <= SETTLING;
            end
          end

          SETTLING: if (pause) stalled <= 1'b1;
          else if (resume) begin
            stalled <= 1'b0;
            track_timer <= 13'(SETTLE - 1);
          end else if (track_timer == 0) begin
            state <= MEAS2;
            meas_go <= 1'b1;
          end else track_timer <= track_timer - 1'b1;

          // Step two fits the count per unit as (d1 - r) / M1, so
          // M2 = round(M1 |d1| / |d1 - r|). A change below a quarter of the
          // expected one counts as no change, because noise alone would
          // otherwise send the code to full scale. On a failed fit M1 is kept
          // only when it took more than half a unit off the offset.
          MEAS2: if (meas_done) begin
            cal_steps <= 2'd2;
            if (change[13] || (20'(change_mag) << 6) < 20'(code1) * 20'(k16)) begin
              state <= DONE;
              busy <= 1'b0;
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
              unit16 <= k16;
              track_timer <= 13'(TRACK_PERIOD - 1);
              if ((20'(diff_mag) << 5) + 20'(k16) > (20'(mag1) << 5)) begin
                code <= '0;
                tsign <= 1'b0;
                cal_range <= 1'b0;
              end
            end else begin
              div_num <= ((20'(code1) * 20'(mag1)) << 1) + 20'(change_mag);
              div_den <= 20'({change_mag, 1'b0});
              div_start <= 1'b1;
              state <= DIV2;
            end
          end else if (pause) stalled <= 1'b1;
          else if (resume) begin
            stalled <= 1'b0;
            meas_go <= 1'b1;
          end
          // cal_range follows the final code, not the first step. Code 0 is
          // held on tsign low, the sign on which the offset was measured.
          DIV2: if (div_done) begin
            if (div_quo > 31) begin
              code <= 5'd31;
              cal_range <= 1'b1;
            end else begin
              code <= div_quo[4:0];
              cal_range <= 1'b0;
            end
            if (div_quo == 0) tsign <= 1'b0;
            div_num <= 20'({change_mag, 5'd0}) + 20'(code1);
            div_den <= 20'({code1, 1'b0});
            div_start <= 1'b1;
            busy <= 1'b0;
            cal_done <= 1'b1;
            state <= FIT;
          end

          // fitted unit for tracking, in 1/16 counts, found after cal_done
          FIT: if (div_done) begin
            unit16 <= (div_quo > 20'd1023) ? 10'd1023 : div_quo[9:0];
            state <= DONE;
            track_timer <= 13'(TRACK_PERIOD - 1);
          end

          // Tracking moves the signed code one unit when the residual
          // exceeds half a unit. The period runs from one measurement start
          // to the next.
          TRACK: if (meas_done) begin
            state <= DONE;
            track_timer <= track_timer - 1'b1;
            cal_range <= 1'b0;
            if ((20'(diff_mag) << 5) > 20'(unit16) && unit16 != 0) begin
              if (code == 0) begin
                code <= 5'd1;
                tsign <= ~diff[12];
              end else if (tsign == ~diff[12]) begin
                if (code == 31) cal_range <= 1'b1;
                else code <= code + 1'b1;
              end else begin
                code <= code - 1'b1;
                if (code == 1) tsign <= 1'b0;
              end
            end
          end else if (pause) stalled <= 1'b1;
          else if (resume) begin
            stalled <= 1'b0;
            meas_go <= 1'b1;
            track_timer <= 13'(TRACK_PERIOD - 1);
          end else track_timer <= track_timer - 1'b1;

          default: state <= IDLE;
        endcase
      end
    end
  end

  // thermometer code to the pump
  always_comb begin
    for (int i = 0; i < 31; i++) trim[i] = (i < code);
  end

endmodule

// restoring divider, one quotient bit a cycle
/* verilator lint_off DECLFILENAME */
module cal_divide #(
  parameter int W = 20
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic [W-1:0] num,
  input  logic [W-1:0] den,
  output logic [W-1:0] quo,
  output logic         done
);

  logic [W-1:0] rem;
  logic [W-1:0] divisor;
  logic [$clog2(W+1)-1:0] bits;
  logic         running;
  logic [W:0]   shifted;
  logic [W+1:0] trial;

  assign shifted = {rem, quo[W-1]};
  assign trial = {1'b0, shifted} - {2'b0, divisor};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      rem <= '0; quo <= '0; divisor <= '0;
      bits <= '0; running <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem <= '0;
        quo <= num;
        divisor <= den;
        bits <= ($clog2(W+1))'(W);
        running <= 1'b1;
      end else if (running) begin
        if (trial[W+1]) begin
          rem <= shifted[W-1:0];
          quo <= {quo[W-2:0], 1'b0};
        end else begin
          rem <= trial[W-1:0];
          quo <= {quo[W-2:0], 1'b1};
        end
        bits <= bits - 1'b1;
        if (bits == 1) begin
          running <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
/* verilator lint_on DECLFILENAME */
