// behavioural GRO TDC for the calibration benches

`timescale 1ps/1ps

module cal_tdc_model #(
  parameter int  SEED = 1,
  parameter real PERIOD = 4000.0,
  parameter real STAGE = 15.3,
  parameter real DEAD = 0.0,
  parameter bit  TRUNCATE = 1'b0
) (
  input  logic       ref_clk,
  input  logic       arm,
  input  logic       clr,
  input  logic       swap,
  output logic [6:0] cnt,
  output logic       ovf,
  output logic [7:0] ph
);

  // window lengths (ps) in each order and rms jitter a window, set by the bench
  real window_normal = 110.0;
  real window_swapped = 110.0;
  real jitter = 0.0;

  // stage delay, dead time a window and truncation, which a bench may change
  real stage = STAGE;
  real dead = DEAD;
  bit  truncate = TRUNCATE;

  // The ring starts latency (ps) after the reference edge and steps every
  // stage through the window. Over the off-time the held part-stage moves by
  // drift stages, drift_at (ps) after the reference edge, and a move past a
  // whole stage steps the ring.
  real latency = 80.0;
  real drift = 0.0;
  real drift_at = 3000.0;

  int  seed = SEED;
  real phase = 0.0;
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
  int  run = 0;

  always @(posedge clr) begin
    run = run + 1;
    steps_total = 0;
    phase = 0.0;
  end

  // step the ring, unless a clear has come since the window
  task automatic step_ring(input int steps, input real delay, input real spacing, input int owner);
    #(delay);
    for (int k = 0; k < steps && owner == run; k++) begin
      steps_total = steps_total + 1;
      #(spacing);
    end
  endtask

  task automatic hold_ring(input real delay, input int owner);
    int moved;
    #(delay);
    if (owner == run) begin
      moved = $rtoi($floor(phase + drift));
      phase = phase + drift - moved;
      steps_total = steps_total + moved;
    end
  endtask

  // run the ring through one window on every armed reference edge
  always @(posedge ref_clk) begin
    real width;
    real first;
    int  steps;
    if (arm) begin
      width = swap ? window_swapped : window_normal;
      if (jitter > 0.0) width = width + jitter * $dist_normal(seed, 0, 1000) / 1000.0;

      // A stop edge ahead of the start edge leaves the latch open until the
      // next stop edge, a whole period later.
      if (width < 0.0) width = width + PERIOD;
      width = width - dead;
      if (width < 0.0) width = 0.0;

      // The holding ring carries its part-stage into the next window, while
      // the first TDC's keepers drop it at every window end.
      first = truncate ? latency + stage : latency + (1.0 - phase) * stage;
      if (truncate) begin
        steps = $rtoi($floor(width / stage));
      end else begin
        steps = $rtoi($floor(phase + width / stage));
        phase = phase + width / stage - steps;
      end
      windows = windows + 1;

      // A window of a whole period runs into the next, and its count overflows.
      fork
        step_ring(steps, first, stage, run);
        if (drift != 0.0 && !truncate) hold_ring(drift_at, run);
      join_none
    end
  end

endmodule
