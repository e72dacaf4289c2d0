// TDC plant for the logic bench

`timescale 1ps/1fs

module logic_tdc (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       swap,
  input  logic       arm,
  input  logic       clr,
  output logic [6:0] cnt,
  output logic       ovf,
  output logic [7:0] ph
);

  // Delays in ps. The defaults are the GRO's stage delay of the tdc bench at
  // tt (seed 1, whole signoff run of 5769ed6, as the datasheet gives it) and
  // the stop path's design Td. The model's cosim top sets its own fitted
  // values at time 0. The window jitter is the calibration testbench's.
  real stage = 15.66;
  real td = 110.0;

  // Both edges reach the ring through the same crossbar and window latch. In
  // the tdc bench's hold runs at tt (seed 1, transistors, commit 4468221) the
  // first step came 83.8 ps after ref, so the ring opens 68 ps after its start
  // edge and its first step falls 68 to 84 ps after it. Readings of the ring
  // state taken on the start edge therefore see it before it moves.
  real insertion = 68.0;

  // Knobs a case may set: rms jitter of each window (ps), and the share of a
  // stage before the next ring edge in which a window end leaves that edge's
  // node mid-transition, so that the ring state reads either side and a
  // counter clocked by it reads a value caught mid-edge.
  real jitter = 0.5;
  real mid_edge = 0.0;
  int  seed = 5;

  // ring and counts
  int  steps = 0;
  real part = 0.0;
  real mark = 0.0;
  bit  open = 1'b0;
  int  window = 0;
  bit  caught = 1'b0;
  bit  caught_ahead = 1'b0;
  int  caught_ends = 0;
  int  caught_counter_ends = 0;
  logic [6:0] garbage = '0;

  // figures the bench reads: whole steps of the last run in each order
  int  run_start = 0;
  int  run_steps [0:1] = '{0, 0};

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
  // states 2 to 5 and B elsewhere, and both saturate at 127 once B wraps. A
  // ring node caught mid-transition reads as either state, and a count whose
  // clock it is reads garbage until the ring moves on.
  task automatic show();
    int shown, count_a, count_b;
    shown = (caught && caught_ahead) ? steps + 1 : steps;
    count_a = shown / 8;
    count_b = (shown + 4) / 8;
    if (caught && steps % 8 == 7) count_a = int'(garbage);
    if (caught && steps % 8 == 3) count_b = int'(garbage);
    if ((steps + 4) / 8 > 127) begin
      ovf = 1'b1;
      cnt = 7'd127;
    end else begin
      ovf = 1'b0;
      cnt = (shown % 8 >= 2 && shown % 8 <= 5) ? 7'(count_a) : 7'(count_b);
    end
    ph[3:0] = state_phases(shown % 8);
    ph[7:4] = ~state_phases(shown % 8);
  endtask

  initial show();

  // Step the ring while the window is open. The part-stage is held between
  // windows, so the first step of a window comes after the rest of a stage.
  task automatic run_ring(input int id);
    while (open && window == id) begin
      #((1.0 - part) * stage);
      if (!open || window != id) break;
      steps++;
      part = 0.0;
      mark = $realtime;
      show();
    end
  endtask

  task automatic open_window();
    if (clr || !arm || open) return;
    open = 1'b1;
    window++;
    mark = $realtime;
    caught = 1'b0;
    fork
      run_ring(window);
    join_none
  endtask

  task automatic close_window();
    if (!open) return;
    open = 1'b0;
    part = part + ($realtime - mark) / stage;
    if (part >= 1.0) part = 0.999;
    if (part > 1.0 - mid_edge) begin
      caught = 1'b1;
      caught_ends++;
      if (steps % 8 == 7 || steps % 8 == 3) caught_counter_ends++;
      garbage = 7'($urandom(seed));
      caught_ahead = garbage[0];
      seed = seed + 1;
      show();
    end
  endtask

  // A stop edge is the other input delayed by Td. A stop that comes with no
  // window open is lost, so a stop ahead of its start leaves the window open
  // until the next stop, a whole period later.
  task automatic stop_after(input real delay);
    real width;
    width = delay + jitter * $dist_normal(seed, 0, 1000) / 1000.0;
    if (width < 0.0) width = 0.0;
    fork
      begin
        #(width) close_window();
      end
    join_none
  endtask

  task automatic open_after(input real delay);
    fork
      begin
        #(delay) open_window();
      end
    join_none
  endtask

  always @(posedge ref_clk) begin
    if (swap) stop_after(insertion + td);
    else open_after(insertion);
  end

  always @(posedge fb) begin
    if (swap) open_after(insertion);
    else stop_after(insertion + td);
  end

  // clear the ring and both counts
  always @(posedge clr) begin
    open = 1'b0;
    steps = 0;
    part = 0.0;
    caught = 1'b0;
    show();
  end

  // whole steps of each run, from the arm to the end of its last window
  always @(posedge arm) run_start = steps;
  always @(negedge arm) begin
    #(500.0);
    run_steps[swap] = steps - run_start;
  end

endmodule
