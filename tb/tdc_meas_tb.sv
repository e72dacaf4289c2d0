// TDC measurement testbench

`timescale 1ps/1ps

module tdc_meas_tb;

  localparam real PERIOD = 4000.0;
  localparam real STAGE = 15.7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic go = 1'b0;
  logic cancel = 1'b0;
  logic [6:0] tdc_cnt;
  logic tdc_ovf;
  logic [7:0] tdc_ph;
  logic tdc_arm, tdc_clr, tdc_swap;
  logic signed [12:0] count_n, count_s;
  logic done, ovf;

  always #(PERIOD / 2) clk = ~clk;

  tdc_meas dut (
    .clk(clk), .rst_n(rst_n), .go(go), .cancel(cancel),
    .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .tdc_swap(tdc_swap),
    .count_n(count_n), .count_s(count_s), .done(done), .ovf(ovf)
  );

  cal_tdc_model #(.PERIOD(PERIOD), .STAGE(STAGE)) tdc (
    .ref_clk(clk), .arm(tdc_arm), .clr(tdc_clr), .swap(tdc_swap),
    .cnt(tdc_cnt), .ovf(tdc_ovf), .ph(tdc_ph)
  );

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed = passed + 1;
    else failed = failed + 1;
    $display("%s: %s (%s)", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Add up each window's steps from the model's ring, read where the logic
  // reads it, and the ring's whole gain in each order.
  int  expect_sum [2];
  int  ring_gain [2];
  int  started;
  bit  in_window;
  bit  order;

  always @(posedge tdc_clr) begin
    expect_sum[tdc_swap] = 0;
    ring_gain[tdc_swap] = 0;
  end

  always @(posedge clk) begin
    in_window = tdc_arm;
    order = tdc_swap;
    if (tdc_arm) started = tdc.steps_total;
  end

  always @(negedge clk) if (in_window) begin
    expect_sum[order] = expect_sum[order] + tdc.steps_total - started;
    in_window = 1'b0;
  end

  always @(posedge tdc_arm) ring_gain[tdc_swap] = -tdc.steps_total;
  always @(negedge tdc_arm) #(PERIOD) ring_gain[tdc_swap] = ring_gain[tdc_swap] + tdc.steps_total;

  // run both orders and wait for the result
  task automatic measure(output bit finished);
    int cycles;
    @(posedge clk) #1 go = 1'b1;
    @(posedge clk) #1 go = 1'b0;
    cycles = 0;
    while (!done && cycles < 400) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    finished = done;
  endtask

  // Windows of normal and swapped stages, and the held ring's move over each
  // off-time at drift_at after the reference edge. With counted set, the
  // counts must be the ring's whole gain, else they must fall short of it.
  task automatic run_case(input string name, input real normal, input real swapped,
                          input real drift, input real drift_at, input bit counted);
    bit finished;
    bit ok;
    $display("case: %s", name);
    tdc.window_normal = normal * STAGE;
    tdc.window_swapped = swapped * STAGE;
    tdc.drift = drift;
    tdc.drift_at = drift_at;
    measure(finished);
    ok = finished && !ovf && count_n == expect_sum[0] && count_s == expect_sum[1];
    if (drift == 0.0) begin
      ok = ok && count_n == ring_gain[0] && count_s == ring_gain[1]
              && count_n - 64.0 * normal <= 1.0 && 64.0 * normal - count_n <= 1.0
              && count_s - 64.0 * swapped <= 1.0 && 64.0 * swapped - count_s <= 1.0;
    end else if (counted) begin
      ok = ok && count_n == ring_gain[0] && count_s == ring_gain[1];
    end else begin
      ok = ok && count_n != ring_gain[0] && count_s != ring_gain[1];
    end
    check(name, ok, $sformatf("counts %0d and %0d, window by window %0d and %0d, ring gains %0d and %0d",
                              count_n, count_s, expect_sum[0], expect_sum[1], ring_gain[0], ring_gain[1]));
  endtask

  initial begin
    bit finished;

    $display("tdc_meas_tb: stage %0.1f ps, period %0.0f ps", STAGE, PERIOD);
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    run_case("steps of 64 windows in each order", 7.3, 6.1, 0.0, 3000.0, 1'b0);
    run_case("windows of whole stages", 7.0, 6.0, 0.0, 3000.0, 1'b0);
    run_case("a hold after the falling edge is left out", 7.29, 6.13, 0.11, 3000.0, 1'b0);
    run_case("a hold that steps back after the falling edge is left out", 7.29, 6.13, -0.11, 3000.0, 1'b0);
    run_case("a hold before the falling edge is counted", 7.29, 6.13, 0.11, 1000.0, 1'b1);

    $display("case: a long window overflows");
    tdc.window_normal = 17.0 * STAGE;
    tdc.drift = 0.0;
    measure(finished);
    check("a long window overflows", finished && ovf, $sformatf("ovf %0d, ring at %0d", ovf, tdc.steps_total));

    $display("tdc_meas_tb: %0d cases, %0d passed, %0d failed", passed + failed, passed, failed);
    $finish;
  end

  initial begin
    #(PERIOD * 5000.0);
    $fatal(1, "tdc_meas_tb: no end after 5000 cycles");
  end

endmodule
