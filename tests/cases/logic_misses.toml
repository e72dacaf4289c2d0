# Cases of the logic testbench (tb/logic_tb.sv) that fail on the present design.
# bench/logic.py counts a listed case as a failure only when its figure grows more than 10%
# past the one recorded here, and tests/test_logic.py fails when a listed case passes.

[[miss]]
case = "finding 6: offset rising 20 ps over 200 us"
figure = 3.470
unit = "ps"
reason = """Tracking moves the code by at most one unit every 4096 cycles (16.4 us). One up unit of \
1.50 ps corrects 0.092 ps/us and one down unit of 1.43 ps 0.087 ps/us, both below the drift of \
0.1 ps/us, so the offset at the detector falls behind through the run and reaches 2.43 units. \
The same plant holds a drift of 0.03 ps/us within 0.64 units."""

[[miss]]
case = "finding 6: offset falling 20 ps over 200 us"
figure = 3.764
unit = "ps"
reason = """The same limit as the rising case: at most one unit every 4096 cycles corrects less than \
the 0.1 ps/us drift, so the offset reaches 2.63 units by the end of the run."""
