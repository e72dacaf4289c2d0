# Cases of the calibration testbench (tb/cal_tb.sv) that fail on the present design.
# tests/test_cal.py lets exactly these fail, and fails if one of them passes.

[[miss]]
case = "converge 45.0 ps"
figure = "+3.46 ps after trim (2.58 up-side units), code 31 with cal_range"
reason = """The plant's up-side units are 1.34 ps, 0.81 of the down side as the first pump \
measured them, so 31 of them reach 41.5 ps and a +45 ps offset is beyond the trim range."""

[[miss]]
case = "tracking holds a drifting offset within one unit"
figure = "5.62 ps worst (4.19 up-side units) over 180 us of a 20 ps rise"
reason = """Tracking moves at most one unit every 4096 cycles (16.4 us). One up-side unit of \
1.34 ps a period corrects 0.082 ps/us, below the drift of 0.1 ps/us, so the residual grows \
through the run."""

[[miss]]
case = "tracking holds a falling offset within one unit"
figure = "1.80 ps worst (1.09 down-side units) over 180 us of a 20 ps fall"
reason = """The drift over one tracking period (1.64 ps) is nearly a whole down-side unit, and \
the code moves only once the residual passes half a unit, so the residual rises above one \
unit before a move."""
