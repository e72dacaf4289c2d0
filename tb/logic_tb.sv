// logic testbench

`timescale 1ps/1fs

module logic_tb;

  localparam real PERIOD = 4000.0;
  localparam real CYCLE_US = PERIOD * 1.0e-6;

  localparam logic [2:0] CTRL = 3'd0, NSEL = 3'd1, BAND = 3'd2, TRIM = 3'd3,
                         CALK = 3'd4, STATUS = 3'd5, TDCN = 3'd6, TDCS = 3'd7;
  localparam int LOCKED = 0, CAL_DONE = 1, CAL_FAIL = 2, CAL_RANGE = 3, LOL = 4, REG_ERR = 5;
  localparam logic [15:0] ENABLE = 16'h01, STANDBY = 16'h02, CAL_EN = 16'h04,
                          BAND_FORCE = 16'h08, TRIM_FORCE = 16'h10, TRACK_EN = 16'h20;
  localparam logic [15:0] RUNNING = ENABLE | CAL_EN | TRACK_EN;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb;
  logic [6:0]  tdc_cnt;
  logic        tdc_ovf;
  logic [7:0]  tdc_ph;
  logic        bus_we = 1'b0;
  logic [2:0]  bus_addr = STATUS;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;
  logic        ring_en, loop_en, bias_en, preset, hold;
  logic [3:0]  band;
  logic        tsign;
  logic [30:0] trim;
  logic [2:0]  swallow;
  logic        div_rst_n;
  logic        tdc_swap, tdc_arm, tdc_clr;
  logic        locked;

  always #(PERIOD / 2.0) ref_clk = ~ref_clk;

  mesaclk_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb),
    .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .ring_en(ring_en), .loop_en(loop_en), .bias_en(bias_en), .preset(preset), .hold(hold),
    .band(band), .tsign(tsign), .trim(trim), .swallow(swallow), .div_rst_n(div_rst_n),
    .tdc_swap(tdc_swap), .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .locked(locked)
  );

  logic_loop loop (
    .ref_clk(ref_clk), .bias_en(bias_en), .hold(hold), .preset(preset), .ring_en(ring_en),
    .loop_en(loop_en), .band(band), .tsign(tsign), .trim(trim), .swallow(swallow),
    .div_rst_n(div_rst_n), .fb(fb)
  );

  logic_tdc tdc (
    .ref_clk(ref_clk), .fb(fb), .swap(tdc_swap), .arm(tdc_arm), .clr(tdc_clr),
    .cnt(tdc_cnt), .ovf(tdc_ovf), .ph(tdc_ph)
  );

  // trim units of either branch and two counts of the TDC, in ps
  real unit_up, unit_down, unit_ps, slack;

  initial begin
    unit_up = loop.UNIT_UP * loop.RESET_PULSE * 1.0e12;
    unit_down = loop.UNIT_DOWN * loop.RESET_PULSE * 1.0e12;
    unit_ps = unit_up < unit_down ? unit_up : unit_down;
    slack = 2.0 * tdc.stage / 128.0;
  end

  // Bound the offset after trim by half the unit of the branch applied, or
  // of the larger branch at code 0, and two counts of the TDC.
  function automatic real bound();
    real unit;
    if (trim == '0) unit = unit_up > unit_down ? unit_up : unit_down;
    else unit = tsign ? unit_up : unit_down;
    return 0.5 * unit + slack;
  endfunction

  // case bookkeeping
  string case_name;
  int    checks = 0;
  int    failures = 0;
  real   figure = -1.0;
  string figure_unit = "";
  int    cycle = 0;

  always @(posedge ref_clk) cycle++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s", what);
    end
  endtask

  task automatic note(input string text);
    $display("note: %s", text);
  endtask

  task automatic finish_case();
    if (figure_unit == "") begin
      figure = failures;
      figure_unit = "checks";
    end
    $display("%s: %s (figure %.3f %s, %0d of %0d checks failed)", failures == 0 ? "pass" : "FAIL",
             case_name, figure, figure_unit, failures, checks);
  endtask

  // Keep STATUS on the bus between cycles, so that it can be watched every
  // cycle. Writes and other reads borrow the bus for one cycle.
  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    bus_we = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge ref_clk);
    bus_we = 1'b0;
    bus_addr = STATUS;
    bus_wdata = '0;
    #1;
  endtask

  task automatic read(input logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    bus_addr = address;
    #1 data = bus_rdata;
    bus_addr = STATUS;
    #1;
  endtask

  function automatic logic [15:0] status();
    return (bus_addr == STATUS && !bus_we) ? bus_rdata : 16'hxxxx;
  endfunction

  // watch the status bits, lock and the TDC
  logic [15:0] last_status = '0;
  bit          saw_lol = 1'b0;
  bit          saw_fail = 1'b0;
  bit          saw_ovf = 1'b0;
  bit          lost_lock = 1'b0;
  int          arms = 0;
  int          loop_starts = 0;
  int          count_cycles = 0;
  real         v_start = 0.0;
  real         v1_start = 0.0;

  always @(posedge ref_clk) begin
    if (rst_n && bus_addr == STATUS && !bus_we) begin
      last_status = bus_rdata;
      if (bus_rdata[LOL]) saw_lol = 1'b1;
      if (bus_rdata[CAL_FAIL]) saw_fail = 1'b1;
    end
    if (tdc_ovf) saw_ovf = 1'b1;
    if (preset && div_rst_n) count_cycles++;
  end

  always @(negedge locked) if (rst_n) lost_lock = 1'b1;
  always @(posedge tdc_arm) arms++;

  always @(posedge loop_en) begin
    loop_starts++;
    v_start = loop.v;
    v1_start = loop.v1;
  end

  function automatic int units(input logic [30:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < 31; i++) if (bits[i]) count++;
    return count;
  endfunction

  // code and sign applied, as TRIM shows them
  function automatic logic [5:0] applied();
    return {tsign, 5'(units(trim))};
  endfunction

  function automatic string sign_name(input logic up);
    if (up) return "up";
    return "down";
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Accept a band whose frequency at vpre is off the target by at most one
  // count of 64 more than the nearest band, as the counts resolve no finer.
  function automatic bit band_fits(input int code, input int n);
    real target, best, error;
    target = n * 1.0e9 / PERIOD * 1.0e3;
    best = 1.0;
    for (int b = 0; b < 16; b++) begin
      error = magnitude(loop.band_frequency(b) / target - 1.0);
      if (error < best) best = error;
    end
    error = magnitude(loop.band_frequency(code) / target - 1.0);
    return error <= best + 1.0 / 64.0;
  endfunction

  // waits, each bounded by a cycle count
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  // a new calibration after a band search: cal_done falls, then rises
  task automatic wait_calibration(input string label);
    int taken;
    wait_status(CAL_DONE, 1'b0, 200, taken);
    check(status()[CAL_DONE] === 1'b0, $sformatf("%s: no new calibration", label));
    wait_status(CAL_DONE, 1'b1, 2500, taken);
    check(status()[CAL_DONE] === 1'b1, $sformatf("%s: no cal_done in 2500 cycles", label));
  endtask

  task automatic wait_locked(input int limit, output int taken);
    taken = 0;
    while (locked !== 1'b1 && taken < limit) begin
      @(posedge ref_clk);
      taken++;
    end
  endtask

  task automatic wait_status(input int bit_index, input logic value, input int limit, output int taken);
    taken = 0;
    while (status()[bit_index] !== value && taken < limit) begin
      @(posedge ref_clk);
      taken++;
    end
  endtask

  task automatic wait_arms(input int count, input int limit, output int taken);
    int target;
    target = arms + count;
    taken = 0;
    while (arms < target && taken < limit) begin
      @(posedge ref_clk);
      taken++;
    end
  endtask

  // mean offset at the detector over a number of cycles, fb - ref in ps
  task automatic residual(input int count, output real mean);
    real sum;
    sum = 0.0;
    repeat (count) begin
      @(posedge ref_clk);
      sum = sum + loop.fb_error;
    end
    mean = sum / count;
  endtask

  // reset with the plant at an untrimmed offset
  task automatic start(input real offset);
    loop.offset0 = offset;
    rst_n = 1'b0;
    wait_cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  // Run to the end of the first calibration and report the lock and the
  // calibration's end. The counts are in cycles from the call.
  task automatic cold_start(input string label, output bit ok);
    int to_lock, to_done, begun;
    begun = cycle;
    wait_locked(3000, to_lock);
    check(locked === 1'b1, $sformatf("%s: no lock in 3000 cycles", label));
    wait_status(CAL_DONE, 1'b1, 2500, to_done);
    check(status()[CAL_DONE] === 1'b1, $sformatf("%s: no cal_done in 2500 cycles after lock", label));
    wait_cycles(2);
    note($sformatf("%s: locked at %.2f us, cal_done at %.2f us, band %0d, code %0d %s", label,
                   to_lock * CYCLE_US, (cycle - begun) * CYCLE_US, band, units(trim), sign_name(tsign)));
    ok = locked === 1'b1 && status()[CAL_DONE] === 1'b1;
    if (ok) check_readings(label);
  endtask

  // Hold the last counts in TDCN and TDCS to the ring steps of each run. A
  // window end caught mid-edge may move a reading by one step.
  task automatic check_readings(input string label);
    logic [15:0] normal, swapped;
    int allowed;
    read(TDCN, normal);
    read(TDCS, swapped);
    allowed = tdc.mid_edge > 0.0 ? 1 : 0;
    note($sformatf("%s: TDCN %0d and TDCS %0d against %0d and %0d ring steps", label, $signed(normal),
                   $signed(swapped), tdc.run_steps[0], tdc.run_steps[1]));
    check($signed(normal) - tdc.run_steps[0] <= allowed && tdc.run_steps[0] - $signed(normal) <= allowed,
          $sformatf("%s: TDCN %0d, the ring stepped %0d times", label, $signed(normal), tdc.run_steps[0]));
    check($signed(swapped) - tdc.run_steps[1] <= allowed && tdc.run_steps[1] - $signed(swapped) <= allowed,
          $sformatf("%s: TDCS %0d, the ring stepped %0d times", label, $signed(swapped), tdc.run_steps[1]));
  endtask

  // the calibration's end against its bound
  task automatic check_trimmed(input string label);
    real mean;
    wait_cycles(250);
    residual(64, mean);
    note($sformatf("%s: offset %.3f ps after trim from %.3f ps, bound %.3f ps", label, mean, loop.offset0,
                   bound()));
    check(magnitude(mean) <= bound(), $sformatf("%s: offset %.3f ps after trim beyond %.3f ps", label, mean,
                                                bound()));
    check(status()[CAL_FAIL] === 1'b0, $sformatf("%s: cal_fail set", label));
    check(status()[CAL_RANGE] === 1'b0, $sformatf("%s: cal_range set", label));
    if (magnitude(mean) > figure) begin
      figure = magnitude(mean);
      figure_unit = "ps";
    end
  endtask

  task automatic check_clean_lock(input string label);
    check(!saw_lol, $sformatf("%s: lol set", label));
    check(loop_starts == 1, $sformatf("%s: loop started %0d times before lock", label, loop_starts));
    check(loop.bad_trim == 0, $sformatf("%s: trim not a thermometer code %0d times", label, loop.bad_trim));
    check(loop.early_pulses == 0, $sformatf("%s: %0d detector edges before the bias settled", label,
                                            loop.early_pulses));
  endtask

  // cold start at one N
  task automatic case_cold_start(input int n, input real offset);
    bit ok;
    start(offset);
    write(NSEL, 16'(n - 12));
    cold_start($sformatf("N = %0d", n), ok);
    check(swallow == 3'(n - 12), $sformatf("swallow %0d for N = %0d", swallow, n));
    check(band_fits(band, n), $sformatf("band %0d is not the nearest at N = %0d", band, n));
    check_clean_lock("cold start");
    if (ok) check_trimmed("cold start");
  endtask

  // lock held with fb on the reference edge
  task automatic case_fb_on_ref();
    bit ok;
    real worst;
    start(2.0);
    cold_start("start", ok);
    wait_cycles(250);
    loop.fb_jitter = 1.0;
    saw_lol = 1'b0;
    lost_lock = 1'b0;
    worst = 0.0;
    repeat (2000) begin
      @(posedge ref_clk);
      if (magnitude(loop.fb_error) > worst) worst = magnitude(loop.fb_error);
    end
    note($sformatf("fb within %.2f ps of ref over 2000 cycles", worst));
    check(worst < 5.0, $sformatf("fb %.2f ps from ref, not within 5 ps", worst));
    check(!lost_lock && locked === 1'b1, "lock dropped with fb on the reference edge");
    check(!saw_lol, "lol set with fb on the reference edge");
  endtask

  // standby, then wake with every band shifted
  task automatic standby_for(input int count);
    logic [15:0] control;
    read(CTRL, control);
    write(CTRL, control | STANDBY);
    wait_cycles(count);
  endtask

  task automatic wake();
    logic [15:0] control;
    read(CTRL, control);
    count_cycles = 0;
    loop_starts = 0;
    write(CTRL, control & ~STANDBY);
  endtask

  task automatic case_wake_drift(input real shift, input bit search_expected);
    bit ok;
    int to_lock, kept_band;
    logic [5:0] kept_trim;
    start(4.0);
    cold_start("start", ok);
    kept_band = band;
    kept_trim = applied();
    standby_for(200);
    check(!bias_en && hold && !ring_en && !loop_en && !div_rst_n && tdc_clr, "outputs not in standby");
    check(band == kept_band && applied() == kept_trim, "codes not kept in standby");
    loop.shift = shift;
    wait_cycles(300);
    wake();
    wait_locked(2500, to_lock);
    note($sformatf("wake with bands shifted %.1f%%: band %0d to %0d, lock after %.2f us, %0d counting cycles",
                   shift * 100.0, kept_band, band, to_lock * CYCLE_US, count_cycles));
    check(locked === 1'b1, "no lock after the wake");
    check(band_fits(band, 16), $sformatf("band %0d is not the nearest after the drift", band));
    if (search_expected) begin
      check(count_cycles >= 4 * 72, $sformatf("no full search on wake (%0d counting cycles)", count_cycles));
      wait_calibration("after the search");
      check_trimmed("after the search");
    end else begin
      check(count_cycles < 2 * 72, $sformatf("more than one count on wake (%0d counting cycles)", count_cycles));
      check(band == kept_band - 1 || band == kept_band + 1, "band not moved by one");
      check(applied() == kept_trim, "trim not kept through the wake");
      check(status()[CAL_DONE] === 1'b1, "cal_done lost through the wake");
    end
    check(!saw_lol, "lol set by the wake");
  endtask

  // no lock on the picked band or on its neighbour
  task automatic case_no_lock();
    int taken;
    start(3.0);
    wait (loop_en === 1'b1);
    loop.shift = 0.45;
    wait_status(LOL, 1'b1, 2000, taken);
    check(status()[LOL] === 1'b1, "lol not set after the retry failed");
    check(loop_starts == 2, $sformatf("%0d loop starts before lol, not 2 (band and neighbour)", loop_starts));
    loop_starts = 0;
    wait_locked(3000, taken);
    check(locked === 1'b1, "no lock after the new search");
    check(band_fits(band, 16), $sformatf("band %0d is not the nearest after the new search", band));
    wait_calibration("after the new search");
    check_trimmed("after the new search");
  endtask

  // wake from both plates at a rail
  task automatic case_plates_at_rail();
    bit ok;
    int taken;
    start(-3.0);
    cold_start("start", ok);
    standby_for(2000);
    loop.v = 0.0;
    loop.v1 = 0.0;
    wake();
    wait_locked(2500, taken);
    note($sformatf("plates at %.4f and %.4f V when the loop starts, vpre %.4f V, lock %.2f us after the wake",
                   v_start, v1_start, loop.VPRE, taken * CYCLE_US));
    check(magnitude(v_start - loop.VPRE) <= 0.02 * loop.VPRE, "vctrl not within 2% of vpre at release");
    check(magnitude(v1_start - loop.VPRE) <= 0.02 * loop.VPRE, "vc1 not within 2% of vpre at release");
    check(locked === 1'b1, "no lock after the wake");
    check(!saw_lol, "lol set by the wake");
    check(loop.early_pulses == 0, "detector edges before the bias settled");
  endtask

  // Track an offset that drifts at a given rate (ps/us) and hold the offset
  // at the detector within one unit.
  task automatic case_tracking(input real from, input real rate, input real length_us);
    bit ok;
    real worst, value, mean;
    int  moves;
    logic [5:0] last;
    start(from);
    cold_start("start", ok);
    wait_cycles(250);
    residual(64, mean);
    note($sformatf("offset %.3f ps after trim, tracking from here", mean));
    loop.offset_drift = rate * 1.0e6;
    worst = 0.0;
    moves = 0;
    last = applied();
    mean = 0.0;
    for (int i = 0; i < int'(length_us / CYCLE_US); i++) begin
      @(posedge ref_clk);
      mean = mean + loop.fb_error;
      if (i % 32 == 31) begin
        value = magnitude(mean / 32.0);
        if (value > worst) worst = value;
        mean = 0.0;
      end
      if (applied() != last) moves++;
      last = applied();
    end
    loop.offset_drift = 0.0;
    note($sformatf("untrimmed offset from %.2f to %.2f ps at %.3f ps/us, %0d code moves, worst %.3f ps (%.2f units)",
                   from, loop.offset0, rate, moves, worst, worst / unit_ps));
    check(worst <= unit_ps, $sformatf("offset reached %.3f ps, beyond one unit of %.3f ps", worst, unit_ps));
    check(status()[CAL_FAIL] === 1'b0, "cal_fail set while tracking");
    check(locked === 1'b1 && !saw_lol, "lock lost while tracking");
    figure = worst;
    figure_unit = "ps";
  endtask

  // window ends caught mid-edge
  task automatic case_caught();
    bit ok;
    start(7.0);
    tdc.mid_edge = 0.3;
    cold_start("start", ok);
    note($sformatf("%0d window ends caught mid-edge, %0d of them on a count's edge", tdc.caught_ends,
                   tdc.caught_counter_ends));
    check(tdc.caught_counter_ends > 0, "no window end caught on a count's edge");
    check_trimmed("caught window ends");
  endtask

  // NSEL of 7 in lock
  task automatic case_nsel_seven();
    bit ok;
    int taken;
    logic [15:0] value;
    start(5.0);
    cold_start("start", ok);
    write(NSEL, 16'd7);
    read(NSEL, value);
    check(value == 16'd6, $sformatf("NSEL reads %0d after a write of 7", value));
    check(status()[REG_ERR] === 1'b1, "reg_err not set by NSEL = 7");
    wait_cycles(2);
    check(swallow == 3'd6, $sformatf("swallow %0d after NSEL = 7", swallow));
    wait_locked(3000, taken);
    check(locked === 1'b1 && loop.in_n == 18, "no lock at N = 18 after NSEL = 7");
    check(band_fits(band, 18), $sformatf("band %0d is not the nearest at N = 18", band));
    wait_calibration("at N = 18");
    check_trimmed("at N = 18");
  endtask

  // CALK of 0, then a calibration
  task automatic case_calk_zero();
    bit ok;
    int taken;
    logic [15:0] value;
    start(-6.0);
    cold_start("start", ok);
    write(CALK, 16'd0);
    read(CALK, value);
    check(value == 16'd224, $sformatf("CALK reads %0d after a write of 0", value));
    check(status()[REG_ERR] === 1'b1, "reg_err not set by CALK = 0");
    loop.offset0 = 9.0;
    write(CTRL, RUNNING & ~CAL_EN);
    write(CTRL, RUNNING);
    wait_status(CAL_DONE, 1'b0, 100, taken);
    check(status()[CAL_DONE] === 1'b0, "setting cal_en did not start a calibration");
    wait_status(CAL_DONE, 1'b1, 2500, taken);
    check_trimmed("with CALK = 0");
  endtask

  // a calibration aborted after a range step
  task automatic case_range_abort();
    int taken;
    start(60.0);
    wait_locked(3000, taken);
    check(locked === 1'b1, "no lock");
    taken = 0;
    while (units(trim) != 31 && taken < 2000) begin
      @(posedge ref_clk);
      taken++;
    end
    check(units(trim) == 31 && status()[CAL_RANGE] === 1'b1, "step one did not end at code 31 with cal_range");
    wait_cycles(10);
    loop.shift = loop.shift + 0.45;
    wait_status(LOL, 1'b1, 400, taken);
    check(status()[LOL] === 1'b1, "no lol after the bands moved 45%");
    wait_cycles(4);
    note($sformatf("after the abort: status %04h, code %0d", status(), units(trim)));
    check(status()[CAL_FAIL] === 1'b1, "abort did not set cal_fail");
    check(status()[CAL_RANGE] === 1'b0, "cal_range stayed set after the abort");
    check(status()[CAL_DONE] === 1'b0, "cal_done set after the abort");
    check(trim == '0 && tsign == 1'b0, "code not 0 after the abort");
  endtask

  // forced trim, tracking blocked while forced, and release
  task automatic case_forced_trim();
    bit ok;
    int moves, arms_forced, taken;
    logic [15:0] value;
    logic [5:0] calibrated;
    start(-8.0);
    cold_start("start", ok);
    wait_cycles(300);
    calibrated = applied();
    loop.offset_drift = 0.3 * 1.0e6;
    write(TRIM, 16'h0027);
    write(CTRL, RUNNING | TRIM_FORCE);
    wait_cycles(1);
    check(units(trim) == 7 && tsign == 1'b1, $sformatf("forced code 7 up not applied (%0d %b)", units(trim), tsign));
    read(TRIM, value);
    check(value == 16'h0027, $sformatf("TRIM reads %04h while forced", value));
    arms_forced = arms;
    moves = 0;
    repeat (9000) begin
      @(posedge ref_clk);
      if (applied() != 6'h27) moves++;
    end
    check(moves == 0, $sformatf("forced trim moved for %0d cycles", moves));
    check(arms == arms_forced, $sformatf("%0d TDC runs while forced", arms - arms_forced));
    loop.offset_drift = 0.0;
    write(CTRL, RUNNING);
    wait_cycles(1);
    note($sformatf("calibrated code %0d %s, after the release %0d %s", calibrated[4:0], sign_name(calibrated[5]),
                   units(trim), sign_name(tsign)));
    check(applied() == calibrated, "calibrated code not applied after the release");
    read(TRIM, value);
    check(value == 16'(calibrated), $sformatf("TRIM reads %04h after the release", value));
    wait_arms(1, 4500, taken);
    check(taken < 4500, "tracking did not resume after the release");
    check(status()[CAL_DONE] === 1'b1 && status()[CAL_FAIL] === 1'b0, "calibration status lost through the force");
  endtask

  // forced trim during step two
  task automatic case_forced_in_step_two();
    int taken;
    start(-11.0);
    wait_locked(3000, taken);
    wait_arms(3, 2000, taken);
    wait_cycles(20);
    write(TRIM, 16'h0003);
    write(CTRL, RUNNING | TRIM_FORCE);
    wait_cycles(1000);
    check(units(trim) == 3 && tsign == 1'b0, "forced code not applied during step two");
    check(status()[CAL_DONE] === 1'b0 && status()[CAL_FAIL] === 1'b0, "calibration ended while paused");
    write(CTRL, RUNNING);
    wait_status(CAL_DONE, 1'b1, 2500, taken);
    check(status()[CAL_DONE] === 1'b1, "no cal_done after the release");
    check_trimmed("after a force in step two");
  endtask

  // NSEL written in lock or in standby
  task automatic case_nsel_write(input bit in_standby);
    bit ok;
    int taken;
    start(6.0);
    cold_start("start", ok);
    loop.offset0 = -5.0;
    if (in_standby) begin
      standby_for(500);
      write(NSEL, 16'd2);
      wait_cycles(100);
      wake();
    end else begin
      count_cycles = 0;
      loop_starts = 0;
      write(NSEL, 16'd2);
    end
    wait_cycles(2);
    check(locked === 1'b0, "lock held after the NSEL write");
    wait_locked(3000, taken);
    check(locked === 1'b1, "no lock at N = 14");
    check(count_cycles >= 4 * 72, $sformatf("no full search after the write (%0d counting cycles)", count_cycles));
    check(band_fits(band, 14), $sformatf("band %0d is not the nearest at N = 14", band));
    check(!saw_lol, "lol set by the NSEL write");
    wait_calibration("at N = 14");
    check_trimmed("at N = 14");
  endtask

  // Standby entered during one part of the calibration: 0 step one, 1 the
  // settling, 2 step two, 3 a tracking run, 4 the wait before step one, 5 the
  // division of step one, which finishes and applies its code.
  task automatic case_standby_in(input int part);
    int taken;
    logic [5:0] kept;
    bit moved;
    start(part == 3 ? 2.0 : 10.0);
    wait_locked(3000, taken);
    case (part)
      0: wait_arms(1, 2000, taken);
      1: begin
        wait_arms(2, 2000, taken);
        while (trim == '0 && taken < 4000) begin
          @(posedge ref_clk);
          taken++;
        end
      end
      2: wait_arms(3, 2000, taken);
      3: begin
        wait_status(CAL_DONE, 1'b1, 2500, taken);
        loop.offset0 = loop.offset0 + unit_ps;
        wait_arms(1, 5000, taken);
      end
      4: check(arms == 0, "a TDC run began before the wait after lock ended");
      default: begin
        wait_arms(2, 2000, taken);
        wait (tdc_arm === 1'b0);
      end
    endcase
    wait_cycles(part == 5 ? 12 : 20);
    kept = applied();
    standby_for(100);
    if (part == 5) begin
      check(applied() != kept && trim != '0, "the division of step one did not apply its code in standby");
      kept = applied();
    end
    moved = 1'b0;
    repeat (600) begin
      @(posedge ref_clk);
      if (applied() != kept) moved = 1'b1;
    end
    check(!moved, "code moved in standby");
    check(tdc_clr === 1'b1 && tdc_arm === 1'b0, "TDC not held clear in standby");
    wake();
    wait_locked(2500, taken);
    check(locked === 1'b1, "no lock after the wake");
    check(applied() == kept, "code not kept through the wake");
    if (part != 3) begin
      check(status()[CAL_DONE] === 1'b0 && status()[CAL_FAIL] === 1'b0, "calibration ended in standby");
      wait_status(CAL_DONE, 1'b1, 2500, taken);
    end else begin
      check(status()[CAL_DONE] === 1'b1 && status()[CAL_FAIL] === 1'b0, "tracking lost cal_done in standby");
      wait_arms(2, 9000, taken);
      wait_cycles(300);
    end
    check(!saw_fail, "cal_fail set by standby");
    check_trimmed("after the wake");
  endtask

  // standby before the first band search ends
  task automatic case_standby_in_search();
    int taken;
    start(-4.0);
    wait (div_rst_n === 1'b1);
    wait_cycles(100);
    standby_for(500);
    wake();
    wait_locked(3000, taken);
    check(locked === 1'b1, "no lock after the wake");
    check(count_cycles >= 4 * 72, $sformatf("no full search on wake (%0d counting cycles)", count_cycles));
    check(band_fits(band, 16), $sformatf("band %0d is not the nearest", band));
    wait_status(CAL_DONE, 1'b1, 2500, taken);
    check_trimmed("after the wake");
  endtask

  // offset beyond the trim range
  task automatic case_beyond_range(input real offset);
    int taken;
    start(offset);
    wait_locked(3000, taken);
    wait_status(CAL_DONE, 1'b1, 2500, taken);
    wait_cycles(5);
    note($sformatf("status %04h, code %0d %s", status(), units(trim), sign_name(tsign)));
    check(status()[CAL_DONE] === 1'b1, "no cal_done");
    check(status()[CAL_RANGE] === 1'b1, "cal_range not set");
    check(units(trim) == 31, "code not 31");
    check(tsign == (offset > 0.0), "wrong trim sign");
  endtask

  // TDC overflow
  task automatic case_overflow();
    int taken;
    start(130.0);
    wait_locked(3000, taken);
    wait_status(CAL_FAIL, 1'b1, 2500, taken);
    wait_cycles(5);
    note($sformatf("status %04h, code %0d, ovf seen %0d", status(), units(trim), saw_ovf));
    check(saw_ovf, "the TDC never overflowed");
    check(status()[CAL_FAIL] === 1'b1, "cal_fail not set");
    check(status()[CAL_DONE] === 1'b0 && status()[CAL_RANGE] === 1'b0, "cal_done or cal_range set");
    check(trim == '0 && tsign == 1'b0, "code not 0");
    check(locked === 1'b1 && !saw_lol, "lock lost");
  endtask

  // loss of lock and the lol flag
  task automatic case_loss_of_lock();
    bit ok;
    int taken;
    start(-5.0);
    cold_start("start", ok);
    loop.shift = 0.45;
    wait_status(LOL, 1'b1, 500, taken);
    check(status()[LOL] === 1'b1, "lol not set after the bands moved 45%");
    check(lost_lock, "locked did not drop");
    wait_locked(3000, taken);
    check(locked === 1'b1, "no lock after the new search");
    check(status()[LOL] === 1'b1, "lol not sticky");
    check(band_fits(band, 16), $sformatf("band %0d is not the nearest after the new search", band));
    write(STATUS, 16'h0010);
    wait_cycles(1);
    check(status()[LOL] === 1'b0, "lol not cleared by a write of 1");
    wait_calibration("after the new search");
    saw_lol = 1'b0;
    check_trimmed("after the new search");
  endtask

  // bad values, one register at a time
  task automatic case_bad_ctrl();
    logic [15:0] value;
    start(0.0);
    write(CTRL, 16'hFFC0 | RUNNING);
    read(CTRL, value);
    check(value == RUNNING, $sformatf("CTRL reads %04h after a write of %04h", value, 16'hFFC0 | RUNNING));
    check(status()[REG_ERR] === 1'b0, "reg_err set by CTRL");
    wait_cycles(20);
    check(bias_en === 1'b1, "sequencer not running");
  endtask

  task automatic case_bad_nsel();
    logic [15:0] written [0:4] = '{16'd7, 16'hFFFF, 16'h0008, 16'h8003, 16'd6};
    logic [15:0] stored [0:4] = '{16'd6, 16'd6, 16'd6, 16'd6, 16'd6};
    bit          error [0:4] = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0};
    logic [15:0] value;
    start(0.0);
    for (int i = 0; i < 5; i++) begin
      write(STATUS, 16'h0020);
      write(NSEL, written[i]);
      read(NSEL, value);
      check(value == stored[i], $sformatf("NSEL reads %0d after a write of %04h", value, written[i]));
      check(status()[REG_ERR] === error[i], $sformatf("reg_err %b after NSEL = %04h", status()[REG_ERR], written[i]));
      wait_cycles(1);
      check(swallow == stored[i][2:0], $sformatf("swallow %0d after NSEL = %04h", swallow, written[i]));
    end
  endtask

  task automatic case_bad_band();
    logic [15:0] value;
    start(0.0);
    write(BAND, 16'hFFF5);
    write(CTRL, RUNNING | BAND_FORCE);
    wait_cycles(2);
    read(BAND, value);
    check(value == 16'd5 && band == 4'd5, $sformatf("BAND reads %04h and applies %0d after a write of FFF5", value, band));
    check(status()[REG_ERR] === 1'b0, "reg_err set by BAND");
  endtask

  task automatic case_bad_trim();
    logic [15:0] value;
    start(0.0);
    write(TRIM, 16'hFFFF);
    write(CTRL, RUNNING | TRIM_FORCE);
    wait_cycles(2);
    read(TRIM, value);
    check(value == 16'h003F && trim == '1 && tsign == 1'b1, $sformatf("TRIM reads %04h after a write of FFFF", value));
    check(status()[REG_ERR] === 1'b0, "reg_err set by TRIM");
  endtask

  task automatic case_bad_calk();
    logic [15:0] written [0:3] = '{16'd0, 16'h0400, 16'hFC00, 16'hFFFF};
    logic [15:0] stored [0:3] = '{16'd224, 16'd224, 16'd224, 16'h03FF};
    bit          error [0:3] = '{1'b1, 1'b1, 1'b1, 1'b0};
    logic [15:0] value;
    start(0.0);
    for (int i = 0; i < 4; i++) begin
      write(STATUS, 16'h0020);
      write(CALK, written[i]);
      read(CALK, value);
      check(value == stored[i], $sformatf("CALK reads %0d after a write of %04h", value, written[i]));
      check(status()[REG_ERR] === error[i], $sformatf("reg_err %b after CALK = %04h", status()[REG_ERR], written[i]));
    end
  endtask

  task automatic case_bad_status();
    bit ok;
    logic [15:0] earlier;
    start(3.0);
    cold_start("start", ok);
    write(CALK, 16'd0);
    wait_cycles(1);
    earlier = status();
    write(STATUS, 16'hFFCF);
    wait_cycles(1);
    check(status() == earlier, $sformatf("STATUS %04h after a write of FFCF, was %04h", status(), earlier));
    write(STATUS, 16'hFFFF);
    wait_cycles(1);
    check(status() == (earlier & 16'h000F), $sformatf("STATUS %04h after a write of FFFF, was %04h", status(), earlier));
  endtask

  task automatic case_bad_tdc_registers();
    bit ok;
    logic [15:0] normal, swapped, value;
    start(-4.0);
    cold_start("start", ok);
    read(TDCN, normal);
    read(TDCS, swapped);
    check(normal != 16'd0 && swapped != 16'd0, "no counts in TDCN and TDCS");
    write(TDCN, ~normal);
    write(TDCS, ~swapped);
    read(TDCN, value);
    check(value == normal, $sformatf("TDCN %04h after a write, was %04h", value, normal));
    read(TDCS, value);
    check(value == swapped, $sformatf("TDCS %04h after a write, was %04h", value, swapped));
  endtask

  // every case, in the order the bench runs them

  function automatic string name_of(input int id);
    case (id)
      0: return "cold start at N = 12";
      1: return "cold start at N = 16";
      2: return "cold start at N = 18";
      3: return "finding 2: fb within 5 ps of ref for 2000 cycles";
      4: return "finding 4: wake with the band drifted by one";
      5: return "finding 4: wake with the band drifted by two";
      6: return "finding 4: no lock on the picked band or its neighbour";
      7: return "finding 5: wake with both plates at a rail";
      8: return "finding 6: offset rising 20 ps over 200 us";
      9: return "finding 6: offset falling 20 ps over 200 us";
      10: return "finding 12: window ends caught mid-edge";
      11: return "finding 15: NSEL written with 7 in lock";
      12: return "finding 15: CALK written with 0";
      13: return "R27: offset rising at 0.03 ps/us";
      14: return "R27: offset falling at 0.03 ps/us";
      15: return "R28: abort after a range step";
      16: return "R28: forced trim and its release";
      17: return "R28: forced trim during step two";
      18: return "NSEL written in lock";
      19: return "NSEL written in standby";
      20: return "standby during step one";
      21: return "standby during the settling";
      22: return "standby during step two";
      23: return "standby during a tracking run";
      24: return "standby during the band search";
      25: return "offset beyond the trim range, up";
      26: return "offset beyond the trim range, down";
      27: return "TDC overflow";
      28: return "loss of lock and its flag";
      29: return "bad value in CTRL";
      30: return "bad value in NSEL";
      31: return "bad value in BAND";
      32: return "bad value in TRIM";
      33: return "bad value in CALK";
      34: return "bad value in STATUS";
      35: return "bad value in TDCN and TDCS";
      36: return "forced band";
      37: return "standby in the wait before step one";
      38: return "standby during the division of step one";
      39: return "cal_done shows with its code applied";
      default: return "";
    endcase
  endfunction

  task automatic case_forced_band();
    int taken;
    start(5.0);
    write(BAND, 16'd2);
    write(CTRL, RUNNING | BAND_FORCE);
    count_cycles = 0;
    wait_locked(3000, taken);
    check(locked === 1'b1 && band == 4'd2, $sformatf("no lock on the forced band 2 (band %0d)", band));
    check(count_cycles == 0, $sformatf("band search ran with the band forced (%0d counting cycles)", count_cycles));
    wait_status(CAL_DONE, 1'b1, 2500, taken);
    check_trimmed("on the forced band");
  endtask

  // cal_done read with its code already at the core
  task automatic case_done_with_code();
    int taken;
    logic [5:0] at_done;
    logic [15:0] readback;
    start(-8.0);
    wait_locked(3000, taken);
    while (status()[CAL_DONE] !== 1'b1 && taken < 5000) begin
      @(posedge ref_clk);
      #1;
      taken++;
    end
    at_done = applied();
    read(TRIM, readback);
    wait_cycles(5);
    note($sformatf("code %0d %s at the core when STATUS shows cal_done, TRIM then reads %04h, %0d %s five cycles on",
                   at_done[4:0], sign_name(at_done[5]), readback, units(trim), sign_name(tsign)));
    check(status()[CAL_DONE] === 1'b1, "no cal_done");
    check(at_done == applied(), "the core's code changed after STATUS showed cal_done");
    check(readback[5:0] == applied(), "TRIM read next to cal_done is not the final code");
  endtask

  task automatic run_case(input int id);
    case (id)
      0: case_cold_start(12, 12.0);
      1: case_cold_start(16, -7.0);
      2: case_cold_start(18, -9.0);
      3: case_fb_on_ref();
      // about one and two band steps at N = 16 in the plant's table
      4: case_wake_drift(-0.075, 1'b0);
      5: case_wake_drift(-0.14, 1'b1);
      6: case_no_lock();
      7: case_plates_at_rail();
      8: case_tracking(-10.0, 0.1, 200.0);
      9: case_tracking(10.0, -0.1, 200.0);
      10: case_caught();
      11: case_nsel_seven();
      12: case_calk_zero();
      13: case_tracking(-3.0, 0.03, 200.0);
      14: case_tracking(3.0, -0.03, 200.0);
      15: case_range_abort();
      16: case_forced_trim();
      17: case_forced_in_step_two();
      18: case_nsel_write(1'b0);
      19: case_nsel_write(1'b1);
      20: case_standby_in(0);
      21: case_standby_in(1);
      22: case_standby_in(2);
      23: case_standby_in(3);
      24: case_standby_in_search();
      25: case_beyond_range(60.0);
      26: case_beyond_range(-60.0);
      27: case_overflow();
      28: case_loss_of_lock();
      29: case_bad_ctrl();
      30: case_bad_nsel();
      31: case_bad_band();
      32: case_bad_trim();
      33: case_bad_calk();
      34: case_bad_status();
      35: case_bad_tdc_registers();
      36: case_forced_band();
      37: case_standby_in(4);
      38: case_standby_in(5);
      39: case_done_with_code();
      default: ;
    endcase
  endtask

  // Run the case given by +case=N, or list the names with +list.
  initial begin
    int id;
    if ($test$plusargs("list")) begin
      for (int i = 0; name_of(i) != ""; i++) $display("name: %0d %s", i, name_of(i));
    end else if (!$value$plusargs("case=%d", id) || name_of(id) == "") begin
      $fatal(1, "logic_tb: no case given or no such case");
    end else begin
      case_name = name_of(id);
      $display("case: %s", case_name);
      run_case(id);
      finish_case();
    end
    $finish;
  end

endmodule
