// ring oscillator and divider model

`include "disciplines.vams"
`include "constants.vams"

module vco_model(vctrl, en, shift, band0, band1, band2, band3, out, div, vss);
    input vctrl, en, shift, band0, band1, band2, band3;
    output out, div;
    inout vss;
    electrical vctrl, en, shift, band0, band1, band2, band3, out, div, vss;
    electrical dph, ton;

    // tuning curve of each band: f = f0 + kv (vctrl - v0) + k2 (vctrl - v0)^2
    // Every band defaults to the 4 GHz point of the plan until the fit sets it.
    parameter real v0 = 0.35;
    parameter real f0_0 = 4.0e9, kv_0 = 2.0e9, k2_0 = 0.0;
    parameter real f0_1 = 4.0e9, kv_1 = 2.0e9, k2_1 = 0.0;
    parameter real f0_2 = 4.0e9, kv_2 = 2.0e9, k2_2 = 0.0;
    parameter real f0_3 = 4.0e9, kv_3 = 2.0e9, k2_3 = 0.0;
    parameter real f0_4 = 4.0e9, kv_4 = 2.0e9, k2_4 = 0.0;
    parameter real f0_5 = 4.0e9, kv_5 = 2.0e9, k2_5 = 0.0;
    parameter real f0_6 = 4.0e9, kv_6 = 2.0e9, k2_6 = 0.0;
    parameter real f0_7 = 4.0e9, kv_7 = 2.0e9, k2_7 = 0.0;
    parameter real f0_8 = 4.0e9, kv_8 = 2.0e9, k2_8 = 0.0;
    parameter real f0_9 = 4.0e9, kv_9 = 2.0e9, k2_9 = 0.0;
    parameter real f0_10 = 4.0e9, kv_10 = 2.0e9, k2_10 = 0.0;
    parameter real f0_11 = 4.0e9, kv_11 = 2.0e9, k2_11 = 0.0;
    parameter real f0_12 = 4.0e9, kv_12 = 2.0e9, k2_12 = 0.0;
    parameter real f0_13 = 4.0e9, kv_13 = 2.0e9, k2_13 = 0.0;
    parameter real f0_14 = 4.0e9, kv_14 = 2.0e9, k2_14 = 0.0;
    parameter real f0_15 = 4.0e9, kv_15 = 2.0e9, k2_15 = 0.0;
    parameter real fmin = 0.1e9 from (0:inf);

    // phase is fnom t plus the deviation held on dph, so dph stays small
    parameter real fnom = 4.0e9 from (0:inf);
    parameter integer n = 16 from [1:inf);
    parameter real phase0 = 0.0;
    parameter real delay = 0.0 from [0:inf);

    // outputs
    parameter real vhigh = 0.7 from (0:inf);
    parameter real vth = 0.35;
    parameter real sharp = 20.0 from (0:inf);
    parameter real rout = 10.0 from (0:inf);
    parameter real cdiv = 1e-12 from [0:inf);
    parameter integer polarity = 1 from [-1:1] exclude 0;
    parameter real edge_step = 1e-12 from [0:inf);

    // time points at the ring's own edges
    parameter integer ring_edges = 0 from [0:1];
    parameter real edge_lag = 0.1e-12 from (0:inf);
    parameter real max_step = 1e-9 from (0:inf);

    real f0, kv, k2, x, f, vco_phase, div_phase, since_edge, to_edge, elapsed, half_phase, steps;
    integer code, on;

    analog begin
        // decode the band
        code = 0;
        if (V(band0, vss) > vth) code = code + 1;
        if (V(band1, vss) > vth) code = code + 2;
        if (V(band2, vss) > vth) code = code + 4;
        if (V(band3, vss) > vth) code = code + 8;
        case (code)
            0: begin f0 = f0_0; kv = kv_0; k2 = k2_0; end
            1: begin f0 = f0_1; kv = kv_1; k2 = k2_1; end
            2: begin f0 = f0_2; kv = kv_2; k2 = k2_2; end
            3: begin f0 = f0_3; kv = kv_3; k2 = k2_3; end
            4: begin f0 = f0_4; kv = kv_4; k2 = k2_4; end
            5: begin f0 = f0_5; kv = kv_5; k2 = k2_5; end
            6: begin f0 = f0_6; kv = kv_6; k2 = k2_6; end
            7: begin f0 = f0_7; kv = kv_7; k2 = k2_7; end
            8: begin f0 = f0_8; kv = kv_8; k2 = k2_8; end
            9: begin f0 = f0_9; kv = kv_9; k2 = k2_9; end
            10: begin f0 = f0_10; kv = kv_10; k2 = k2_10; end
            11: begin f0 = f0_11; kv = kv_11; k2 = k2_11; end
            12: begin f0 = f0_12; kv = kv_12; k2 = k2_12; end
            13: begin f0 = f0_13; kv = kv_13; k2 = k2_13; end
            14: begin f0 = f0_14; kv = kv_14; k2 = k2_14; end
            default: begin f0 = f0_15; kv = kv_15; k2 = k2_15; end
        endcase

        // frequency from the tuning curve, moved by the fractional shift input
        x = V(vctrl, vss) - v0;
        f = (f0 + kv * x + k2 * x * x) * (1 + V(shift, vss));
        if (f < fmin) f = fmin;
        on = V(en, vss) > vth;

        // Integrate the deviation in cycles, scaled by 1 ns to keep the currents moderate.
        // The operating point pins dph to zero because ngspice reports every OSDI call of a
        // transient, its operating point too, as analysis("tran").
        // While the ring is off, ton follows the time in ns and dph is drained, so the phase
        // counts from the last start and never holds the cycles of a long off-time.
        if ($abstime <= 0) begin
            I(dph) <+ V(dph);
            I(ton) <+ V(ton);
        end else begin
            I(dph) <+ ddt(1e-9 * V(dph));
            I(ton) <+ ddt(1e-9 * V(ton));
            if (on)
                I(dph) <+ -1e-9 * (f - fnom);
            else begin
                I(dph) <+ 1e3 * V(dph);
                I(ton) <+ 1e3 * (V(ton) - 1e9 * $abstime);
            end
        end

        elapsed = $abstime - 1e-9 * V(ton);
        vco_phase = fnom * elapsed + V(dph);
        div_phase = (fnom / n) * elapsed + (V(dph) - f * delay) / n + phase0;

        // Rest the ring's output low while off and start it from there. It rises through
        // vth at a quarter cycle and falls at three quarters.
        if (on)
            V(out, vss) <+ 0.5 * vhigh * (1 - tanh(sharp * cos(`M_TWO_PI * vco_phase)));
        else
            V(out, vss) <+ 0.0;

        // smooth divided clock through rout and cdiv
        I(div, vss) <+ (V(div, vss) - 0.5 * vhigh * (1 + tanh(polarity * sharp * sin(`M_TWO_PI * div_phase)))) / rout;
        I(div, vss) <+ ddt(cdiv * V(div, vss));

        if (ring_edges) begin
            // Land a time point edge_lag after every ring edge, so that a threshold on out
            // changes edge_lag late at each edge, whatever the maximum step. The way to the
            // edge is cut into equal steps of max_step or less: ngspice rejects a point whose
            // bound is under 0.9 of the step that reached it, so a short last step would be
            // taken twice.
            if (on) begin
                half_phase = 2 * vco_phase - 0.5;
                to_edge = (floor(half_phase) + 1 - half_phase) / (2 * f) + edge_lag;
                steps = floor(to_edge / max_step - 1e-6) + 1;
                $bound_step(to_edge / max(steps, 1.0));
            end
        end else if (edge_step > 0) begin
            // Close in on every timing edge of div (whole cycles of div_phase) by halving the
            // step, down to edge_step, so that a threshold on div is off by edge_step at most.
            // Left to the truncation error, steps of 100 ps crossed the edge unseen.
            since_edge = (div_phase - floor(div_phase)) * n / f;
            to_edge = n / f - since_edge;
            $bound_step(max(edge_step, 0.5 * min(since_edge, to_edge)));
        end
    end
endmodule
