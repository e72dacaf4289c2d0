// calibration testbench

`timescale 1ps/1ps

module cal_tb;

  localparam real PERIOD = 4000.0;
  localparam real TD = 110.0;
  localparam real STAGE = 15.4;
  localparam real UNIT = 1.65;
  localparam real JITTER = 0.1;
  localparam real TOLERANCE = 0.5 * UNIT + 0.5;
  localparam logic [9:0] K16 = 10'd219;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        locked = 1'b1;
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

  cal dut (
    .clk(clk), .rst_n(rst_n), .start(start), .locked(locked), .track_en(track_en),
    .calk(calk), .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .tdc_swap(tdc_swap),
    .trim(trim), .tsign(tsign), .code(code), .busy(busy),
    .cal_done(cal_done), .cal_fail(cal_fail), .cal_range(cal_range),
    .cal_steps(cal_steps), .tdcn(tdcn), .tdcs(tdcs)
  );

  cal_tdc_model #(.SEED(7)) tdc (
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

  // readings against the model's ring steps
  int bad_readings = 0;
  int readings = 0;
  always @(posedge clk) begin
    if (rst_n && dut.meas == dut.M_READ && dut.timer == 0 && !tdc_ovf) begin
      readings = readings + 1;
      if (dut.reading != tdc.steps_total) bad_readings = bad_readings + 1;
    end
  end

  // plant: offset in ps moves with the signed trim code
  real offset0 = 0.0;
  real drift = 0.0;
  real polarity = 1.0;
  real offset;
  real start_time = 0.0;

  function automatic real window(input real width);
    return (width < 0.0 ? width + PERIOD : width) / STAGE;
  endfunction

  always @* begin
    offset = offset0 - polarity * UNIT * (tsign ? 1.0 : -1.0) * code;
  end

  always @(posedge clk) begin
    if (drift != 0.0) offset0 = offset0 + drift * PERIOD;
    tdc.window_normal = window(TD + offset);
    tdc.window_swapped = window(TD - offset);
  end

  // windows per TDC run
  int armed = 0;
  int runs = 0;
  int bad_runs = 0;

  always @(posedge clk) if (tdc_arm) armed = armed + 1;

  always @(negedge tdc_arm) if (rst_n) begin
    runs = runs + 1;
    if (armed != 64 && !cal_fail) begin
      bad_runs = bad_runs + 1;
      $display("note: run %0d at %0t held %0d windows", runs, $time, armed);
    end
    armed = 0;
  end

  // thermometer code against the binary code
  int bad_trim = 0;
  always @(posedge clk) if (rst_n && trim != 31'((64'd1 << code) - 1)) bad_trim = bad_trim + 1;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed = passed + 1;
      $display("pass: %s (%s)", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL: %s (%s)", name, detail);
    end
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    start = 1'b0;
    locked = 1'b1;
    track_en = 1'b0;
    drift = 0.0;
    polarity = 1.0;
    calk = K16;
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
  endtask

  task automatic calibrate(output int cycles);
    cycles = 0;
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    while (!busy && cycles < 4) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    while (busy && cycles < 5000) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    repeat (2) @(posedge clk);
  endtask

  // same jitter sequence for runs that are compared
  task automatic restart_tdc();
    tdc.seed = 11;
  endtask

  function automatic string result();
    return $sformatf("offset0 %0.2f ps, code %0d sign %0d, after %0.2f ps, steps %0d, done %0d fail %0d range %0d",
                     offset0, code, tsign, offset, cal_steps, cal_done, cal_fail, cal_range);
  endfunction

  // normal two-step convergence
  task automatic case_converge(input real start_offset);
    int cycles;
    reset_dut();
    offset0 = start_offset;
    calibrate(cycles);
    check($sformatf("converge %0.1f ps", start_offset),
          cal_done && !cal_fail && !cal_range && cal_steps == 2 && (offset < TOLERANCE && offset > -TOLERANCE),
          result());
  endtask

  initial begin
    int cycles;
    int first_code;
    int first_steps;
    bit held;
    real worst;

    tdc.jitter = JITTER;

    // outputs known after reset
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check("reset outputs known",
          (^{tdc_arm, tdc_clr, tdc_swap, trim, tsign, code, busy, cal_done,
             cal_fail, cal_range, cal_steps, tdcn, tdcs}) !== 1'bx && code == 0 && !busy,
          "all outputs 0 or 1 under reset");

    // decode every count below overflow
    begin
      int wrong;
      wrong = 0;
      for (int steps = 0; steps < 1030; steps++) begin
        probe.steps_total = steps;
        #1;
        if (!probe_ovf && probe_count != steps) wrong = wrong + 1;
      end
      check("decode 0 to 1019", wrong == 0, $sformatf("%0d wrong", wrong));
    end

    case_converge(20.0);
    case_converge(-20.0);
    case_converge(7.3);
    case_converge(-33.1);
    case_converge(45.0);
    case_converge(-2.9);

    // one step when M1 is 0
    reset_dut();
    offset0 = 0.5;
    calibrate(cycles);
    check("M1 = 0 ends in one step", cal_done && !cal_fail && cal_steps == 1 && code == 0, result());

    // K register 30% off
    reset_dut();
    offset0 = 25.0;
    calk = 10'd285;
    calibrate(cycles);
    check("K 30% high converges", cal_done && !cal_fail && cal_steps == 2 && offset < TOLERANCE && offset > -TOLERANCE,
          result());
    reset_dut();
    offset0 = -25.0;
    calk = 10'd153;
    calibrate(cycles);
    check("K 30% low converges", cal_done && !cal_fail && cal_steps == 2 && offset < TOLERANCE && offset > -TOLERANCE,
          result());

    // beyond the trim range
    reset_dut();
    offset0 = 60.0;
    calibrate(cycles);
    check("beyond range sets cal_range", cal_done && cal_range && code == 31 && tsign, result());

    // trim acting the wrong way
    reset_dut();
    offset0 = 20.0;
    polarity = -1.0;
    calibrate(cycles);
    check("wrong-sign fit sets cal_fail", cal_fail && code == 0 && cal_steps == 2, result());

    // trim doing nothing
    reset_dut();
    offset0 = 20.0;
    polarity = 0.0;
    calibrate(cycles);
    check("no change sets cal_fail", cal_fail && code == 0, result());

    // counter overflow, long window and negative window
    reset_dut();
    offset0 = 150.0;
    calibrate(cycles);
    check("overflow aborts", cal_fail && !cal_done && !busy && code == 0, result());
    reset_dut();
    offset0 = -130.0;
    calibrate(cycles);
    check("negative window aborts", cal_fail && !cal_done && !busy && code == 0, result());

    // loss of lock in step two
    reset_dut();
    offset0 = 20.0;
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    repeat (300) @(posedge clk);
    #1 locked = 1'b0;
    repeat (3) @(posedge clk);
    #1 locked = 1'b1;
    repeat (10) @(posedge clk);
    check("loss of lock aborts", cal_fail && !cal_done && !busy && code == 0 && !tdc_arm, result());

    // CALK of 0 acts as the reset value
    reset_dut();
    restart_tdc();
    offset0 = 17.0;
    calk = 10'd224;
    calibrate(cycles);
    first_code = code;
    first_steps = cal_steps;
    reset_dut();
    restart_tdc();
    offset0 = 17.0;
    calk = 10'd0;
    calibrate(cycles);
    check("CALK = 0 acts as 224", cal_done && !cal_fail && code == first_code && cal_steps == first_steps,
          $sformatf("code %0d against %0d", code, first_code));

    // recalibration from a held code
    reset_dut();
    offset0 = -12.0;
    calibrate(cycles);
    first_code = code;
    calibrate(cycles);
    check("recalibration from a held code", cal_done && !cal_fail && code == first_code && cal_steps == 2
          && offset < TOLERANCE && offset > -TOLERANCE, result());

    // calibration time
    reset_dut();
    offset0 = 20.0;
    calibrate(cycles);
    check("calibration within 6 x 64 cycles and overhead", cycles < 480, $sformatf("%0d cycles", cycles));

    // tracking an offset drifting 20 ps over 200 us
    reset_dut();
    offset0 = 10.0;
    track_en = 1'b1;
    calibrate(cycles);
    drift = 20.0 / 200.0e6;
    held = 1'b1;
    worst = 0.0;
    repeat (5000) @(posedge clk);
    repeat (45000) begin
      @(posedge clk);

      if (offset > worst || -offset > worst) worst = offset > 0.0 ? offset : -offset;
    end
    check("tracking holds a drifting offset within one unit", cal_done && !cal_fail && worst <= UNIT + 0.5,
          $sformatf("worst %0.2f ps, offset0 now %0.2f ps, code %0d", worst, offset0, code));
    drift = 0.0;

    // every TDC run held exactly 64 windows
    check("64 windows a run", bad_runs == 0 && runs > 20, $sformatf("%0d runs, %0d wrong", runs, bad_runs));
    check("readings match the ring", bad_readings == 0 && readings > 20,
          $sformatf("%0d readings, %0d wrong", readings, bad_readings));
    check("thermometer code", bad_trim == 0, $sformatf("%0d cycles wrong", bad_trim));

    $display("cal_tb: %0d passed, %0d failed", passed, failed);
    $display("failures: %0d", failed);
    if (failed != 0) $fatal(1, "cal_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
