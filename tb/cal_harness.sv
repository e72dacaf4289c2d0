// calibration harness fed with counts from a file

`timescale 1ps/1ps

module cal_harness;

  localparam real PERIOD = 4000.0;
  localparam int  CYCLES = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [9:0]  calk;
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
    .clk(clk), .rst_n(rst_n), .start(start), .locked(1'b1), .pause(1'b0), .track_en(1'b0),
    .calk(calk), .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .tdc_swap(tdc_swap),
    .trim(trim), .tsign(tsign), .code(code), .busy(busy),
    .cal_done(cal_done), .cal_fail(cal_fail), .cal_range(cal_range),
    .cal_steps(cal_steps), .tdcn(tdcn), .tdcs(tdcs)
  );

  // Windows are given in stages, so the model's stage is 1.
  cal_tdc_model #(.STAGE(1.0)) tdc (
    .ref_clk(clk), .arm(tdc_arm), .clr(tdc_clr), .swap(tdc_swap),
    .cnt(tdc_cnt), .ovf(tdc_ovf), .ph(tdc_ph)
  );

  int  file;
  int  pair = 0;
  int  normal, swapped;
  int  fields;
  string path;

  // Load the next pair of counts when a normal-order run is cleared. Each
  // count sits mid-bin so that 64 equal windows add up to exactly it.
  always @(posedge tdc_clr) begin
    if (!tdc_swap) begin
      fields = $fscanf(file, "%d %d\n", normal, swapped);
      if (fields == -1) begin
        $display("request: pair %0d code %0d sign %0d", pair, code, tsign);
        $finish;
      end
      if (fields != 2) $fatal(1, "pair %0d: garbled counts line", pair);
      $display("measure: pair %0d code %0d sign %0d normal %0d swapped %0d", pair, code, tsign, normal, swapped);
      tdc.window_normal = (normal + 0.5) / 64.0;
      tdc.window_swapped = (swapped + 0.5) / 64.0;
      pair = pair + 1;
    end
  end

  initial begin
    int value;
    if (!$value$plusargs("counts=%s", path)) $fatal(1, "no +counts=FILE");
    if (!$value$plusargs("calk=%d", value)) $fatal(1, "no +calk=N");
    calk = 10'(value);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    @(posedge clk);
    for (int cycle = 0; cycle < CYCLES && busy; cycle++) @(posedge clk);
    if (busy) $fatal(1, "calibration still busy after %0d cycles", CYCLES);
    $display("result: code %0d sign %0d steps %0d done %0d fail %0d range %0d",
             code, tsign, cal_steps, cal_done, cal_fail, cal_range);
    $finish;
  end

endmodule
