// TDC count decoder

module tdc_decode (
  input  logic [6:0]         cnt,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]         ph,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic signed [10:0] count
);

  // The ring is cleared to state 0 (ph0..ph3 = 0101) and steps through 1101,
  // 1001, 1011, 1010, 0010, 0110, 0100. Inverting ph1 and ph3 turns this into
  // a thermometer code.
  logic [3:0] thermo;
  logic [2:0] ones;
  logic [2:0] state;

  assign thermo = ph[3:0] ^ 4'b1010;
  assign ones = 3'(thermo[0]) + 3'(thermo[1]) + 3'(thermo[2]) + 3'(thermo[3]);
  assign state = thermo[0] ? ones : 3'd0 - ones;

  // The TDC shows count A in states 2 to 5 and count B elsewhere. B steps on
  // the 3 to 4 edge, half a period before A, so in states 6 and 7 it is one
  // ahead and the state is taken as -2 and -1.
  assign count = 11'({cnt, 3'b000}) + ((state >= 3'd6) ? 11'(state) - 11'sd8 : 11'(state));

endmodule
