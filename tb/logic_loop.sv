// loop plant for the logic bench

`timescale 1ps/1fs

module logic_loop (
  input  logic        ref_clk,
  input  logic        bias_en,
  input  logic        hold,
  input  logic        preset,
  input  logic        ring_en,
  input  logic        loop_en,
  input  logic [3:0]  band,
  input  logic        tsign,
  input  logic [30:0] trim,
  input  logic [2:0]  swallow,
  input  logic        div_rst_n,
  output logic        fb
);

  // Blocks at tt, 0.70 V and 25 C. Icp and Kvco of band 3 are the model
  // bench's fit (signoff sim of the model bench at tt, commit f61539e, from
  // transistor block runs), and the reset pulse, the divider delay and the
  // filter that of commit 127ef32. vpre and each band's frequency at vpre are
  // the range bench's table (signoff sim of the range bench at tt, commit
  // f61539e, transistors). Kvco scales with each band's frequency, as the
  // ring's gain is a fixed share of f.
  localparam real VDD = 0.70;
  localparam real PERIOD = 4.0e-9;
  localparam real ICP_UP = 112.6e-6;
  localparam real ICP_DOWN = 112.4e-6;
  localparam real RESET_PULSE = 163.0e-12;
  localparam real DIVIDER_DELAY = 75.0e-12;
  localparam real R = 1.57e3;
  localparam real C1 = 51.0e-12;
  localparam real C2 = 3.19e-12;
  localparam real KVCO = 4.855e9;
  localparam real VPRE = 0.3438;
  localparam real BAND_VPRE [0:15] = '{
    5.088e9, 4.728e9, 4.390e9, 4.109e9, 3.842e9, 3.616e9, 3.408e9, 3.226e9,
    3.047e9, 2.899e9, 2.762e9, 2.639e9, 2.523e9, 2.420e9, 2.321e9, 2.233e9
  };

  // Trim units of each branch as a share of that branch's Icp: 1.50 ps up and
  // 1.43 ps down over the reset pulse, the medians over the seeds of the
  // offset bench at tt that the calibration testbench also uses.
  localparam real UNIT_UP = 1.50e-12 / RESET_PULSE;
  localparam real UNIT_DOWN = 1.43e-12 / RESET_PULSE;

  // Settling times are assumed, not measured: the bias and pump ready 10 ns
  // after bias_en (the bias's design target), the ring within 2% of its
  // frequency 20 ns after ring_en, both plates within 2% of vpre 20 ns into a
  // preset from a rail, a hold divider of 1.35 us and a leak of 1.4 ms on the
  // plates when nothing drives them.
  localparam real BIAS_SETTLE = 10.0e-9;
  localparam real RING_TAU = 5.0e-9;
  localparam real PRESET_TAU = 5.0e-9;
  localparam real HOLD_TAU = 1.35e-6;
  localparam real LEAK_TAU = 1.4e-3;

  // pump outputs leave saturation within this of either rail
  localparam real COMPLIANCE = 0.15;

  localparam real TAU = R * C1 * C2 / (C1 + C2);
  localparam real STEP = 50.0e-12;

  // Knobs a case may set: the untrimmed static offset at code 0 on tsign
  // low, its drift a second, the code-0 balance step of tsign high, a shift
  // of every band's frequency, and rms jitter of the fb edges.
  real offset0 = 0.0;
  real offset_drift = 0.0;
  real sign_step = 0.0;
  real shift = 0.0;
  real fb_jitter = 0.0;
  int  seed = 3;

  // plant state
  real now = 0.0;
  real v = 0.0;
  real v1 = 0.0;
  real phase = 0.0;
  bit  up = 1'b0;
  bit  down = 1'b0;
  real reset_at = -1.0;
  real bias_on_at = -1.0;
  real ring_on_at = -1.0;
  bit  counting = 1'b0;
  bit  divider_high = 1'b0;
  real rise_at = 0.0;
  real fall_at = 0.0;
  bit  prev_div = 1'b0;
  bit  prev_ring = 1'b0;
  bit  prev_bias = 1'b0;

  // delayed fb edges, in time order
  real edge_time [$];
  bit  edge_value [$];

  // figures the bench reads
  real last_ref = 0.0;
  real fb_error = 0.0;
  int  early_pulses = 0;
  int  bad_trim = 0;

  // inputs sampled just after each reference edge
  bit        in_bias, in_hold, in_preset, in_ring, in_loop, in_sign;
  int        in_band, in_units, in_n;

  function automatic int units_of(input logic [30:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < 31; i++) if (bits[i]) count++;
    return count;
  endfunction

  function automatic real band_frequency(input int code);
    return BAND_VPRE[code] * (1.0 + shift);
  endfunction

  function automatic real frequency_at(input real volts, input real time_s);
    real f;
    real start;
    real tuned;
    if (!in_ring || ring_on_at < 0.0) return 0.0;
    start = ring_on_at > bias_on_at + BIAS_SETTLE ? ring_on_at : bias_on_at + BIAS_SETTLE;
    if (bias_on_at < 0.0 || time_s <= start) return 0.0;
    // Hold the tuning flat outside the pump's compliance, where the ring's
    // V-to-I leaves its range, so that no band tunes further than it can.
    tuned = volts;
    if (tuned < COMPLIANCE) tuned = COMPLIANCE;
    if (tuned > VDD - COMPLIANCE) tuned = VDD - COMPLIANCE;
    f = band_frequency(in_band) + KVCO * band_frequency(in_band) / BAND_VPRE[3] * (tuned - VPRE);
    if (f < 0.1e9) f = 0.1e9;
    if (time_s - start > 40.0 * RING_TAU) return f;
    return f * (1.0 - $exp(-(time_s - start) / RING_TAU));
  endfunction

  function automatic bit bias_ready(input real time_s);
    return in_bias && bias_on_at >= 0.0 && time_s >= bias_on_at + BIAS_SETTLE;
  endfunction

  // pump current with the present detector state
  function automatic real pump_current(input real time_s);
    real source, sink;
    if (!bias_ready(time_s)) return 0.0;
    source = 0.0;
    sink = 0.0;
    if (up) source = ICP_UP * (1.0 + (in_sign ? in_units * UNIT_UP : 0.0));
    if (down) sink = ICP_DOWN * (1.0 + (in_sign ? 0.0 : in_units * UNIT_DOWN));
    if (v > VDD - COMPLIANCE) source = source * (VDD - v) / COMPLIANCE;
    if (v < COMPLIANCE) sink = sink * v / COMPLIANCE;
    if (source < 0.0) source = 0.0;
    if (sink < 0.0) sink = 0.0;
    return source - sink;
  endfunction

  // Advance both plates by dt. The preset drives both to vpre, the hold
  // divider both to vdd/2, and with neither the filter integrates the pump.
  // The new values come back through outputs, because Verilator 5.046 loses
  // real inout arguments of a function.
  function automatic void plates(input real vc, input real vi, input real current, input real dt,
                                 output real vc_next, output real vi_next);
    real decay, sum, split, target;
    if (in_preset && bias_ready(now)) begin
      decay = $exp(-dt / PRESET_TAU);
      vc_next = VPRE + (vc - VPRE) * decay;
      vi_next = VPRE + (vi - VPRE) * decay;
    end else if (in_hold) begin
      decay = $exp(-dt / HOLD_TAU);
      vc_next = VDD / 2.0 + (vc - VDD / 2.0) * decay;
      vi_next = VDD / 2.0 + (vi - VDD / 2.0) * decay;
    end else if (!in_bias) begin
      decay = $exp(-dt / LEAK_TAU);
      vc_next = vc * decay;
      vi_next = vi * decay;
    end else begin
      sum = C2 * vc + C1 * vi + current * dt;
      target = current * TAU / C2;
      split = target + (vc - vi - target) * $exp(-dt / TAU);
      vc_next = (sum + C1 * split) / (C1 + C2);
      vi_next = (sum - C2 * split) / (C1 + C2);
    end
  endfunction

  // ring phase gained over dt from the present state, by Simpson's rule
  function automatic real phase_gain(input real dt, input real current);
    real vc_mid, vi_mid, vc_end, vi_end;
    plates(v, v1, current, dt / 2.0, vc_mid, vi_mid);
    plates(v, v1, current, dt, vc_end, vi_end);
    return dt / 6.0 * (frequency_at(v, now) + 4.0 * frequency_at(vc_mid, now + dt / 2.0)
                       + frequency_at(vc_end, now + dt));
  endfunction

  task automatic queue_edge(input real at, input bit value);
    int i;
    i = edge_time.size();
    while (i > 0 && edge_time[i - 1] > at) i--;
    edge_time.insert(i, at);
    edge_value.insert(i, value);
  endtask

  // Step to the end time, finding the ring edges that end a divider count.
  // A step is shorter than the divider delay, so a delayed fb edge always
  // lands after the step that found it, and the step returns early so that
  // the edge reaches the detector on time.
  task automatic advance(input real end_time);
    real dt, current, gained, next, crossing, error, vc_next, vi_next;
    bit  rising;
    while (now < end_time) begin
      dt = end_time - now;
      if (dt > STEP) dt = STEP;
      current = pump_current(now);
      gained = phase_gain(dt, current);
      if (counting && gained > 0.0) begin
        rising = !divider_high;
        next = rising ? rise_at : fall_at;
        if (phase + gained >= next) begin
          crossing = dt * (next - phase) / gained;
          error = next - phase - phase_gain(crossing, current);
          crossing = crossing + error / frequency_at(v, now + crossing);
          if (crossing < 0.0) crossing = 0.0;
          if (crossing > dt) crossing = dt;
          queue_edge(now + crossing + DIVIDER_DELAY, rising);
          if (rising) begin
            fall_at = next + in_n / 2;
            rise_at = next + in_n;
          end
          divider_high = rising;
        end
      end
      phase = phase + gained;
      plates(v, v1, current, dt, vc_next, vi_next);
      v = vc_next;
      v1 = vi_next;
      now = now + dt;

      // hand a queued fb edge back to the caller at its own time
      if (edge_time.size() > 0 && edge_time[0] < end_time) break;
    end
  endtask

  // The pump's offset charge goes in at the end of each reset pulse, sized so
  // that the loop settles at offset0 with code 0 on tsign low.
  task automatic end_pulse();
    real charge, untrimmed;
    untrimmed = offset0 - (in_sign ? sign_step : 0.0);
    charge = -ICP_UP * untrimmed * 1.0e-12 - (ICP_UP - ICP_DOWN) * RESET_PULSE;
    if (bias_ready(now)) v = v + charge / C2;
    up = 1'b0;
    down = 1'b0;
    reset_at = -1.0;
  endtask

  task automatic detector_edge(input bit is_ref);
    if (!in_loop) return;
    if (!bias_ready(now)) early_pulses++;
    if (reset_at >= 0.0) return;
    if (is_ref) up = 1'b1;
    else down = 1'b1;
    if (up && down) reset_at = now + RESET_PULSE;
  endtask

  // run the plant to the time given, handling detector and fb edges in order
  task automatic run_to(input real end_time);
    real next;
    forever begin
      next = end_time;
      if (reset_at >= 0.0 && reset_at < next) next = reset_at;
      if (edge_time.size() > 0 && edge_time[0] < next) next = edge_time[0];
      advance(next);
      if (reset_at >= 0.0 && now >= reset_at) end_pulse();
      while (edge_time.size() > 0 && edge_time[0] <= now) begin
        emit(edge_time[0], edge_value[0]);
        void'(edge_time.pop_front());
        void'(edge_value.pop_front());
      end
      if (now >= end_time) break;
    end
  endtask

  // schedule an fb edge at its own time, with jitter on the rising edge
  task automatic emit(input real at, input bit value);
    real when, wait_ps, now_ps;
    when = at;
    if (value) begin
      if (fb_jitter > 0.0) when = when + fb_jitter * $dist_normal(seed, 0, 1000) / 1000.0 * 1.0e-12;
      fb_error = (when - last_ref - PERIOD * $floor((when - last_ref) / PERIOD + 0.5)) * 1.0e12;
      detector_edge(1'b0);
    end
    // Copy the time first: Verilator rounds $realtime to whole units inside a product.
    now_ps = $realtime;
    wait_ps = when * 1.0e12 - now_ps;
    if (wait_ps < 0.0) wait_ps = 0.0;
    fork
      begin
        #(wait_ps) fb = value;
      end
    join_none
  endtask

  task automatic sample_inputs();
    real t;
    t = now;
    if (bias_en && !prev_bias) bias_on_at = t;
    if (!bias_en) bias_on_at = -1.0;
    if (ring_en && !prev_ring) ring_on_at = t;
    if (!ring_en) ring_on_at = -1.0;
    in_bias = bias_en;
    in_hold = hold;
    in_preset = preset;
    in_ring = ring_en;
    in_loop = loop_en;
    in_band = band;
    in_sign = tsign;
    in_units = units_of(trim);
    if (trim != 31'((64'd1 << in_units) - 1)) bad_trim++;
    in_n = 12 + (swallow > 3'd6 ? 6 : int'(swallow));
    if (!loop_en) begin
      up = 1'b0;
      down = 1'b0;
      reset_at = -1.0;
    end

    // The counter is reset while div_rst_n is low and counts N ring edges
    // from its release.
    if (div_rst_n && !prev_div) begin
      counting = 1'b1;
      divider_high = 1'b0;
      rise_at = $floor(phase) + in_n;
    end
    if (!div_rst_n) begin
      counting = 1'b0;
      edge_time.delete();
      edge_value.delete();
      fb = 1'b0;
    end
    prev_div = div_rst_n;
    prev_ring = ring_en;
    prev_bias = bias_en;
  endtask

  initial fb = 1'b0;

  // Work out each half period ahead, just after its reference edge, once the
  // logic's outputs of that edge have settled. The logic changes its outputs
  // only on reference edges, so each half period runs with fixed inputs, and
  // its fb edges are scheduled at their own times.
  always @(ref_clk) begin
    real edge_s;
    bit  enabled;
    #(0.001);
    edge_s = ($realtime - 0.001) * 1.0e-12;
    if (now < edge_s) run_to(edge_s);
    now = edge_s;
    offset0 = offset0 + offset_drift * PERIOD / 2.0;
    enabled = in_loop;
    sample_inputs();

    // The detector's flip-flops are held clear until loop_en arrives, clock
    // to q after the edge that raises it, so that edge is not seen.
    if (ref_clk) begin
      last_ref = edge_s;
      if (enabled) detector_edge(1'b1);
    end
    run_to(edge_s + PERIOD / 2.0);
  end

endmodule
