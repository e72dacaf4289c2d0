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
