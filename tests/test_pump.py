import re
from pathlib import Path

import numpy as np
import pytest

from mesaclk import pump

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ICP = 100e-6
RESET = 165e-12


def line_charges(offsets, up, down, reset=RESET):
    """Charge of one cycle with fb lagging ref by each offset, up and down closed for reset."""
    offsets = np.asarray(offsets)
    return up * (reset + offsets) - down * reset


# charge from the filter plates

def test_charge_from_both_plates():
    vctrl = [0.350, 0.351, 0.3505]
    vc1 = [0.350, 0.350, 0.3501]
    charges = pump.cycle_charges(vctrl, vc1, 18.9e-12, 1.18e-12)
    assert charges == pytest.approx([1.18e-15, -0.59e-15 + 1.89e-15], rel=1e-9)


def test_charge_keeps_plates_apart():
    # only vctrl moves, so C2 alone counts; swapping C1 and C2 would give 16 times more
    charges = pump.cycle_charges([0.3, 0.301], [0.3, 0.3], 18.9e-12, 1.18e-12)
    assert charges[0] == pytest.approx(1.18e-15, rel=1e-9)


@pytest.mark.parametrize("vctrl, vc1, c1, c2", [
    ([0.3, 0.31], [0.3], 1e-12, 1e-12),
    ([0.3], [0.3], 1e-12, 1e-12),
    ([0.3, np.nan], [0.3, 0.3], 1e-12, 1e-12),
    ([0.3, 0.31], [0.3, 0.3], 0.0, 1e-12),
    ([0.3, 0.31], [0.3, 0.3], 1e-12, -1e-12),
])
def test_charge_refuses_garbled_input(vctrl, vc1, c1, c2):
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(vctrl, vc1, c1, c2)


# zero-charge offset

def test_zero_offset_known_line():
    offsets = np.array([-20e-12, 20e-12])
    charges = ICP * (offsets + 6e-12)
    root, slope = pump.zero_offset(offsets, charges)
    assert root == pytest.approx(-6e-12, abs=1e-15)
    assert slope == pytest.approx(ICP, rel=1e-9)


def test_zero_offset_order_does_not_matter():
    offsets = np.array([15e-12, -25e-12, -5e-12])
    charges = ICP * (offsets - 4e-12)
    root, _ = pump.zero_offset(offsets, charges)
    reverse, _ = pump.zero_offset(offsets[::-1], charges[::-1])
    assert root == pytest.approx(4e-12, abs=1e-15)
    assert reverse == pytest.approx(root, abs=1e-18)


def test_stronger_up_gives_negative_offset():
    # the offset is fb - ref in lock: a 10% stronger up current makes fb lead ref
    offsets = [-20e-12, 20e-12]
    root, _ = pump.zero_offset(offsets, line_charges(offsets, 1.1 * ICP, ICP))
    assert root == pytest.approx(-RESET * 0.1 / 1.1, rel=1e-6)
    root, _ = pump.zero_offset(offsets, line_charges(offsets, ICP, 1.1 * ICP))
    assert root == pytest.approx(RESET * 0.1, rel=1e-6)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1e-15]),
    ([1e-12, 1e-12], [1e-15, 2e-15]),
    ([-2e-11, 2e-11], [2e-15, -2e-15]),
    ([-2e-11, 2e-11], [1e-15, np.nan]),
    ([-2e-11, 2e-11, 0.0], [1e-15, 2e-15]),
    ([-2e-11, 2e-11], [30e-15, 34e-15]),
])
def test_zero_offset_refuses_garbled_input(offsets, charges):
    with pytest.raises(pump.PumpError):
        pump.zero_offset(offsets, charges)


# reset pulse from edge times

def test_pulse_width_of_known_edges():
    assert pump.pulse_width(1.00e-9, 1.20e-9, 1.05e-9, 1.17e-9) == pytest.approx(120e-12, abs=1e-18)


def test_pulse_width_takes_the_later_rise_and_earlier_fall():
    # up and dn swapped must give the same overlap, and a late dn rise shortens it
    assert pump.pulse_width(1.05e-9, 1.17e-9, 1.00e-9, 1.20e-9) == pytest.approx(120e-12, abs=1e-18)
    assert pump.pulse_width(1.00e-9, 1.165e-9, 1.02e-9, 1.30e-9) == pytest.approx(145e-12, abs=1e-18)


@pytest.mark.parametrize("edges", [
    (1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9),
    (1.2e-9, 1.1e-9, 1.0e-9, 1.3e-9),
    (1.0e-9, np.nan, 1.0e-9, 1.2e-9),
])
def test_pulse_width_refuses_bad_edges(edges):
    with pytest.raises(pump.PumpError):
        pump.pulse_width(*edges)


# unit steps

def units(value=1.0e-6, **changes):
    values = np.full(pump.TRIMS, value)
    for index, factor in changes.items():
        values[int(index[1:])] *= factor
    return values


def test_unit_step_of_one_large_unit():
    # one unit at 1.31 of the others: the mean moves by 0.01, so the step is 0.297 of the mean
    step = pump.unit_step(units(u3=1.31), units())
    assert step == pytest.approx(1.31 / 1.01 - 1, rel=1e-9)


def test_unit_step_keeps_sign_and_takes_either_branch():
    low = pump.unit_step(units(), units(u7=0.4))
    assert low == pytest.approx(0.4 / (1 - 0.6 / 31) - 1, rel=1e-9)
    # the bigger deviation wins in both orders of the branches
    high = pump.unit_step(units(u1=1.1), units(u2=1.5))
    other = pump.unit_step(units(u2=1.5), units(u1=1.1))
    assert high == pytest.approx(other, rel=1e-12)
    assert high == pytest.approx(1.5 / (1 + 0.5 / 31) - 1, rel=1e-9)


def test_unit_step_of_a_scaled_branch_is_zero():
    # a branch whose units are all half size has no step of its own
    assert pump.unit_step(units(0.5e-6), units(2e-6)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("up, down", [
    (np.full(30, 1e-6), units()),
    (units(), units(u0=np.nan)),
    (units(), units(u0=-1.0)),
    (units(), units(0.0)),
])
def test_unit_step_refuses_garbled_units(up, down):
    with pytest.raises(pump.PumpError):
        pump.unit_step(up, down)


def test_unit_error_known_answers():
    assert pump.unit_error(1.0e-6, 100e-6) == pytest.approx(0.0, abs=1e-12)
    assert pump.unit_error(0.5e-6, 100e-6) == pytest.approx(-0.5, rel=1e-9)
    assert pump.unit_error(1.3e-6, 100e-6) == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(pump.PumpError):
        pump.unit_error(0.0, 100e-6)
    with pytest.raises(pump.PumpError):
        pump.unit_error(1e-6, np.nan)


def test_excursion_keeps_the_worst_with_sign():
    assert pump.excursion([0.34, 0.37], 0.35) == pytest.approx(0.02, abs=1e-12)
    assert pump.excursion([0.37, 0.34], 0.35) == pytest.approx(0.02, abs=1e-12)
    assert pump.excursion([0.36, 0.32], 0.35) == pytest.approx(-0.03, abs=1e-12)
    with pytest.raises(pump.PumpError):
        pump.excursion([], 0.35)
    with pytest.raises(pump.PumpError):
        pump.excursion([0.3, np.inf], 0.35)


# where the balance session places its runs

def test_prediction_from_nothing_and_from_one_setting():
    assert pump.predict_offset({}, 5, +1) == 0.0
    # up units move the offset down by one plan unit each, down units up
    assert pump.predict_offset({(0, 1): -3e-12}, 4, +1) == pytest.approx(-3e-12 - 4 * 1.65e-12)
    assert pump.predict_offset({(0, 1): -3e-12}, 4, -1) == pytest.approx(-3e-12 + 4 * 1.65e-12)


def test_prediction_fits_the_measured_unit():
    known = {(0, 1): 2e-12, (10, 1): -18e-12}
    assert pump.predict_offset(known, 5, -1) == pytest.approx(12e-12, rel=1e-9)
    assert pump.predict_offset(dict(reversed(list(known.items()))), 5, -1) == pytest.approx(12e-12, rel=1e-9)
    with pytest.raises(pump.PumpError):
        pump.predict_offset({(0, 1): np.nan}, 1, 1)


class LineSession(pump.BalanceSession):
    """A session whose pump is a known charge against offset, with no ngspice.

    The charge per second of offset is Icp, and the selected units add 1% of Icp a unit on
    their own side of zero (up units while fb lags, down units while it leads).
    """

    def __init__(self, root_at_zero, unit, slope=ICP):
        self.root_at_zero, self.unit, self.icp = root_at_zero, unit, slope
        self.known = {}
        self.previous = {}
        self.base_slope = None
        self.vctrl = 0.35
        self.calls = []

    def line(self, code, sign, offset):
        lagging = offset > 0
        slope = self.icp * (1 + 0.01 * code * (lagging == (sign > 0)))
        root = self.root_at_zero - sign * code * self.unit
        root_slope = self.icp * (1 + 0.01 * code * ((root > 0) == (sign > 0)))
        return slope * offset - root_slope * root

    def charges(self, code, sign, early, late=None):
        self.calls.append((code, sign, early, late))
        offsets = [early] if late is None else [early, late]
        return np.array([self.line(code, sign, offset) for offset in offsets])

    def close(self):
        pass


def test_session_finds_known_zeros_in_one_run_each():
    session = LineSession(-12e-12, 1.5e-12)
    assert session.offset(0, +1) == pytest.approx(-12e-12, abs=1e-16)
    assert session.offset(3, -1) == pytest.approx(-7.5e-12, abs=1e-16)
    assert session.offset(6, +1) == pytest.approx(-21e-12, abs=1e-16)
    # the first run needs a second, centred one, because -12 ps lies outside +-8 ps, and the
    # later settings take one single-cycle run each
    assert len(session.calls) == 4
    assert [late is None for *_, late in session.calls] == [False, False, True, True]
    assert session.offset(6, +1) == pytest.approx(-21e-12, abs=1e-16)
    assert len(session.calls) == 4


def test_session_treats_code_zero_alike_for_both_signs():
    session = LineSession(2e-12, 1.6e-12)
    first = session.offset(0, -1)
    assert session.offset(0, +1) == first
    assert len(session.calls) == 1


@pytest.mark.parametrize("code, sign", [(32, 1), (-1, 1), (3, 0), (2.5, 1)])
def test_session_refuses_settings_that_do_not_exist(code, sign):
    with pytest.raises(pump.PumpError):
        LineSession(0.0, 1.6e-12).offset(code, sign)


# deck parameters and seeded cells

def test_set_params_replaces_each_named_line():
    text = "* t\n.param vset=0.35\n.param code=0\n.param other=1\n"
    result = pump.set_params(text, {"vset": 0.2, "code": 31})
    assert ".param vset=0.2\n" in result and ".param code=31\n" in result and ".param other=1" in result


@pytest.mark.parametrize("values", [{"missing": 1}, {"vset": np.nan}, {"vset": "0.2"}])
def test_set_params_refuses_bad_values(values):
    with pytest.raises(pump.PumpError):
        pump.set_params("* t\n.param vset=0.35\n", values)


def test_set_params_refuses_a_doubled_line():
    with pytest.raises(pump.PumpError):
        pump.set_params("* t\n.param vset=0.35\n.param vset=0.4\n", {"vset": 0.2})


NETLIST = """.subckt inner a b vss
Nn a b vss vss nmos_lvt nfin=4
.ends inner
.subckt outer a b vdd vss
Xone a b vss inner
Xtwo b a vss inner
Np a b vdd vdd pmos_lvt nfin=2
.ends outer
.subckt plain a b
R1 a b 1k
.ends plain
"""
DECK = "* deck\nXdut a b vdd 0\n+ outer\nXr a b plain\nVdd vdd 0 0.7\n"


def offsets(text):
    return sorted(float(value) for value in re.findall(r"^N\w+ .*delvtrand=(\S+)", text, re.MULTILINE))


def test_seeded_cells_keep_the_block_names():
    cells = pump.seeded_cells(NETLIST, DECK, seed=7)
    assert len(re.findall(r"^\.subckt outer ", cells, re.MULTILINE)) == 1
    assert len(re.findall(r"^\.subckt plain ", cells, re.MULTILINE)) == 1
    outer = re.search(r"^\.subckt outer .*?^\.ends outer", cells, re.MULTILINE | re.DOTALL).group(0)
    assert "delvtrand" in outer
    # the two inner instances have copies of their own, with different offsets
    assert len(set(offsets(cells))) == 3


def test_seeded_cells_repeat_for_the_same_seed_and_path():
    first = offsets(pump.seeded_cells(NETLIST, DECK, seed=7))
    again = offsets(pump.seeded_cells(NETLIST, "* other deck\nXr a b plain\nXdut a b vdd 0 outer\n", seed=7))
    other = offsets(pump.seeded_cells(NETLIST, DECK, seed=8))
    assert first == again
    assert first != other


def test_seeded_cells_refuse_a_block_used_twice():
    with pytest.raises(pump.PumpError):
        pump.seeded_cells(NETLIST, DECK + "Xdut2 b a vdd 0 outer\n", seed=1)


def test_bias_is_added_only_when_missing():
    added = pump.with_bias(NETLIST)
    assert re.search(r"^\.subckt bias ", added, re.MULTILINE)
    assert pump.with_bias(added) == added


# operating point log

def test_operating_point_log_read():
    point = pump.read_operating_point((CASES / "pump_dc.log").read_text())
    assert point["vctrl"] == pytest.approx(0.35)
    assert point["up"] == pytest.approx(111.5e-6, rel=1e-6)
    assert point["down"] == pytest.approx(110.9e-6, rel=1e-6)
    assert point["up_units"][4] == pytest.approx(1.5e-6, rel=1e-6)
    assert point["up_units"].mean() == pytest.approx(1.1e-6 + 0.4e-6 / 31, rel=1e-6)
    assert point["down_units"][1] == pytest.approx(0.9e-6, rel=1e-6)
    assert point["down_units"][0] == pytest.approx(0.21e-9, rel=1e-6)
    assert point["tracking"] == pytest.approx(3.0e-3, rel=1e-6)
    assert point["tdummy"] == pytest.approx(-5.0e-3, rel=1e-6)
    assert point["out"] == pytest.approx(-15e-9, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("v(xcp.dummy) = 3.530000e-01\n", ""),
    lambda text: text.replace("@n.xcp.nup30b[ids] = -1.100000e-06\n", ""),
    lambda text: text.replace("@n.xcp.nsk8[ids] = 1.109000e-04", "@n.xcp.nsk8[ids] = nan"),
    lambda text: text.replace("@n.xcp.ndn3b[ids] = 9.000000e-07", "@n.xcp.ndn3b[ids] = 9.0e-07xyz"),
])
def test_operating_point_log_refuses_garbled_output(change):
    text = change((CASES / "pump_dc.log").read_text())
    assert text != (CASES / "pump_dc.log").read_text()
    with pytest.raises(pump.PumpError):
        pump.read_operating_point(text)


# decks and states agree with the cells

def test_detector_start_names_nodes_of_the_detector():
    text = (ROOT / "cells" / "pfd.sp").read_text()
    nodes = set(re.findall(r"\b(\w+)\b", text))
    for name in pump.PFD_START:
        if name.startswith("xpfd."):
            assert name.split(".")[-1] in nodes, name


@pytest.mark.parametrize("deck", ["pump_reset.sp", "balance.sp"])
def test_deck_starts_the_detector_as_the_python_does(deck):
    text = (ROOT / "bench" / deck).read_text()
    found = dict(re.findall(r"v\(([\w.]+)\)=(\{vdd\}|0)(?=\s|$)", text))
    expected = {name: ("{vdd}" if high else "0") for name, high in pump.PFD_START.items()}
    assert found == expected


def test_detector_ic_lines():
    lines = pump.detector_ic("xcore.xpfd", 0.7).splitlines()
    assert ".ic v(xcore.xpfd.rst)=0.7000" in lines
    assert ".ic v(xcore.xpfd.d1)=0.0000" in lines
    assert not any("v(xcore.up)" in line for line in lines)


@pytest.mark.parametrize("deck, names", [
    ("pump_dc.sp", ["vset", "code", "enable", "sign"]),
    ("pump_state.sp", ["vset", "code", "sign"]),
    ("pump_walk.sp", ["code", "sign", "enable", "final", "steps"] + [f"v{k}" for k in range(pump.KNOTS)]),
    ("pump_reset.sp", ["vset", "maxstep"]),
    ("balance.sp", ["vset", "code", "sign", "early", "late", "cycles", "maxstep"]),
])
def test_decks_carry_the_parameters_the_python_sets(deck, names):
    text = (ROOT / "bench" / deck).read_text()
    pump.set_params(text, {name: 1 for name in names})
    assert text.splitlines()[0].startswith("* ")


def test_session_runs_again_when_the_zero_is_far_from_its_guess():
    # a unit of 4 ps against the plan's 1.65 ps puts code 10 far from its guess
    session = LineSession(1e-12, 4e-12)
    assert session.offset(0, +1) == pytest.approx(1e-12, abs=1e-16)
    assert session.offset(10, +1) == pytest.approx(-39e-12, abs=1e-16)
    assert len(session.calls) == 3


def test_settling_deck_holds_the_detector_in_reset_for_its_operating_point():
    from mesaclk import model

    params = model.ModelParams(vdd=0.735)
    text = model.settling_deck("header.spice", "cells.spice", params, {"vco": "vco.osdi"}, 0.35, 0.0,
                               20e-9, 3e-9)
    lines = text.splitlines()
    assert ".ic v(xpfd.rst)=0.7350" in lines
    assert ".ic v(xpfd.xffu.m1)=0.0000" in lines
    assert lines.index(".ic v(xpfd.rst)=0.7350") < next(k for k, line in enumerate(lines) if line.startswith(".tran"))


def test_session_moved_to_another_vctrl_starts_from_the_last_zero():
    session = LineSession(-5e-12, 1.6e-12)
    assert session.offset(0, +1) == pytest.approx(-5e-12, abs=1e-16)
    session.move(0.5)
    session.root_at_zero = -6e-12
    assert session.vctrl == 0.5
    # one single-cycle run, placed at the last zero, 1 ps from the new one
    assert session.offset(0, +1) == pytest.approx(-6e-12, abs=1e-16)
    assert session.calls[-1][3] is None and session.calls[-1][2] == pytest.approx(-5e-12, abs=1e-16)
    assert len(session.calls) == 2


# operating points along a walk

def walk_rows(path, knots, skip=(), change=None):
    """walk.txt with a half-way row between knots; knot k has vctrl 0.2 + 0.1 k and unit k + 1 doubled."""
    names = ["along", "vctrl", "xcp.dummy", "xcp.tdummy", "vout#branch", "@n.xcp.npsrc[ids]", "@n.xcp.nsk8[ids]"]
    names += pump.UP_UNITS + pump.DOWN_UNITS
    rows = []
    for along in np.arange(0, knots - 0.99, 0.5):
        vctrl = 0.2 + 0.1 * along
        units = np.full(2 * pump.TRIMS, -1.0e-6)
        if along == int(along):
            units[int(along) + 1] *= 2
        values = {"along": along, "vctrl": vctrl, "xcp.dummy": vctrl + 3e-3 * (1 + along),
                  "xcp.tdummy": vctrl - 1e-3 * (1 + along), "vout#branch": -1e-9,
                  "@n.xcp.npsrc[ids]": -(110e-6 + 1e-6 * along), "@n.xcp.nsk8[ids]": 108e-6}
        values.update(zip(pump.UP_UNITS + pump.DOWN_UNITS, units))
        if along in skip:
            continue
        rows.append(" ".join(f"{values[name]:.9e}" for name in names))
    text = " ".join(names) + "\n" + "\n".join(rows) + "\n"
    if change:
        text = change(text)
    path.write_text(text)
    return path


def test_walk_reads_each_knot_and_not_the_points_between(tmp_path):
    points = pump.read_walk(walk_rows(tmp_path / "walk.txt", 3), 3)
    assert [point["vctrl"] for point in points] == pytest.approx([0.2, 0.3, 0.4], abs=1e-12)
    assert [point["up"] for point in points] == pytest.approx([110e-6, 111e-6, 112e-6], rel=1e-9)
    assert points[2]["down"] == pytest.approx(108e-6, rel=1e-9)
    assert points[1]["tracking"] == pytest.approx(6e-3, rel=1e-6)
    assert points[1]["tdummy"] == pytest.approx(-2e-3, rel=1e-6)
    assert points[0]["up_units"][1] == pytest.approx(2e-6, rel=1e-9)
    assert points[1]["up_units"][2] == pytest.approx(2e-6, rel=1e-9)
    assert points[1]["up_units"][1] == pytest.approx(1e-6, rel=1e-9)
    assert points[2]["down_units"][2] == pytest.approx(1e-6, rel=1e-9)
    assert points[2]["up_units"][3] == pytest.approx(2e-6, rel=1e-9)
    assert points[0]["out"] == pytest.approx(-1e-9, rel=1e-9)


@pytest.mark.parametrize("skip, change", [
    ((1.0,), None),
    ((), lambda text: text.replace("@n.xcp.nsk8[ids] ", "@n.xcp.nsk7[ids] ", 1)),
    ((), lambda text: text.replace("along ", "sweep ", 1)),
    ((), lambda text: text.replace("1.080000000e-04", "nan", 2)),
    ((), lambda text: text.replace("1.080000000e-04", "1.08e-04x", 1)),
    ((), lambda text: text.split("\n")[0] + "\n"),
    ((), lambda text: ""),
])
def test_walk_refuses_a_garbled_file(tmp_path, skip, change):
    path = walk_rows(tmp_path / "walk.txt", 3, skip, change)
    with pytest.raises((pump.PumpError, pump.spice.SimError)):
        pump.read_walk(path, 3)


def test_walk_refuses_a_missing_file(tmp_path):
    with pytest.raises((pump.PumpError, pump.spice.SimError)):
        pump.read_walk(tmp_path / "walk.txt", 1)


@pytest.mark.parametrize("vctrls, sign, code", [
    ([], +1, 31),
    ([0.35] * (pump.KNOTS + 1), +1, 31),
    ([0.35], 0, 31),
    ([0.35], +1, 32),
    ([0.35], -1, -1),
])
def test_walk_refuses_paths_that_are_not_settings(tmp_path, vctrls, sign, code):
    with pytest.raises(pump.PumpError):
        pump.walk(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, vctrls, sign, code=code)


def walk_point(up, down, tracking, tdummy, up_units=1.0e-6, down_units=1.1e-6):
    return {"up": up, "down": down, "tracking": tracking, "tdummy": tdummy,
            "up_units": np.full(pump.TRIMS, up_units), "down_units": np.full(pump.TRIMS, down_units)}


def test_pump_figures_take_units_from_their_own_side():
    up = walk_point(112e-6, 110e-6, 3e-3, -2e-3, up_units=1.2e-6, down_units=1e-9)
    down = walk_point(112e-6, 110e-6, 3e-3, 4e-3, up_units=1e-9, down_units=0.9e-6)
    got = pump.pump_figures(up, down, 0.35, 0.7)
    assert got["up"] == pytest.approx(112e-6) and got["down"] == pytest.approx(110e-6)
    assert got["unit_up"] == pytest.approx(1.2e-6) and got["unit_down"] == pytest.approx(0.9e-6)
    assert got["tdummy"] == pytest.approx(4e-3, rel=1e-9)
    # the worst tdummy keeps its sign in either order
    assert pump.pump_figures(down | {"tdummy": -5e-3}, up, 0.35, 0.7)["tdummy"] == pytest.approx(-5e-3, rel=1e-9)


def test_pump_figures_without_a_down_point_give_the_main_currents_alone():
    got = pump.pump_figures(walk_point(112e-6, 110e-6, 3e-3, -2e-3), None, 0.35, 0.7)
    assert set(got) == {"up", "down", "tracking", "vdd"}


def test_pump_figures_refuse_a_dead_pump():
    with pytest.raises(pump.PumpError):
        pump.pump_figures(walk_point(0.0, 110e-6, 3e-3, -2e-3), None, 0.35, 0.7)


# balance starts

def reference(code, sign):
    """Idle node voltages of a made-up pump with two trim units on each side."""
    on = 0.001 * code
    return {"xcp.tp0": 0.30 + sign * on, "xcp.tpm1_2": 0.60 + on, "xcp.tn1": 0.05 - sign * on,
            "xcp.dummy": 0.35 + sign * on, "xbias.n1": 0.41, "ivco": 0.43, "vctrl": 0.35,
            "xpfd.qu": 0.0}


def nodeset_value(starts, node, code, sign, vdd=0.7):
    """The value the nodeset of node takes at code and sign (sign 1 selects the up units)."""
    line = re.search(rf"^\.nodeset v\({re.escape(node)}\)=\{{(.*)\}}$", starts, re.MULTILINE).group(1)
    return eval(line, {}, {"code": code, "sign": int(sign > 0), "vdd": vdd})


def test_balance_starts_follow_code_and_sign():
    references = {key: reference(*key) for key in pump.START_REFERENCES}
    starts = pump.balance_starts(references)
    # unit 0 is on from code 1, unit 1 from code 2; each takes its side's reference at code 31
    assert nodeset_value(starts, "xcp.tp0", 0, +1) == pytest.approx(0.30)
    assert nodeset_value(starts, "xcp.tp0", 1, +1) == pytest.approx(0.331)
    assert nodeset_value(starts, "xcp.tp0", 1, -1) == pytest.approx(0.269)
    assert nodeset_value(starts, "xcp.tpm1_2", 1, +1) == pytest.approx(0.60)
    assert nodeset_value(starts, "xcp.tpm1_2", 2, -1) == pytest.approx(0.631)
    assert nodeset_value(starts, "xcp.tn1", 5, -1) == pytest.approx(0.081)
    # other pump and bias nodes move with the code in proportion
    assert nodeset_value(starts, "xcp.dummy", 0, +1) == pytest.approx(0.35)
    assert nodeset_value(starts, "xcp.dummy", 31, +1) == pytest.approx(0.381)
    assert nodeset_value(starts, "xcp.dummy", 10, -1) == pytest.approx(0.35 - 0.031 * 10 / 31)
    assert nodeset_value(starts, "ivco", 7, +1) == pytest.approx(0.43)
    # nodes held by the deck's .ic are left alone, and the detector's rest gets its levels
    assert "v(vctrl)" not in starts and "v(xpfd.qu)" not in starts
    assert nodeset_value(starts, "xpfd.rx", 0, +1) == pytest.approx(0.7)
    assert nodeset_value(starts, "fb", 0, +1) == 0


def test_balance_starts_need_every_reference():
    references = {key: reference(*key) for key in pump.START_REFERENCES[:3]}
    with pytest.raises(pump.PumpError):
        pump.balance_starts(references)


def test_node_voltages_refuse_a_log_without_them():
    with pytest.raises(pump.PumpError):
        pump.node_voltages("@n.xcp.npsrc[ids] = 1e-4\n")


# sign at code 0

SIGN_GATES = {"nusw": [1], "nupu": [1], "npcsw": [1], "nndn": [1]}


def terminals_on(text, net):
    """Devices of subcircuit cp with a terminal on net, each with the terminals' places (1 is the gate)."""
    body = re.search(r"^\.subckt\s+cp\s.*?^\.ends\s+cp\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no subcircuit cp")
    found = {}
    for line in body.group(0).splitlines():
        words = line.split("$")[0].split()
        if words and words[0][:1].lower() == "n":
            places = [place for place, node in enumerate(words[1:5]) if node.lower() == net]
            if places:
                found[words[0].lower()] = places
    return found


def test_sign_reaches_only_the_unit_references():
    # steering gated by tsign toggles one sign's switches alone, which steps the code-0 balance
    print("checking which devices of cells/cp.sp see tsign")
    assert terminals_on((ROOT / "cells" / "cp.sp").read_text(), "tsign") == SIGN_GATES


def test_sign_search_finds_a_gated_switch_and_skips_comments():
    text = "\n".join([
        ".subckt cp up tsign",
        "Nusw vbpu tsign us0 vss nmos_lvt nfin=4 $ reference",
        "Nugn2 ugx tsign vss vss nmos_lvt nfin=2 $ gated steering",
        "Nugp1 ug up vdd vdd pmos_lvt nfin=2 $ not on tsign",
        "Ntsn tsignb tsign vss vss nmos_lvt nfin=1",
        ".ends cp",
        "Nout x tsign y z nmos_lvt nfin=1",
    ])
    assert terminals_on(text, "tsign") == {"nusw": [1], "nugn2": [1], "ntsn": [1]}


def test_sign_search_refuses_a_netlist_without_the_pump():
    with pytest.raises(ValueError):
        terminals_on(".subckt cp_diode d vss\n.ends cp_diode\n", "tsign")
