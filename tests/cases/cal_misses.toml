# Cases of the calibration testbench (tb/cal_tb.sv) that fail on the present design.
# tests/test_cal.py lets exactly these fail, and fails if one of them passes.

[[miss]]
case = "tracking holds a drifting offset within one unit"
figure = "2.74 ps worst (1.82 up-side units) over 180 us of a 20 ps rise"
reason = """Tracking moves at most one unit every 4096 cycles (16.4 us). One up-side unit of \
1.50 ps a period corrects 0.092 ps/us, below the drift of 0.1 ps/us, so the residual grows \
through the run."""

[[miss]]
case = "tracking holds a falling offset within one unit"
figure = "4.00 ps worst (2.79 down-side units) over 180 us of a 20 ps fall"
reason = """Tracking moves at most one unit every 4096 cycles (16.4 us). One down-side unit of \
1.43 ps a period corrects 0.087 ps/us, below the drift of 0.1 ps/us, so the residual grows \
through the run."""

[[miss]]
case = "sign step -1.0 ps, M1 = 1"
figure = "-2.00 ps (1.33 up-side units) at code 3 up, against a bound of 1.00 ps, from +1.50 ps untrimmed"
reason = """Step one measures the offset at code 0 on tsign low, while the code it sets sits on the up \
branch, whose balance at code 0 is 1 ps higher. The first up unit then looks like 0.50 ps instead of \
1.50 ps, and the fit through code 0 asks for three units where two are best. The logic cannot see \
the step, which is the pump's (trim_sign_step in the pending list). With a step of -0.2 ps this case \
ends at code 1 with +0.20 ps (run on a copy of this testbench)."""

[[miss]]
case = "sign step -1.0 ps, M1 = 1 from +2.2 ps"
figure = "-4.30 ps (2.87 up-side units) at code 5 up, against a bound of 1.00 ps, from +2.20 ps untrimmed"
reason = """The same fault as the case above at a larger offset: the first up unit looks like 0.50 ps, so \
the fit through code 0 asks for five units where two are best. It is the worst point of a sweep of the \
untrimmed offset from -44 to +44 ps in 0.1 ps steps, run on a copy of this testbench with the same \
plant (model). With this sign step 31 of the 881 offsets missed, all of them positive, four of them \
ending in cal_fail at code 0, and the last miss lay at +19.0 ps. With +1.0 ps one offset missed \
(+3.0 ps, ending at -1.00 ps against 0.995 ps), and with a step of +0.2 or -0.2 ps none did."""
