// behavioural GRO TDC for the calibration benches

`timescale 1ps/1ps

module cal_tdc_model #(
  parameter int SEED = 1
) (
  input  logic       ref_clk,
  input  logic       arm,
  input  logic       clr,
  input  logic       swap,
  output logic [6:0] cnt,
  output logic       ovf,
  output logic [7:0] ph
);

  // counts per window in each order, and per-window jitter in stages, set by the bench
  real window_normal = 7.0;
  real window_swapped = 7.0;
  real jitter = 0.0;

  int  seed = SEED;
  real ring = 0.0;
  int  steps_total = 0;
  int  windows = 0;
  int  state;
  int  count_a;
  int  count_b;

  // ring phases ph0..ph3 in states 0 to 7, as the cell's clear and stage wiring give them
  function automatic logic [3:0] state_phases(input int s);
    case (s)
      0: return 4'b1010;
      1: return 4'b1011;
      2: return 4'b1001;
      3: return 4'b1101;
      4: return 4'b0101;
      5: return 4'b0100;
      6: return 4'b0110;
      default: return 4'b0010;
    endcase
  endfunction

  // Count A steps on state 7 to 0 and count B on 3 to 4. A is shown in
  // states 2 to 5, B elsewhere, and both saturate at 127 once B wraps.
  always_comb begin
    state = steps_total % 8;
    count_a = steps_total / 8;
    count_b = (steps_total + 4) / 8;
    ovf = (count_b > 127);
    if (ovf) cnt = 7'd127;
    else if (state >= 2 && state <= 5) cnt = 7'(count_a);
    else cnt = 7'(count_b);
    ph[3:0] = state_phases(state);
    ph[7:4] = ~state_phases(state);
  end

  // clear the ring and both counts
  always @(posedge clr) begin
    steps_total = 0;
    ring = 0.0;
  end

  // advance the ring through one window on every armed reference edge
  always @(posedge ref_clk) begin
    real width;
    int  steps;
    if (arm) begin
      width = swap ? window_swapped : window_normal;
      if (jitter > 0.0) width = width + jitter * $dist_normal(seed, 0, 1000) / 1000.0;
      if (width < 0.0) width = 0.0;
      steps = $rtoi($floor(ring + width));
      ring = ring + width - steps;
      steps_total = steps_total + steps;
      windows = windows + 1;
    end
  end

endmodule
