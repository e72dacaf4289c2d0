// lock detector and fb counter

module lockdet #(
  parameter int WINDOW = 32,
  parameter int WINDOWS_TO_LOCK = 4,
  parameter int COUNT = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       enable,
  input  logic       count_go,
  output logic       locked,
  output logic       slip,
  output logic [8:0] count,
  output logic       count_done
);

  // count fb edges in Gray code
  logic [8:0] fb_bin, fb_gray;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_bin <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin <= fb_bin + 1'b1;
      fb_gray <= (fb_bin + 1'b1) ^ ((fb_bin + 1'b1) >> 1);
    end
  end

  // Capture on the falling edge of ref, which in lock lies half a period from
  // every fb edge, so the count read does not depend on which side of the
  // rising edge fb falls. Out of lock the capture can be caught mid-edge, and
  // the Gray code then reads one count either way.
  logic [8:0] captured, sync_first, sync_second;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else captured <= fb_gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first <= '0;
      sync_second <= '0;
    end else begin
      sync_first <= captured;
      sync_second <= sync_first;
    end
  end

  // convert the synchronised count to binary
  logic [8:0] fb_count;
  always_comb begin
    for (int i = 0; i < 9; i++) fb_count[i] = ^(sync_second >> i);
  end

  // compare the fb count with each window
  localparam int TW = $clog2(COUNT);

  logic [TW-1:0] window_timer;
  logic [8:0]    window_mark;
  logic [2:0]    equal;
  logic signed [3:0] running;
  logic [8:0]    window_count;
  logic signed [9:0] error;

  // Take the difference at 9 bits so that it wraps with the counter.
  assign window_count = fb_count - window_mark;
  assign error = 10'(window_count) - 10'(WINDOW);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer <= '0;
      window_mark <= '0;
      equal <= '0;
      running <= '0;
      locked <= 1'b0;
      slip <= 1'b0;
    end else begin
      slip <= 1'b0;
      if (!enable) begin
        window_timer <= TW'(WINDOW - 1);
        window_mark <= fb_count;
        equal <= '0;
        running <= '0;
        locked <= 1'b0;
      end else if (window_timer != 0) begin
        window_timer <= window_timer - 1'b1;
      end else begin
        window_timer <= TW'(WINDOW - 1);
        window_mark <= fb_count;
        if (!locked) begin
          running <= '0;
          if (error != 0) equal <= '0;
          else if (equal == 3'(WINDOWS_TO_LOCK - 1)) begin
            equal <= '0;
            locked <= 1'b1;
          end else equal <= equal + 1'b1;
        end else if (error >= 10'sd2 || error <= -10'sd2
                     || running + 4'(error) >= 4'sd2 || running + 4'(error) <= -4'sd2) begin
          locked <= 1'b0;
          slip <= 1'b1;
          running <= '0;
        end else running <= running + 4'(error);
      end
    end
  end

  // count fb over COUNT cycles for the sequencer
  logic [TW-1:0] count_timer;
  logic [8:0]    count_mark;
  logic          counting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_timer <= '0;
      count_mark <= '0;
      counting <= 1'b0;
      count <= '0;
      count_done <= 1'b0;
    end else begin
      count_done <= 1'b0;
      if (count_go) begin
        count_mark <= fb_count;
        count_timer <= TW'(COUNT - 1);
        counting <= 1'b1;
      end else if (counting) begin
        if (count_timer != 0) count_timer <= count_timer - 1'b1;
        else begin
          count <= fb_count - count_mark;
          count_done <= 1'b1;
          counting <= 1'b0;
        end
      end
    end
  end

endmodule
