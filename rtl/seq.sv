// power-up, band search and lock sequencer

module seq #(
  parameter int BIAS_WAIT = 4,
  parameter int PRESET_WAIT = 8,
  parameter int RING_WAIT = 8,
  parameter int COUNT_SETTLE = 6,
  parameter int RELEASE_WAIT = 2,
  parameter int LOCK_TIMEOUT = 500,
  parameter int LOCK_SETTLE = 64,
  parameter logic [8:0] TARGET = 9'd64,
  parameter logic [8:0] DEFAULT_STEP = 9'd4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       cal_en,
  input  logic       band_force,
  input  logic [3:0] band_forced,
  input  logic       nsel_write,
  input  logic       det_locked,
  input  logic       slip,
  input  logic [8:0] count,
  input  logic       count_done,
  output logic       bias_en,
  output logic       hold,
  output logic       preset,
  output logic       ring_en,
  output logic       div_rst_n,
  output logic       loop_en,
  output logic       tdc_hold,
  output logic [3:0] band,
  output logic       det_enable,
  output logic       count_go,
  output logic       locked,
  output logic       cal_start,
  output logic       cal_pause,
  output logic       lol_set
);

  typedef enum logic [3:0] {
    OFF, BIAS, PRESET, RING, SEARCH, PICK, CHECK, RELEASE, ACQUIRE, REPRESET, RUN, STANDBY
  } state_t;

  state_t state;

  logic [8:0] timer;
  logic       waking;
  logic       searched;
  logic       renew;
  logic       research;
  logic       retried;
  logic       need_cal;
  logic       cal_en_q;
  logic       counting;

  // search registers
  logic [1:0] bit_index;
  logic [3:0] result;
  logic       kept_any;
  logic       extra;
  logic [8:0] count_high, count_low;
  logic [3:0] neighbour;
  logic [8:0] band_step;

  // compare the count in hand with the target
  logic       fast;
  logic [3:0] kept;
  logic [9:0] pair_sum;
  logic signed [9:0] error;
  logic [8:0] error_mag;

  assign fast = count >= TARGET;
  assign kept = fast ? band : result;
  assign pair_sum = 10'(count_high) + 10'(count_low);
  assign error = 10'(count) - 10'(TARGET);
  assign error_mag = error[9] ? 9'(-error) : 9'(error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      waking <= 1'b0;
      searched <= 1'b0;
      renew <= 1'b0;
      research <= 1'b0;
      retried <= 1'b0;
      need_cal <= 1'b0;
      cal_en_q <= 1'b0;
      counting <= 1'b0;
      bit_index <= '0;
      result <= '0;
      kept_any <= 1'b0;
      extra <= 1'b0;
      count_high <= '0;
      count_low <= '0;
      neighbour <= '0;
      band_step <= DEFAULT_STEP;
      band <= '0;
      count_go <= 1'b0;
      locked <= 1'b0;
      cal_start <= 1'b0;
      cal_pause <= 1'b0;
      lol_set <= 1'b0;
    end else begin
      count_go <= 1'b0;
      cal_start <= 1'b0;
      lol_set <= 1'b0;
      cal_en_q <= cal_en;
      if (cal_en && !cal_en_q) need_cal <= 1'b1;

      if (!enable) begin
        state <= OFF;
        locked <= 1'b0;
        cal_pause <= 1'b0;
        searched <= 1'b0;
        counting <= 1'b0;

      end else if (standby) begin
        if (state != STANDBY) begin
          state <= STANDBY;
          locked <= 1'b0;
          cal_pause <= 1'b1;
          counting <= 1'b0;
        end
        if (nsel_write) renew <= 1'b1;

      end else if (nsel_write && state != OFF && state != STANDBY && state != BIAS && state != PRESET
                   && state != RING) begin
        // restart the search with the ring running
        state <= REPRESET;
        timer <= 9'(PRESET_WAIT - 1);
        research <= 1'b1;
        searched <= 1'b0;
        locked <= 1'b0;
        cal_pause <= 1'b1;
        counting <= 1'b0;

      end else begin
        if (nsel_write) renew <= 1'b1;
        case (state)
          OFF: begin
            state <= BIAS;
            waking <= 1'b0;
            timer <= 9'(BIAS_WAIT - 1);
          end

          STANDBY: begin
            state <= BIAS;
            waking <= 1'b1;
            timer <= 9'(BIAS_WAIT - 1);
          end

          BIAS: if (timer == 0) begin
            state <= PRESET;
            timer <= 9'(PRESET_WAIT - 1);
          end else timer <= timer - 1'b1;

          PRESET: if (timer == 0) begin
            state <= RING;
            timer <= 9'(RING_WAIT - 1);
          end else timer <= timer - 1'b1;

          // check the kept band on wake, else search
          RING: if (timer == 0) begin
            timer <= 9'(COUNT_SETTLE - 1);
            research <= 1'b0;
            if (band_force) begin
              state <= RELEASE;
              timer <= 9'(RELEASE_WAIT - 1);
              band <= band_forced;
              retried <= 1'b1;
              if (!waking || renew || nsel_write || !searched) need_cal <= 1'b1;
              searched <= 1'b1;
              renew <= 1'b0;
            end else if (waking && searched && !renew && !nsel_write) begin
              state <= CHECK;
            end else begin
              state <= SEARCH;
              band <= 4'd8;
              bit_index <= 2'd3;
              result <= '0;
              kept_any <= 1'b0;
              extra <= 1'b0;
              searched <= 1'b0;
              renew <= 1'b0;
            end
          end else timer <= timer - 1'b1;

          // Search by halves for the slowest band at or above the target.
          // Its next slower band was the last trial refused, so both counts
          // are in hand at the end.
          SEARCH: if (!counting) begin
            if (timer == 0) begin
              count_go <= 1'b1;
              counting <= 1'b1;
            end else timer <= timer - 1'b1;
          end else if (count_done && !count_go) begin
            counting <= 1'b0;
            timer <= 9'(COUNT_SETTLE - 1);
            if (fast) begin
              kept_any <= 1'b1;
              count_high <= count;
              result <= band;
            end else if (!extra) count_low <= count;
            if (!extra && bit_index != 0) begin
              band <= kept | (4'd1 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
            end else if (!extra && !kept_any && !fast) begin
              // count band 0 as well when no band reached the target
              band <= '0;
              extra <= 1'b1;
            end else begin
              state <= PICK;
              if (extra) count_high <= count;
              result <= extra ? 4'd0 : kept;
            end
          end

          // pick the nearer of the pair and keep the band step
          PICK: begin
            state <= RELEASE;
            timer <= 9'(RELEASE_WAIT - 1);
            searched <= 1'b1;
            need_cal <= 1'b1;
            retried <= 1'b0;
            if (result == 4'd15) begin
              band <= 4'd15;
              neighbour <= 4'd14;
              band_step <= DEFAULT_STEP;
            end else begin
              if (pair_sum <= 10'(2 * TARGET)) begin
                band <= result;
                neighbour <= result + 1'b1;
              end else begin
                band <= result + 1'b1;
                neighbour <= result;
              end
              band_step <= (count_high > count_low) ? count_high - count_low : 9'd1;
            end
          end

          // Move the kept band by one when its count at vpre is off by more
          // than half a step, and search again when off by more than a step.
          CHECK: if (!counting) begin
            if (timer == 0) begin
              count_go <= 1'b1;
              counting <= 1'b1;
            end else timer <= timer - 1'b1;
          end else if (count_done && !count_go) begin
            counting <= 1'b0;
            if (error_mag > band_step) begin
              state <= SEARCH;
              timer <= 9'(COUNT_SETTLE - 1);
              band <= 4'd8;
              bit_index <= 2'd3;
              result <= '0;
              kept_any <= 1'b0;
              extra <= 1'b0;
              searched <= 1'b0;
            end else begin
              state <= RELEASE;
              timer <= 9'(RELEASE_WAIT - 1);
              retried <= 1'b0;
              if ({error_mag, 1'b0} > {1'b0, band_step}) begin
                if (!error[9] && band != 4'd15) band <= band + 1'b1;
                if (error[9] && band != 4'd0) band <= band - 1'b1;
                neighbour <= band;
              end else if (!error[9]) neighbour <= (band == 4'd15) ? 4'd14 : band + 1'b1;
              else neighbour <= (band == 4'd0) ? 4'd1 : band - 1'b1;
            end
          end

          RELEASE: if (timer == 0) begin
            state <= ACQUIRE;
            timer <= 9'(LOCK_TIMEOUT - 1);
          end else timer <= timer - 1'b1;

          // wait for lock, then retry once on the neighbouring band
          ACQUIRE: if (det_locked) begin
            state <= RUN;
            timer <= 9'(LOCK_SETTLE - 1);
            locked <= 1'b1;
          end else if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (!retried && !band_force) begin
            state <= REPRESET;
            timer <= 9'(PRESET_WAIT - 1);
            band <= neighbour;
            retried <= 1'b1;
            research <= 1'b0;
          end else begin
            state <= REPRESET;
            timer <= 9'(PRESET_WAIT - 1);
            research <= 1'b1;
            searched <= 1'b0;
            lol_set <= 1'b1;
          end

          REPRESET: if (timer == 0) begin
            if (research) begin
              state <= RING;
              timer <= '0;
              waking <= 1'b0;
            end else begin
              state <= RELEASE;
              timer <= 9'(RELEASE_WAIT - 1);
            end
          end else timer <= timer - 1'b1;

          RUN: if (slip || !det_locked) begin
            state <= REPRESET;
            timer <= 9'(PRESET_WAIT - 1);
            research <= 1'b1;
            searched <= 1'b0;
            locked <= 1'b0;
            lol_set <= 1'b1;

          // Hand the loop to the calibration only after its phase has settled,
          // because four equal counts allow a phase error of several ns.
          end else if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            cal_pause <= 1'b0;
            if (need_cal && cal_en) begin
              cal_start <= 1'b1;
              need_cal <= 1'b0;
            end
          end

          default: state <= OFF;
        endcase
      end
    end
  end

  // register the core controls from the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      hold <= 1'b0;
      preset <= 1'b0;
      ring_en <= 1'b0;
      div_rst_n <= 1'b0;
      loop_en <= 1'b0;
      tdc_hold <= 1'b0;
      det_enable <= 1'b0;
    end else begin
      bias_en <= state != OFF && state != STANDBY;
      hold <= state == STANDBY || (state == BIAS && waking);
      preset <= state == PRESET || state == RING || state == SEARCH || state == PICK || state == CHECK
                || state == RELEASE || state == REPRESET;
      ring_en <= state == RING || state == SEARCH || state == PICK || state == CHECK || state == RELEASE
                 || state == ACQUIRE || state == REPRESET || state == RUN;
      div_rst_n <= state == SEARCH || state == PICK || state == CHECK || state == ACQUIRE || state == RUN;
      loop_en <= state == ACQUIRE || state == RUN;
      tdc_hold <= state == STANDBY;
      det_enable <= state == ACQUIRE || state == RUN;
    end
  end

endmodule
