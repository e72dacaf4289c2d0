// calibration testbench

`timescale 1ps/1ps

module cal_tb;

  // reference and TDC at tt (ps), jitter rms a window
  localparam real PERIOD = 4000.0;
  localparam real TD = 110.0;
  localparam real STAGE = 15.7;
  localparam real JITTER = 0.5;
  localparam logic [9:0] K16 = 10'd219;

  // trim units of each branch (ps), medians over the seeds of the offset bench at tt
  parameter real UNIT_DOWN = 1.43;
  parameter real UNIT_UP = 1.50;

  // loop crossover (Hz) and phase margin (degrees)
  parameter real BANDWIDTH = 7.87e6;
  parameter real MARGIN = 57.0;

  // Allow two counts of cn - cs beyond half a unit, the TDC's own resolution.
  localparam real SLACK = 2.0 * STAGE / 128.0;

  localparam int TRACK_PERIOD = 4096;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        locked = 1'b1;
  logic        pause = 1'b0;
  logic        track_en = 1'b0;
  logic [9:0]  calk = K16;
  logic [6:0]  tdc_cnt;
  logic        tdc_ovf;
  logic [7:0]  tdc_ph;
  logic        tdc_arm, tdc_clr, tdc_swap;
  logic [30:0] trim;
  logic        tsign;
  logic [4:0]  code;
  logic        busy, cal_done, cal_fail, cal_range;
  logic [1:0]  cal_steps;
  logic [15:0] tdcn, tdcs;

  always #(PERIOD / 2) clk = ~clk;

  cal #(.TRACK_PERIOD(TRACK_PERIOD)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .locked(locked), .pause(pause), .track_en(track_en),
    .calk(calk), .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .tdc_swap(tdc_swap),
    .trim(trim), .tsign(tsign), .code(code), .busy(busy),
    .cal_done(cal_done), .cal_fail(cal_fail), .cal_range(cal_range),
    .cal_steps(cal_steps), .tdcn(tdcn), .tdcs(tdcs)
  );

  cal_tdc_model #(.SEED(7), .PERIOD(PERIOD), .STAGE(STAGE)) tdc (
    .ref_clk(clk), .arm(tdc_arm), .clr(tdc_clr), .swap(tdc_swap),
    .cnt(tdc_cnt), .ovf(tdc_ovf), .ph(tdc_ph)
  );

  // second TDC model and decoder for the exhaustive decode check
  logic [6:0] probe_cnt;
  logic       probe_ovf;
  logic [7:0] probe_ph;
  logic signed [10:0] probe_count;

  cal_tdc_model probe (
    .ref_clk(1'b0), .arm(1'b0), .clr(1'b0), .swap(1'b0),
    .cnt(probe_cnt), .ovf(probe_ovf), .ph(probe_ph)
  );
  tdc_decode probe_decode (.cnt(probe_cnt), .ph(probe_ph), .count(probe_count));

  // plant offsets in ps, fb - ref at the detector pins, with offset0 the
  // untrimmed offset at code 0 and tsign low
  real offset0 = 0.0;
  real drift = 0.0;
  real polarity = 1.0;
  real td = TD;
  real offset = 0.0;

  // loop filter states, integral path and the C2 pole
  real integral = 0.0;
  real lowpass = 0.0;

  // Place the loop's zero and pole about the crossover so that the margin
  // holds with the half cycle of delay that the held pump charge adds.
  // Time runs in reference cycles.
  localparam real PI = 3.141592653589793;
  localparam real OMEGA_C = 2.0 * PI * BANDWIDTH * PERIOD * 1.0e-12;
  localparam real SPREAD = $tan((PI / 2.0 + MARGIN * PI / 180.0 + OMEGA_C / 2.0) / 2.0);
  localparam real OMEGA_Z = OMEGA_C / SPREAD;
  localparam real OMEGA_P = OMEGA_C * SPREAD;
  localparam real GAIN = OMEGA_C * OMEGA_C / SPREAD;

  // Pump and TDC faults of the transistor benches, set per case. The sign
  // step is the code-0 balance with tsign low less that with tsign high, and
  // it stays on the up branch above code 0. The crossbar is the TDC's reading
  // at zero offset, added twice to the normal order's window because the
  // swap cannot cancel it. Each unit of the thermometer trim has its own size.
  real sign_step = 0.0;
  real crossbar = 0.0;
  real units_up [0:30];
  real units_down [0:30];
  bit  uneven = 1'b0;

  // last sum of units, for the table version it came from
  int          table_version = 0;
  int          summed_version = -1;
  logic [30:0] summed_bits;
  bit          summed_up;
  real         summed = 0.0;

  task automatic equal_units();
    uneven = 1'b0;
    table_version = table_version + 1;
    for (int i = 0; i < 31; i++) begin
      units_up[i] = UNIT_UP;
      units_down[i] = UNIT_DOWN;
    end
  endtask

  // Sum the units of the given trim bits. The last sum is kept because the
  // plant asks for it every cycle.
  function automatic real unit_sum(input logic [30:0] bits, input bit up);
    real sum;
    if (summed_version == table_version && summed_bits === bits && summed_up == up) return summed;
    sum = 0.0;
    for (int i = 0; i < 31; i++) if (bits[i]) sum = sum + (up ? units_up[i] : units_down[i]);
    summed_version = table_version;
    summed_bits = bits;
    summed_up = up;
    summed = sum;
    return sum;
  endfunction

  // static offset with the given trim bits and sign
  function automatic real offset_with(input real untrimmed, input logic [30:0] bits, input bit up);
    if (up) return untrimmed - sign_step - polarity * unit_sum(bits, up);
    else return untrimmed + polarity * unit_sum(bits, up);
  endfunction

  // static offset at a thermometer code
  function automatic real offset_at(input real untrimmed, input int n, input bit up);
    return offset_with(untrimmed, 31'((64'd1 << n) - 1), up);
  endfunction

  // static offset with the present trim
  function automatic real trimmed(input real untrimmed);
    return offset_with(untrimmed, trim, tsign);
  endfunction

  function automatic real mean_unit(input bit up);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 31; i++) sum = sum + (up ? units_up[i] : units_down[i]);
    return sum / 31.0;
  endfunction

  // branch that the first reading picks
  function automatic real unit_for(input real untrimmed);
    return mean_unit(untrimmed + crossbar > 0.0);
  endfunction

  // Find the smallest reading over every state the logic can drive, with code
  // 0 on tsign low only.
  function automatic real best_reading(input real untrimmed);
    real best;
    real value;
    best = offset_at(untrimmed, 0, 1'b0) + crossbar;
    if (best < 0.0) best = -best;
    for (int n = 1; n < 32; n++) begin
      for (int up = 0; up < 2; up++) begin
        value = offset_at(untrimmed, n, up[0]) + crossbar;
        if (value < 0.0) value = -value;
        if (value < best) best = value;
      end
    end
    return best;
  endfunction

  // Bound the reading after trim by half a unit or the best reachable reading,
  // whichever is larger, and two counts. The offset itself may then be off by
  // the crossbar on top, which the logic cannot see.
  function automatic real tolerance(input real untrimmed);
    real half;
    real best;
    half = 0.5 * unit_for(untrimmed);
    best = best_reading(untrimmed);
    return (best > half ? best : half) + SLACK;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit near_zero(input real value, input real limit);
    return value < limit && value > -limit;
  endfunction

  // integrate the loop over one cycle with the pump error held
  task automatic integrate(inout real phase, inout real sum, inout real filtered, input real error);
    real raw;
    for (int i = 0; i < 1000; i++) begin
      raw = sum + GAIN / OMEGA_Z * error;
      sum = sum + GAIN * error / 1000.0;
      filtered = filtered + OMEGA_P * (raw - filtered) / 1000.0;
      phase = phase - filtered / 1000.0;
    end
  endtask

  // Find the one-cycle transition once, because integrating every cycle
  // would take most of the run time.
  real transition [0:3][0:2];
  initial begin
    real phase, sum, filtered;
    for (int k = 0; k < 4; k++) begin
      phase = (k == 0) ? 1.0 : 0.0;
      sum = (k == 1) ? 1.0 : 0.0;
      filtered = (k == 2) ? 1.0 : 0.0;
      integrate(phase, sum, filtered, (k == 3) ? 1.0 : 0.0);
      transition[k][0] = phase;
      transition[k][1] = sum;
      transition[k][2] = filtered;
    end
  end

  // Advance the loop by one cycle between reference edges, with the pump
  // error of the last edge held. The windows are set for the next edge.
  always @(negedge clk) begin
    real error;
    real state [0:3];
    offset0 = offset0 + drift;
    error = offset - trimmed(offset0);
    state = '{offset, integral, lowpass, error};
    offset = 0.0;
    integral = 0.0;
    lowpass = 0.0;
    for (int k = 0; k < 4; k++) begin
      offset = offset + transition[k][0] * state[k];
      integral = integral + transition[k][1] * state[k];
      lowpass = lowpass + transition[k][2] * state[k];
    end
    tdc.window_normal = td + offset + 2.0 * crossbar;
    tdc.window_swapped = td - offset;
  end

  task automatic settle_plant();
    offset = trimmed(offset0);
    integral = 0.0;
    lowpass = 0.0;
    tdc.window_normal = td + offset + 2.0 * crossbar;
    tdc.window_swapped = td - offset;
  endtask

  // windows of every run that ended normally
  int armed = 0;
  int runs = 0;
  int bad_runs = 0;

  always @(posedge clk) if (tdc_arm) armed = armed + 1;

  always @(negedge tdc_arm) if (rst_n) begin
    if (dut.measure.meas == dut.measure.M_READ) begin
      runs = runs + 1;
      if (armed != 64) begin
        bad_runs = bad_runs + 1;
        $display("note: run %0d at %0t held %0d windows", runs, $time, armed);
      end
    end
    armed = 0;
  end

  // readings against the model's ring steps
  int bad_readings = 0;
  int readings = 0;
  always @(posedge clk) begin
    if (rst_n && dut.measure.meas == dut.measure.M_READ && dut.measure.timer == 0 && !tdc_ovf) begin
      readings = readings + 1;
      if (dut.measure.reading != tdc.steps_total) bad_readings = bad_readings + 1;
    end
  end

  // thermometer code against the binary code
  int bad_trim = 0;
  always @(posedge clk) if (rst_n && trim != 31'((64'd1 << code) - 1)) bad_trim = bad_trim + 1;

  // step two's residual as read and as settled, and finished tracking runs
  real step_two_read = 0.0;
  real step_two_settled = 0.0;
  int  track_runs = 0;

  always @(negedge clk) if (rst_n && dut.meas_done) begin
    if (dut.state == dut.MEAS2) begin
      step_two_read = dut.diff * tdc.stage / 128.0;
      step_two_settled = trimmed(offset0) + crossbar;
    end
    if (dut.state == dut.TRACK) track_runs = track_runs + 1;
  end

  // named cases
  string case_name;
  int passed = 0;
  int failed = 0;

  task automatic begin_case(input string name);
    case_name = name;
    $display("case: %s", name);
  endtask

  task automatic check(input bit ok, input string detail);
    if (ok) begin
      passed = passed + 1;
      $display("pass: %s (%s)", case_name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL: %s (%s)", case_name, detail);
    end
  endtask

  // reset with the loop settled at an untrimmed offset
  task automatic reset_dut(input real untrimmed);
    rst_n = 1'b0;
    start = 1'b0;
    locked = 1'b1;
    pause = 1'b0;
    track_en = 1'b0;
    drift = 0.0;
    polarity = 1.0;
    sign_step = 0.0;
    crossbar = 0.0;
    equal_units();
    calk = K16;
    td = TD;
    tdc.stage = STAGE;
    tdc.dead = 0.0;
    tdc.truncate = 1'b0;
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    offset0 = untrimmed;
    settle_plant();
    @(posedge clk);
  endtask

  task automatic pulse_start();
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
  endtask

  task automatic wait_idle(inout int cycles);
    while (busy && cycles < 5000) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    repeat (2) @(posedge clk);
  endtask

  // A start may wait out FIT or a tracking run before busy rises.
  task automatic calibrate(output int cycles, output bit started);
    cycles = 0;
    pulse_start();
    while (!busy && cycles < 300) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    started = busy;
    wait_idle(cycles);
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached);
    int cycles;
    cycles = 0;
    while (dut.state != wanted && cycles < limit) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    reached = (dut.state == wanted);
  endtask

  function automatic string result();
    real after;
    string side;
    string faults;
    after = trimmed(offset0);
    if (tsign) side = "up";
    else side = "down";
    faults = "";
    if (crossbar != 0.0)
      faults = $sformatf(", reading %+0.2f ps, bound %0.2f ps on the reading and %0.2f ps on the offset",
                         after + crossbar, tolerance(offset0), tolerance(offset0) + magnitude(crossbar));
    else if (sign_step != 0.0 || uneven) faults = $sformatf(", bound %0.2f ps", tolerance(offset0));
    return $sformatf("offset0 %+0.2f ps, code %0d %s, after %+0.2f ps (%0.2f units)%s, steps %0d, done %0d fail %0d range %0d",
                     offset0, code, side, after, after / unit_for(offset0), faults, cal_steps, cal_done, cal_fail,
                     cal_range);
  endfunction

  function automatic bit converged(input bit started);
    return started && cal_done && !cal_fail && !cal_range && cal_steps == 2
           && near_zero(trimmed(offset0) + crossbar, tolerance(offset0));
  endfunction

  // cycles with code 0 on tsign high
  int high_at_zero = 0;
  always @(posedge clk) if (rst_n && code == 0 && tsign) high_at_zero = high_at_zero + 1;

  // calibration with plant faults, ending in the given steps with code 0 on tsign low
  task automatic case_faults(input string name, input real untrimmed, input real step, input real error,
                             input int steps);
    int cycles;
    bit started;
    begin_case(name);
    reset_dut(untrimmed);
    sign_step = step;
    crossbar = error;
    settle_plant();
    calibrate(cycles, started);
    check(started && cal_done && !cal_fail && !cal_range && cal_steps == steps && (code != 0 || !tsign)
          && near_zero(trimmed(offset0) + crossbar, tolerance(offset0))
          && near_zero(trimmed(offset0), tolerance(offset0) + magnitude(crossbar)),
          $sformatf("M1 %0d, %s", dut.code1, result()));
  endtask

  // Make the first unit of each branch 28% large and the second 38.6% small,
  // and keep each branch's mean.
  task automatic uneven_units();
    equal_units();
    units_up[0] = 1.28 * UNIT_UP;
    units_up[1] = 0.614 * UNIT_UP;
    units_down[0] = 1.28 * UNIT_DOWN;
    units_down[1] = 0.614 * UNIT_DOWN;
    for (int i = 2; i < 31; i++) begin
      units_up[i] = UNIT_UP * (31.0 - 1.28 - 0.614) / 29.0;
      units_down[i] = UNIT_DOWN * (31.0 - 1.28 - 0.614) / 29.0;
    end
    uneven = 1'b1;
    table_version = table_version + 1;
  endtask

  task automatic case_units(input string name, input real untrimmed);
    int cycles;
    bit started;
    begin_case(name);
    reset_dut(untrimmed);
    uneven_units();
    settle_plant();
    calibrate(cycles, started);
    check(converged(started) && dut.code1 >= 2, $sformatf("M1 %0d, %s", dut.code1, result()));
  endtask

  // normal two-step convergence
  task automatic case_converge(input real untrimmed);
    int cycles;
    bit started;
    begin_case($sformatf("converge %0.1f ps", untrimmed));
    reset_dut(untrimmed);
    calibrate(cycles, started);
    check(converged(started), result());
  endtask

  // 20 ps of drift over 200 us, judged after the first 20 us
  task automatic case_tracking(input string name, input real untrimmed, input real change);
    int cycles;
    bit started;
    int high_before;
    real value;
    real worst;
    begin_case(name);
    reset_dut(untrimmed);
    high_before = high_at_zero;
    track_en = 1'b1;
    calibrate(cycles, started);
    drift = change / 50000.0;
    worst = 0.0;
    repeat (5000) @(posedge clk);
    repeat (45000) begin
      @(posedge clk);
      value = offset < 0.0 ? -offset : offset;
      if (value > worst) worst = value;
    end
    drift = 0.0;
    check(started && cal_done && !cal_fail && worst < unit_for(untrimmed) && high_at_zero == high_before,
          $sformatf("worst %0.2f ps, %0.2f units, offset0 now %+0.2f ps, code %0d, %0d cycles at code 0 on tsign high",
                    worst, worst / unit_for(untrimmed), offset0, code, high_at_zero - high_before));
  endtask

  // stop at a bound on simulated cycles
  initial begin
    #(PERIOD * 400000.0);
    $fatal(1, "cal_tb: no end after 400000 cycles");
  end

  initial begin
    int cycles;
    int first_code;
    int first_steps;
    int runs_before;
    int arms;
    bit started;
    bit reached;
    bit ok;
    real peak;
    real half_step;

    tdc.jitter = JITTER;
    equal_units();
    $display("cal_tb: units %0.2f ps up and %0.2f ps down, loop %0.1f MHz and %0.0f degrees, stage %0.1f ps, Td %0.0f ps",
             UNIT_UP, UNIT_DOWN, BANDWIDTH / 1.0e6, MARGIN, STAGE, TD);

    begin_case("reset outputs known");
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check((^{tdc_arm, tdc_clr, tdc_swap, trim, tsign, code, busy, cal_done,
             cal_fail, cal_range, cal_steps, tdcn, tdcs}) !== 1'bx && code == 0 && !busy,
          "all outputs 0 or 1 under reset");

    begin_case("decode 0 to 1019");
    begin
      int wrong;
      wrong = 0;
      for (int steps = 0; steps < 1030; steps++) begin
        probe.steps_total = steps;
        #1;
        if (!probe_ovf && probe_count != steps) wrong = wrong + 1;
        if (steps >= 1020 && !probe_ovf) wrong = wrong + 1;
      end
      check(wrong == 0, $sformatf("%0d wrong", wrong));
    end

    // plant alone, a 20 ps step with no calibration
    begin_case("plant settles over tens of cycles with overshoot");
    reset_dut(0.0);
    @(posedge clk) #1 offset0 = 20.0;
    peak = 0.0;
    cycles = 0;
    for (int n = 1; n <= 200; n++) begin
      @(posedge clk);
      if (offset > peak) peak = offset;
      if (!near_zero(offset - 20.0, 0.2)) cycles = n;
    end
    check(peak > 22.0 && peak < 27.0 && cycles > 16 && cycles < 64,
          $sformatf("overshoot %0.1f%%, within 1%% after %0d cycles", (peak - 20.0) * 5.0, cycles + 1));

    case_converge(20.0);
    case_converge(-20.0);
    case_converge(7.3);
    case_converge(-33.1);
    case_converge(45.0);
    case_converge(-2.9);

    begin_case("M1 = 0 ends in one step");
    reset_dut(0.5);
    calibrate(cycles, started);
    check(started && cal_done && !cal_fail && cal_steps == 1 && code == 0, result());

    begin_case("K 30% high converges");
    reset_dut(25.0);
    calk = 10'd285;
    calibrate(cycles, started);
    check(converged(started), result());

    begin_case("K 30% low converges");
    reset_dut(-25.0);
    calk = 10'd153;
    calibrate(cycles, started);
    check(converged(started), result());

    // Place the offset where the ideal cn - cs lies halfway between two
    // multiples of 64, which a TDC that truncates every window cannot read.
    half_step = -0.75 * STAGE;

    begin_case("half-step offset, holding TDC");
    reset_dut(half_step);
    calibrate(cycles, started);
    check(converged(started), result());

    begin_case("half-step offset, first TDC misses");
    reset_dut(half_step);
    tdc.truncate = 1'b1;
    calibrate(cycles, started);
    check(started && !converged(started), result());

    begin_case("dead time of 5 ps cancels");
    reset_dut(20.0);
    tdc.dead = 5.0;
    calibrate(cycles, started);
    check(converged(started), result());

    begin_case("step two reads the settled loop");
    reset_dut(-40.0);
    calibrate(cycles, started);
    check(started && cal_steps == 2 && near_zero(step_two_read - step_two_settled, SLACK),
          $sformatf("residual read %+0.2f ps, settled %+0.2f ps", step_two_read, step_two_settled));

    // first step beyond 31, second inside the range
    begin_case("cal_range follows the final step");
    reset_dut(-40.0);
    calk = 10'd153;
    calibrate(cycles, started);
    check(converged(started) && dut.code1 == 31, $sformatf("M1 %0d, %s", dut.code1, result()));

    begin_case("start during FIT is served");
    reset_dut(15.0);
    calibrate(cycles, started);
    @(posedge clk) #1 start = 1'b1;
    ok = (dut.state == dut.FIT);
    @(posedge clk) #1 start = 1'b0;
    cycles = 0;
    while (!busy && cycles < 100) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    started = busy;
    wait_idle(cycles);
    check(ok && converged(started), $sformatf("start in FIT %0d, busy %0d, %s", ok, started, result()));

    begin_case("start during a tracking run is served");
    reset_dut(15.0);
    track_en = 1'b1;
    calibrate(cycles, started);
    wait_state(dut.TRACK, TRACK_PERIOD + 100, reached);
    repeat (30) @(posedge clk);
    #1 start = 1'b1;
    ok = reached && (dut.state == dut.TRACK) && tdc_arm;
    @(posedge clk) #1 start = 1'b0;
    cycles = 0;
    while (!busy && cycles < 300) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    started = busy;
    wait_idle(cycles);
    check(ok && converged(started), $sformatf("start in a run %0d, busy %0d, %s", ok, started, result()));

    begin_case("start before lock is served in lock");
    reset_dut(15.0);
    locked = 1'b0;
    pulse_start();
    repeat (50) @(posedge clk);
    ok = !busy;
    #1 locked = 1'b1;
    cycles = 0;
    while (!busy && cycles < 10) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    started = busy;
    wait_idle(cycles);
    check(ok && converged(started), $sformatf("idle while unlocked %0d, busy %0d, %s", ok, started, result()));

    begin_case("tracking waits for lock");
    reset_dut(15.0);
    track_en = 1'b1;
    calibrate(cycles, started);
    first_code = code;
    #1 locked = 1'b0;
    arms = 0;
    repeat (TRACK_PERIOD + 300) begin
      @(posedge clk);
      if (tdc_arm) arms = arms + 1;
    end
    ok = started && arms == 0 && cal_done && !cal_fail && code == first_code;
    runs_before = track_runs;
    #1 locked = 1'b1;
    repeat (300) @(posedge clk);
    check(ok && track_runs == runs_before + 1 && cal_done && !cal_fail,
          $sformatf("armed %0d cycles unlocked, runs after lock %0d, code %0d to %0d, done %0d fail %0d",
                    arms, track_runs - runs_before, first_code, code, cal_done, cal_fail));

    begin_case("loss of lock in tracking keeps the code");
    reset_dut(20.0);
    track_en = 1'b1;
    calibrate(cycles, started);
    wait_state(dut.TRACK, TRACK_PERIOD + 100, reached);
    repeat (30) @(posedge clk);
    first_code = code;
    ok = started && reached && tdc_arm;
    #1 locked = 1'b0;
    repeat (3) @(posedge clk);
    #1 locked = 1'b1;
    repeat (2) @(posedge clk);
    ok = ok && !tdc_arm && cal_done && !cal_fail && code == first_code;
    runs_before = track_runs;
    repeat (TRACK_PERIOD + 300) @(posedge clk);
    check(ok && track_runs == runs_before + 1 && cal_done && !cal_fail,
          $sformatf("kept %0d, runs after relock %0d, code %0d to %0d, done %0d fail %0d",
                    ok, track_runs - runs_before, first_code, code, cal_done, cal_fail));

    begin_case("overflow in tracking keeps the code and stops");
    reset_dut(20.0);
    track_en = 1'b1;
    calibrate(cycles, started);
    first_code = code;
    offset0 = 150.0;
    runs_before = track_runs;
    repeat (3 * TRACK_PERIOD) @(posedge clk);
    check(started && track_runs == runs_before + 1 && cal_done && cal_fail && code == first_code,
          $sformatf("runs %0d, code %0d to %0d, done %0d fail %0d", track_runs - runs_before, first_code, code,
                    cal_done, cal_fail));

    begin_case("beyond range sets cal_range");
    reset_dut(60.0);
    calibrate(cycles, started);
    check(started && cal_done && cal_range && code == 31 && tsign, result());

    begin_case("wrong-sign fit sets cal_fail");
    reset_dut(20.0);
    polarity = -1.0;
    calibrate(cycles, started);
    check(started && cal_fail && code == 0 && cal_steps == 2, result());

    begin_case("no change sets cal_fail");
    reset_dut(20.0);
    polarity = 0.0;
    calibrate(cycles, started);
    check(started && cal_fail && code == 0, result());

    begin_case("overflow aborts");
    reset_dut(150.0);
    calibrate(cycles, started);
    check(started && cal_fail && !cal_done && !busy && code == 0, result());

    begin_case("negative window aborts");
    reset_dut(-130.0);
    calibrate(cycles, started);
    check(started && cal_fail && !cal_done && !busy && code == 0, result());

    // The wrong-sign step closes the normal window before it opens at the
    // fast corner's stop delay, so step two overflows.
    begin_case("wrong-sign step at ff overflows");
    reset_dut(-45.0);
    td = 82.6;
    tdc.stage = 11.2;
    calk = 10'd302;
    polarity = -1.0;
    settle_plant();
    calibrate(cycles, started);
    check(started && cal_fail && !cal_done && !busy && code == 0 && cal_steps == 1, result());

    begin_case("loss of lock aborts");
    reset_dut(20.0);
    pulse_start();
    repeat (300) @(posedge clk);
    #1 locked = 1'b0;
    repeat (3) @(posedge clk);
    #1 locked = 1'b1;
    repeat (10) @(posedge clk);
    check(cal_fail && !cal_done && !busy && code == 0 && !tdc_arm, result());

    begin_case("CALK = 0 acts as 224");
    reset_dut(17.0);
    tdc.seed = 11;
    calk = 10'd224;
    calibrate(cycles, started);
    first_code = code;
    first_steps = cal_steps;
    reset_dut(17.0);
    tdc.seed = 11;
    calk = 10'd0;
    calibrate(cycles, started);
    check(started && cal_done && !cal_fail && code == first_code && cal_steps == first_steps,
          $sformatf("code %0d against %0d", code, first_code));

    begin_case("recalibration from a held code");
    reset_dut(-12.0);
    calibrate(cycles, started);
    first_code = code;
    calibrate(cycles, started);
    check(converged(started), $sformatf("first code %0d, %s", first_code, result()));

    begin_case("calibration within 6 x 64 cycles and overhead");
    reset_dut(20.0);
    calibrate(cycles, started);
    check(started && cycles < 480, $sformatf("%0d cycles", cycles));

    // sign step at code 0, which only the up branch carries
    case_faults("sign step +1.0 ps, M1 = 0", -0.6, 1.0, 0.0, 1);
    case_faults("sign step -1.0 ps, M1 = 0", 0.6, -1.0, 0.0, 1);
    case_faults("sign step +1.0 ps, M1 = 1", 1.5, 1.0, 0.0, 2);
    case_faults("sign step -1.0 ps, M1 = 1", 1.5, -1.0, 0.0, 2);
    case_faults("sign step -1.0 ps, M1 = 1 from +2.2 ps", 2.2, -1.0, 0.0, 2);
    case_faults("sign step +1.0 ps, M1 = 12", 20.0, 1.0, 0.0, 2);
    case_faults("sign step -1.0 ps, M1 = 12", 20.0, -1.0, 0.0, 2);
    case_faults("sign step +1.0 ps, step two back to code 0", 1.2, 1.0, 0.0, 2);

    // crossbar difference between the TDC's orders
    case_faults("crossbar +2.3 ps near zero", 0.3, 0.0, 2.3, 2);
    case_faults("crossbar -2.3 ps near zero", -0.3, 0.0, -2.3, 2);
    case_faults("crossbar +2.3 ps at -20 ps", -20.0, 0.0, 2.3, 2);
    case_faults("crossbar -2.3 ps at -20 ps", -20.0, 0.0, -2.3, 2);

    // unequal units
    case_units("units of +28% and -38.6% in step one, up", 4.0);
    case_units("units of +28% and -38.6% in step one, down", -20.0);

    case_tracking("tracking holds a drifting offset within one unit", 10.0, 20.0);
    case_tracking("tracking holds a falling offset within one unit", -10.0, -20.0);
    case_tracking("tracking back through code 0", 3.0, -6.0);

    // Standby drops lock under a pause, and a forced trim pauses in lock.
    begin_case("pause in step one keeps the code and measures again");
    reset_dut(20.0);
    pulse_start();
    wait_state(dut.MEAS1, 10, reached);
    repeat (60) @(posedge clk);
    ok = reached && tdc_arm;
    #1 pause = 1'b1;
    locked = 1'b0;
    repeat (2) @(posedge clk);
    arms = 0;
    repeat (400) begin
      @(posedge clk);
      if (tdc_arm) arms = arms + 1;
    end
    ok = ok && arms == 0 && busy && !cal_fail && code == 0;
    #1 pause = 1'b0;
    locked = 1'b1;
    cycles = 0;
    wait_idle(cycles);
    check(ok && converged(1'b1), $sformatf("armed %0d cycles paused, %s", arms, result()));

    begin_case("pause in the settling wait keeps the code");
    reset_dut(-25.0);
    pulse_start();
    wait_state(dut.SETTLING, 300, reached);
    first_code = code;
    #1 pause = 1'b1;
    locked = 1'b0;
    repeat (400) @(posedge clk);
    ok = reached && busy && !cal_fail && code == first_code && first_code != 0 && dut.state == dut.SETTLING;
    #1 pause = 1'b0;
    locked = 1'b1;
    cycles = 0;
    wait_idle(cycles);
    check(ok && converged(1'b1), $sformatf("code %0d held, %s", first_code, result()));

    begin_case("pause in step two keeps the code");
    reset_dut(33.0);
    pulse_start();
    wait_state(dut.MEAS2, 400, reached);
    repeat (40) @(posedge clk);
    first_code = code;
    #1 pause = 1'b1;
    repeat (400) @(posedge clk);
    ok = reached && busy && !cal_fail && code == first_code && first_code != 0 && !tdc_arm;
    #1 pause = 1'b0;
    cycles = 0;
    wait_idle(cycles);
    check(ok && converged(1'b1), $sformatf("code %0d held, %s", first_code, result()));

    begin_case("start in a pause waits for its end");
    reset_dut(15.0);
    pause = 1'b1;
    pulse_start();
    repeat (50) @(posedge clk);
    ok = !busy && !tdc_arm;
    #1 pause = 1'b0;
    cycles = 0;
    while (!busy && cycles < 10) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    started = busy;
    wait_idle(cycles);
    check(ok && converged(started), $sformatf("idle while paused %0d, busy %0d, %s", ok, started, result()));

    begin_case("pause holds tracking");
    reset_dut(15.0);
    track_en = 1'b1;
    calibrate(cycles, started);
    first_code = code;
    #1 pause = 1'b1;
    offset0 = offset0 + 6.0;
    repeat (2) @(posedge clk);
    arms = 0;
    repeat (2 * TRACK_PERIOD) begin
      @(posedge clk);
      if (tdc_arm) arms = arms + 1;
    end
    ok = started && arms == 0 && code == first_code && cal_done && !cal_fail;
    runs_before = track_runs;
    #1 pause = 1'b0;
    repeat (TRACK_PERIOD + 300) @(posedge clk);
    check(ok && track_runs == runs_before + 1 && code != first_code,
          $sformatf("armed %0d cycles paused, runs after %0d, code %0d to %0d", arms, track_runs - runs_before,
                    first_code, code));

    begin_case("abort clears cal_range");
    reset_dut(60.0);
    pulse_start();
    wait_state(dut.SETTLING, 300, reached);
    ok = reached && cal_range && code == 31;
    #1 locked = 1'b0;
    repeat (3) @(posedge clk);
    check(ok && cal_fail && !cal_done && !busy && code == 0 && !cal_range,
          $sformatf("range before %0d, %s", ok, result()));

    begin_case("64 windows a run");
    check(bad_runs == 0 && runs > 20, $sformatf("%0d runs, %0d wrong", runs, bad_runs));

    begin_case("readings match the ring");
    check(bad_readings == 0 && readings > 20, $sformatf("%0d readings, %0d wrong", readings, bad_readings));

    begin_case("thermometer code");
    check(bad_trim == 0, $sformatf("%0d cycles wrong", bad_trim));

    begin_case("tsign low at code 0");
    check(high_at_zero == 0, $sformatf("%0d cycles with tsign high", high_at_zero));

    $display("cal_tb: %0d cases, %0d passed, %0d failed", passed + failed, passed, failed);
    $finish;
  end

endmodule
