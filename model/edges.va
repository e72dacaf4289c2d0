// time points at a pulse source's edges

`include "disciplines.vams"

module edge_points(in, vss);
    inout in, vss;
    electrical in, vss;

    // mid-level crossings of a periodic pulse: rising at first + k period, falling high later
    parameter real period = 4e-9 from (0:inf);
    parameter real first = 0.0;
    parameter real high = 2e-9 from (0:inf);
    parameter real lag = 0.1e-12 from (0:inf);
    parameter real max_step = 1e-9 from (0:inf);

    real base, next, steps;

    analog begin
        I(in, vss) <+ 0.0;

        // Land a time point lag after every crossing, in equal steps of max_step or less as
        // the ring model does. A point already within half a lag of the target counts as
        // landed, to avoid a step of almost nothing.
        base = first + floor(($abstime - first) / period) * period;
        next = base + lag;
        if (next - $abstime < 0.5 * lag) next = base + high + lag;
        if (next - $abstime < 0.5 * lag) next = base + period + lag;
        steps = floor((next - $abstime) / max_step - 1e-6) + 1;
        $bound_step((next - $abstime) / max(steps, 1.0));
    end
endmodule
