# Planted faults

Each fault is a patch that signoff applies to a copy of the project. The four faults of the specification are listed in signoff/pending until each lands with the part it guards.

The patches below are deliberate test bugs that a pytest test applies to a copy of the sources, never to the working tree.

| Patch | Applied by | What must fail |
|---|---|---|
| cal_settle.patch | tests/test_cal.py, to a copy of rtl/ and tb/ | at least one named case of the calibration testbench that passes on the design, because SETTLE = 1 lets step two read a loop that still rings |
| trim_idle_path_phase.patch | signoff's [[fault]] entry, to a copy of cells/cp.sp | the pump bench's row trim_unit at every corner, because the up units then have no idle path and their mean current falls far below 1% of Icp |
| circuit_model.patch | signoff's [[fault]] entry, to a copy of cells/cp.sp | the model bench's row bandwidth_typical at tt, because the main sink then copies half of Icp and the servo brings the up source down with it, so the fitted pump currents and the loop bandwidth fall to about half |
| logic_sign.patch | signoff's [[fault]] entry, to a copy of rtl/cal.sv | the row logic_bench, because step one then takes the sign of M1 from the swapped count, which is positive at every offset, so every negative offset is trimmed on the up branch (logic.failures 10 on a patched copy of f6ef5fa, run by hand, with nine named cases failing and a listed tracking miss grown to 20.5 ps) |
| reversed_tracker.patch | tests/test_logic.py, to a copy of rtl/, tb/ and the bench | the testbench's case "R27: offset rising at 0.03 ps/us", because tracking then steps the code away from the residual |
