// logic, divider and TDC for the model deck

`timescale 1ps/1fs

module mesaclk_model (
  input  wire [2:0]  in_vec,
  output wire [47:0] out_vec
);

  wire rst_n = in_vec[2];
  wire ref_clk = in_vec[1];
  wire ring = in_vec[0];

  // logic
  logic        fb, fb_early;
  logic [6:0]  tdc_cnt;
  logic        tdc_ovf;
  logic [7:0]  tdc_ph;
  logic        bus_we = 1'b0;
  logic [2:0]  bus_addr = 3'd5;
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

  mesaclk_ctrl ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb),
    .tdc_cnt(tdc_cnt), .tdc_ovf(tdc_ovf), .tdc_ph(tdc_ph),
    .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .ring_en(ring_en), .loop_en(loop_en), .bias_en(bias_en), .preset(preset), .hold(hold),
    .band(band), .tsign(tsign), .trim(trim), .swallow(swallow), .div_rst_n(div_rst_n),
    .tdc_swap(tdc_swap), .tdc_arm(tdc_arm), .tdc_clr(tdc_clr), .locked(locked)
  );

  divider div (
    .ring(ring), .rst_n(div_rst_n), .swallow(swallow), .fb(fb), .fb_early(fb_early)
  );

  logic_tdc tdc (
    .ref_clk(ref_clk), .fb(fb), .swap(tdc_swap), .arm(tdc_arm), .clr(tdc_clr),
    .cnt(tdc_cnt), .ovf(tdc_ovf), .ph(tdc_ph)
  );

  // outputs
  wire cal_done = ctrl.done_applied;
  wire cal_fail = ctrl.fail_applied;
  logic [4:0] trim_code;

  always_comb begin
    trim_code = '0;
    for (int i = 0; i < 31; i++) trim_code = trim_code + 5'(trim[i]);
  end

  assign out_vec = {fb_early, ring_en, loop_en, bias_en, preset, hold, locked, cal_done, cal_fail,
                    tsign, trim_code, band, 29'd0};

  // Split a line into words at blanks. Verilator's $sscanf gives -1 for a
  // line shorter than its format, so each file is read word by word.
  string words [$];

  function automatic void split(input string line);
    string word;
    words.delete();
    word = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, line.substr(i, i)};
    end
  endfunction

  function automatic bit is_integer(input string word);
    if (word.len() == 0 || word.len() > 9) return 1'b0;
    for (int i = 0; i < word.len(); i++) if (word[i] < "0" || word[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit is_number(input string word);
    bit digit;
    digit = 1'b0;
    for (int i = 0; i < word.len(); i++) begin
      if (word[i] >= "0" && word[i] <= "9") digit = 1'b1;
      else if (word[i] != "." && word[i] != "e" && word[i] != "E" && word[i] != "+" && word[i] != "-")
        return 1'b0;
    end
    return digit;
  endfunction

  // model parameters, in SI units in model.txt
  real stage = 15.66e-12;
  real insertion = 68.0e-12;
  real td = 110.0e-12;
  real jitter = 0.0;
  real seed = 5.0;
  real divider_delay = 75.0e-12;
  real output_delay = 1.0e-12;

  // Read one name and value a line. A blank line is skipped, and anything
  // else that is not a known name and a number is fatal.
  task automatic read_model();
    int    fd, number;
    string line;
    real   value;
    fd = $fopen("model.txt", "r");
    if (fd == 0) begin
      $display("mesaclk_model: t=%.4fe-12 model none", $realtime);
      return;
    end
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      split(line);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "mesaclk_model: model.txt line %0d is malformed: %s", number, line);
      value = words[1].atoreal();
      case (words[0])
        "stage": stage = value;
        "insertion": insertion = value;
        "td": td = value;
        "jitter": jitter = value;
        "seed": seed = value;
        "divider": divider_delay = value;
        "output_delay": output_delay = value;
        default: $fatal(1, "mesaclk_model: model.txt line %0d names no parameter: %s", number, line);
      endcase
      $display("mesaclk_model: t=%.4fe-12 model %s %.6e", $realtime, words[0], value);
    end
    $fclose(fd);
    if (stage <= 0.0 || td <= 0.0 || insertion < 0.0 || jitter < 0.0 || output_delay < 0.0
        || divider_delay < output_delay || seed < 0.0)
      $fatal(1, "mesaclk_model: model.txt holds a value out of range");
  endtask

  // host writes, cycle counted in rising edges of ref after rst_n rises
  int          write_cycle [$];
  logic [2:0]  write_addr [$];
  logic [15:0] write_data [$];

  task automatic read_host();
    int    fd, number, cycle, addr, data, last;
    string line;
    fd = $fopen("host.txt", "r");
    if (fd == 0) begin
      $display("mesaclk_model: t=%.4fe-12 host none", $realtime);
      return;
    end
    number = 0;
    last = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      split(line);
      if (words.size() == 0) continue;
      if (words.size() != 3 || !is_integer(words[0]) || !is_integer(words[1]) || !is_integer(words[2]))
        $fatal(1, "mesaclk_model: host.txt line %0d is malformed: %s", number, line);
      cycle = words[0].atoi();
      addr = words[1].atoi();
      data = words[2].atoi();

      // The registers leave reset on the second rising edge, so a write
      // must come on the third or later to be taken.
      if (cycle < 3 || cycle <= last || addr > 7 || data > 65535)
        $fatal(1, "mesaclk_model: host.txt line %0d is out of order or range: %s", number, line);
      write_cycle.push_back(cycle);
      write_addr.push_back(3'(addr));
      write_data.push_back(16'(data));
      last = cycle;
    end
    $fclose(fd);
    $display("mesaclk_model: t=%.4fe-12 host %0d", $realtime, write_cycle.size());
  endtask

  initial begin
    read_model();
    read_host();
    tdc.stage = stage * 1.0e12;
    tdc.insertion = insertion * 1.0e12;
    tdc.td = td * 1.0e12;
    tdc.jitter = jitter * 1.0e12;
    tdc.seed = int'(seed);
    div.delay = divider_delay * 1.0e12;
    div.lead = output_delay * 1.0e12;
  end

  // Drive each write on the falling edge ahead of its cycle, so that the
  // logic takes it on the rising edge and the bus is idle again after it.
  int cycle = 0;

  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) cycle = 0;
    else begin
      cycle++;
      if (bus_we) $display("mesaclk_model: t=%.4fe-12 write %0d %0d", $realtime, bus_addr, bus_wdata);
    end
  end

  always @(negedge ref_clk) begin
    bus_we = 1'b0;
    bus_addr = 3'd5;
    bus_wdata = '0;
    if (rst_n && write_cycle.size() > 0 && write_cycle[0] == cycle + 1) begin
      bus_we = 1'b1;
      bus_addr = write_addr[0];
      bus_wdata = write_data[0];
      void'(write_cycle.pop_front());
      void'(write_addr.pop_front());
      void'(write_data.pop_front());
    end
  end

  // events
  function automatic string state_name(input logic [3:0] code);
    case (code)
      4'd0: return "OFF";
      4'd1: return "BIAS";
      4'd2: return "PRESET";
      4'd3: return "RING";
      4'd4: return "SEARCH";
      4'd5: return "PICK";
      4'd6: return "CHECK";
      4'd7: return "RELEASE";
      4'd8: return "ACQUIRE";
      4'd9: return "REPRESET";
      4'd10: return "RUN";
      4'd11: return "STANDBY";
      default: return "UNKNOWN";
    endcase
  endfunction

  wire [3:0] state = ctrl.sequencer.state;
  wire [1:0] cal_steps = ctrl.calibration.cal_steps;

  always @(state) $display("mesaclk_model: t=%.4fe-12 state %s", $realtime, state_name(state));
  always @(band) $display("mesaclk_model: t=%.4fe-12 band %0d", $realtime, band);
  always @(locked) $display("mesaclk_model: t=%.4fe-12 locked %0d", $realtime, locked);
  always @(trim_code or tsign) $display("mesaclk_model: t=%.4fe-12 trim %0d %0d", $realtime, trim_code, tsign);
  always @(posedge cal_done) $display("mesaclk_model: t=%.4fe-12 cal_done", $realtime);
  always @(posedge cal_fail) $display("mesaclk_model: t=%.4fe-12 cal_fail", $realtime);
  always @(cal_steps) if (cal_steps != 0) $display("mesaclk_model: t=%.4fe-12 cal_step %0d", $realtime, cal_steps);
  always @(posedge ref_clk) if (ctrl.lol_set) $display("mesaclk_model: t=%.4fe-12 lol", $realtime);

  // Print both counts of each finished measurement. They are read on the
  // falling edge, where the done pulse and the counts are settled.
  always @(negedge ref_clk) begin
    if (ctrl.calibration.meas_done)
      $display("mesaclk_model: t=%.4fe-12 tdc %0d %0d", $realtime, ctrl.calibration.count_n,
               ctrl.calibration.count_s);
  end

endmodule
