// pulse-swallow divider model

`timescale 1ps/1fs

module divider (
  input  logic       ring,
  input  logic       rst_n,
  input  logic [2:0] swallow,
  output logic       fb,
  output logic       fb_early
);

  // Delay from the ring edge to fb at the detector, and the lead of
  // fb_early, which leaves the model that much ahead to make up for the
  // d_cosim instance's own output delay.
  real delay = 75.0;
  real lead = 1.0;

  // The six prescaler cycles of one fb period, index 0 to 5. The first S
  // divide by 3 and the rest by 2, so a period is 12 + S ring cycles. fb is
  // y0 of the counter, high from the start of cycle 2 to the start of cycle 5.
  int  index = 0;
  int  left = 0;
  bit  synced = 1'b0;
  int  generation = 0;

  function automatic int cycle_length(input int cycle);
    int s;
    s = swallow > 3'd6 ? 6 : int'(swallow);
    return cycle < s ? 3 : 2;
  endfunction

  // Launch one edge on both outputs. An edge launched before a reset is
  // dropped, because the reset clears the counter at once.
  task automatic launch(input bit value);
    int id;
    id = generation;
    fork
      begin
        #(delay - lead);
        if (generation == id) fb_early = value;
      end
      begin
        #(delay);
        if (generation == id) fb = value;
      end
    join_none
  endtask

  initial begin
    fb = 1'b0;
    fb_early = 1'b0;
  end

  // Hold the counter at index 0 while reset is low. The first ring edge after
  // release takes in the reset, as the core's synchroniser does, and fb rises
  // on the third prescaler edge after release.
  always @(negedge rst_n) begin
    generation++;
    synced = 1'b0;
    fb = 1'b0;
    fb_early = 1'b0;
  end

  always @(posedge ring) begin
    if (!rst_n) begin
      synced = 1'b0;
    end else if (!synced) begin
      synced = 1'b1;
      index = 0;
      left = cycle_length(0);
    end else begin
      left--;
      if (left == 0) begin
        index = (index + 1) % 6;
        left = cycle_length(index);
        if (index == 2) launch(1'b1);
        if (index == 5) launch(1'b0);
      end
    end
  end

endmodule
