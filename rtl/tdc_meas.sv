// TDC measurement in both orders

module tdc_meas #(
  parameter int WINDOWS = 64
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               go,
  input  logic               cancel,
  input  logic [6:0]         tdc_cnt,
  input  logic               tdc_ovf,
  input  logic [7:0]         tdc_ph,
  output logic               tdc_arm,
  output logic               tdc_clr,
  output logic               tdc_swap,
  output logic signed [12:0] count_n,
  output logic signed [12:0] count_s,
  output logic               done,
  output logic               ovf
);

  typedef enum logic [2:0] {
    M_IDLE, M_SWAP, M_CLEAR, M_WAIT, M_ARM, M_READ
  } meas_t;

  meas_t meas;

  logic [12:0] timer;
  logic        order;
  logic        arm_d, clr_d, swap_d;

  // Sample the TDC on the rising edge that opens a window, before the ring
  // moves. The ring's first step comes 62 ps after ref at ff and 84 ps at tt,
  // and fb can lead ref in the swapped order, so these flops must take their
  // clock well inside that.
  logic [6:0] cnt_m, cnt_s;
  logic [7:0] ph_m, ph_s;
  logic       ovf_m, ovf_s;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cnt_m <= '0; cnt_s <= '0;
      ph_m  <= '0; ph_s  <= '0;
      ovf_m <= 1'b0; ovf_s <= 1'b0;
    end else begin
      cnt_m <= tdc_cnt; cnt_s <= cnt_m;
      ph_m  <= tdc_ph; ph_s <= ph_m;
      ovf_m <= tdc_ovf; ovf_s <= ovf_m;
    end
  end

  // Sample it again on the falling edge, half a period after the window,
  // once the count has settled, and synchronise on the next rising edge.
  logic [6:0] end_cnt_m, end_cnt_s;
  logic [7:0] end_ph_m, end_ph_s;

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      end_cnt_m <= '0;
      end_ph_m  <= '0;
    end else begin
      end_cnt_m <= tdc_cnt;
      end_ph_m  <= tdc_ph;
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      end_cnt_s <= '0;
      end_ph_s  <= '0;
    end else begin
      end_cnt_s <= end_cnt_m;
      end_ph_s  <= end_ph_m;
    end
  end

  logic signed [10:0] reading, ending;

  tdc_decode decode_start (.cnt(cnt_s), .ph(ph_s), .count(reading));
  tdc_decode decode_end (.cnt(end_cnt_s), .ph(end_ph_s), .count(ending));

  // Each window adds its own steps, from the start read to the end read, so
  // a step that the held ring makes between the two reads is left out. Both
  // reads of the window at edge n are synchronised by edge n + 2.
  logic               window_1, window_2;
  logic signed [12:0] total;

  always_ff @(posedge clk) begin
    if (!rst_n || cancel || meas == M_IDLE) begin
      window_1 <= 1'b0;
      window_2 <= 1'b0;
    end else begin
      window_1 <= arm_d;
      window_2 <= window_1;
    end
  end

  // normal then swapped order, one window run each
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      meas <= M_IDLE;
      order <= 1'b0;
      timer <= '0;
      arm_d <= 1'b0; clr_d <= 1'b0; swap_d <= 1'b0;
      total <= '0;
      count_n <= '0; count_s <= '0;
      done <= 1'b0; ovf <= 1'b0;
    end else begin
      done <= 1'b0;
      if (window_2) total <= total + 13'(ending) - 13'(reading);
      if (cancel) begin
        meas <= M_IDLE;
        arm_d <= 1'b0; clr_d <= 1'b0; swap_d <= 1'b0;
      end else case (meas)
        M_IDLE: if (go) begin
          meas <= M_SWAP;
          order <= 1'b0;
          swap_d <= 1'b0;
          ovf <= 1'b0;
          timer <= 13'd2;
        end
        M_SWAP: if (timer == 0) begin
          meas <= M_CLEAR;
          clr_d <= 1'b1;
          timer <= 13'd2;
        end else timer <= timer - 1'b1;
        M_CLEAR: if (timer == 0) begin
          meas <= M_WAIT;
          clr_d <= 1'b0;
          timer <= 13'd4;
        end else timer <= timer - 1'b1;
        M_WAIT: if (timer == 0) begin
          meas <= M_ARM;
          total <= '0;
          arm_d <= 1'b1;
          timer <= 13'(WINDOWS - 1);
        end else timer <= timer - 1'b1;
        M_ARM: if (timer == 0) begin
          meas <= M_READ;
          arm_d <= 1'b0;
          timer <= 13'd6;
        end else timer <= timer - 1'b1;
        M_READ: if (timer == 0) begin
          if (order) count_s <= total;
          else       count_n <= total;
          if (ovf_s) ovf <= 1'b1;
          if (order) begin
            meas <= M_IDLE;
            swap_d <= 1'b0;
            done <= 1'b1;
          end else begin
            meas <= M_SWAP;
            order <= 1'b1;
            swap_d <= 1'b1;
            timer <= 13'd2;
          end
        end else timer <= timer - 1'b1;
        default: meas <= M_IDLE;
      endcase
    end
  end

  // Retime the TDC controls to the falling edge of the reference. In lock the
  // ref and fb edges sit near the rising edge, so arm, clr and swap change
  // half a period away from them and every run holds exactly WINDOWS windows.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      tdc_arm <= 1'b0; tdc_clr <= 1'b0; tdc_swap <= 1'b0;
    end else begin
      tdc_arm <= arm_d; tdc_clr <= clr_d; tdc_swap <= swap_d;
    end
  end

endmodule
