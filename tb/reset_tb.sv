// logic reset test

`timescale 1ps/1ps

module reset_tb;

  localparam int PERIOD = 4000;
  localparam int FB_DELAY = 1000;
  localparam int LOCK_CYCLES = 3000;
  localparam int STDERR = 32'h8000_0002;

  localparam logic [2:0] CTRL = 3'd0, NSEL = 3'd1, BAND = 3'd2, TRIM = 3'd3,
                         CALK = 3'd4, STATUS = 3'd5;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic [6:0]  tdc_cnt = '0;
  logic        tdc_ovf = 1'b0;
  logic [7:0]  tdc_ph = '0;
  logic        bus_we = 1'b0;
  logic [2:0]  bus_addr = CTRL;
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

  mesaclk_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb),
    .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .ring_en(ring_en), .loop_en(loop_en), .bias_en(bias_en), .preset(preset), .hold(hold),
    .band(band), .tsign(tsign), .trim(trim), .swallow(swallow), .div_rst_n(div_rst_n),
    .tdc_swap(tdc_swap), .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .locked(locked)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // Run fb at the reference rate while the divider is released. Its edges sit
  // a quarter period after ref, clear of both ref edges.
  always @(posedge ref_clk) begin
    #FB_DELAY fb = div_rst_n;
    #(PERIOD / 2) fb = 1'b0;
  end

  // every output as one vector, most significant port first
  localparam int BITS = 65;
  logic [BITS-1:0] outputs;

  assign outputs = {bus_rdata, ring_en, loop_en, bias_en, preset, hold, band, tsign, trim, swallow,
                    div_rst_n, tdc_swap, tdc_arm, tdc_clr, locked};

  function automatic string bit_name(int index);
    if (index >= 49) return $sformatf("bus_rdata[%0d]", index - 49);
    if (index == 48) return "ring_en";
    if (index == 47) return "loop_en";
    if (index == 46) return "bias_en";
    if (index == 45) return "preset";
    if (index == 44) return "hold";
    if (index >= 40) return $sformatf("band[%0d]", index - 40);
    if (index == 39) return "tsign";
    if (index >= 8) return $sformatf("trim[%0d]", index - 8);
    if (index >= 5) return $sformatf("swallow[%0d]", index - 5);
    if (index == 4) return "div_rst_n";
    if (index == 3) return "tdc_swap";
    if (index == 2) return "tdc_arm";
    return (index == 1) ? "tdc_clr" : "locked";
  endfunction

  // Watch every output bit from the second rising edge of ref_clk in reset
  // to the end, on every change and on both clock edges.
  logic            checking = 1'b0;
  logic [BITS-1:0] unknown = '0;
  int              failures = 0;

  always @(outputs or checking or ref_clk) begin
    if (checking) begin
      for (int i = 0; i < BITS; i++) begin
        if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $fdisplay(STDERR, "reset_tb: %s unknown at %0d ns", bit_name(i), $time / 1000);
        end
      end
    end
  end

  // the reset column of the port table, with CTRL on the bus
  logic [BITS-1:0] reset_outputs;

  assign reset_outputs = {16'h0025, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0, 1'b0, 31'd0, 3'd4,
                          1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

  // the reset column of the register table
  function automatic logic [15:0] reset_register(logic [2:0] address);
    case (address)
      CTRL: return 16'h0025;
      NSEL: return 16'h0004;
      CALK: return 16'd224;
      default: return 16'h0000;
    endcase
  endfunction

  // bus cycles, driven on the falling edge
  task automatic write(logic [2:0] address, logic [15:0] data);
    @(negedge ref_clk);
    bus_we = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge ref_clk);
    bus_we = 1'b0;
    bus_addr = CTRL;
    bus_wdata = '0;
  endtask

  task automatic read(logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    bus_addr = address;
    #1 data = bus_rdata;
    @(negedge ref_clk);
    bus_addr = CTRL;
  endtask

  task automatic check_reset(string phase);
    logic [15:0] data;
    if (outputs !== reset_outputs) begin
      failures++;
      $fdisplay(STDERR, "reset_tb: %s outputs %h, expected %h", phase, outputs, reset_outputs);
    end
    for (int address = 0; address < 8; address++) begin
      read(3'(address), data);
      if (data !== reset_register(3'(address))) begin
        failures++;
        $fdisplay(STDERR, "reset_tb: %s register %0d reads %h, expected %h", phase, address, data,
                  reset_register(3'(address)));
      end
    end
  endtask

  task automatic wait_lock(string phase);
    int cycles;
    cycles = 0;
    while (locked !== 1'b1 && cycles < LOCK_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (locked === 1'b1) $fdisplay(STDERR, "reset_tb: %s locked after %0d cycles", phase, cycles);
    else begin
      failures++;
      $fdisplay(STDERR, "reset_tb: %s not locked in %0d cycles", phase, LOCK_CYCLES);
    end
  endtask

  task automatic wait_cal(string phase);
    logic [15:0] status;
    int cycles;
    cycles = 0;
    status = '0;
    while (status[1] !== 1'b1 && cycles < LOCK_CYCLES) begin
      read(STATUS, status);
      cycles += 2;
    end
    if (status[1] === 1'b1) $fdisplay(STDERR, "reset_tb: %s calibration done, STATUS %h", phase, status);
    else begin
      failures++;
      $fdisplay(STDERR, "reset_tb: %s calibration not done in %0d cycles", phase, LOCK_CYCLES);
    end
  endtask

  initial begin
    logic [15:0] data;

    // Hold the power-on reset and start watching on its second edge
    $fdisplay(STDERR, "reset_tb: power-on reset");
    repeat (2) @(posedge ref_clk);
    checking = 1'b1;
    repeat (6) @(posedge ref_clk);
    check_reset("power-on reset");

    // Release the reset between clock edges
    #(PERIOD / 4) rst_n = 1'b1;
    wait_lock("power-up");
    wait_cal("power-up");

    // Read every register
    for (int address = 0; address < 8; address++) read(3'(address), data);

    // Write every register, with bad NSEL and CALK values
    $fdisplay(STDERR, "reset_tb: register writes");
    write(BAND, 16'h0003);
    write(TRIM, 16'h002a);
    write(CTRL, 16'h003d);
    repeat (20) @(posedge ref_clk);
    write(CTRL, 16'h0025);
    write(CALK, 16'h0000);
    write(NSEL, 16'h0007);
    write(STATUS, 16'h0030);
    wait_lock("NSEL write");
    wait_cal("NSEL write");

    // Enter and leave standby
    $fdisplay(STDERR, "reset_tb: standby");
    write(CTRL, 16'h0027);
    repeat (50) @(posedge ref_clk);
    write(CTRL, 16'h0025);
    wait_lock("wake");

    // Reset in lock, asserted between clock edges
    $fdisplay(STDERR, "reset_tb: reset in lock");
    #(PERIOD / 3) rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    check_reset("reset in lock");
    #(PERIOD / 4) rst_n = 1'b1;
    wait_lock("restart");
    repeat (100) @(posedge ref_clk);

    $display("logic.reset_unknowns = %0d", $countones(unknown));
    if ($countones(unknown) != 0 || failures != 0)
      $fatal(0, "reset test failed: %0d unknown output bits, %0d other failures",
             $countones(unknown), failures);
    $finish(0);
  end

endmodule
