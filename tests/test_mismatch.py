"""Tests of the mismatch netlist writer"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from mesaclk import mismatch
from mesaclk.mismatch import MismatchError

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "mismatch_cells.sp").read_text()
TOP = (CASES / "mismatch_top.sp").read_text()


def offsets(netlist):
    """delvtrand of each device line in the copies, keyed by copy and device."""
    found = {}
    copy = None
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt"):
            copy = line.split()[1]
        match = re.match(r"^(N\S+)\s.*delvtrand=(\S+)", line)
        if match:
            found[(copy, match.group(1))] = float(match.group(2))
    return found


def test_draw_repeats_for_seed_and_path():
    print("draw: same key twice, then another seed and path")
    first = mismatch.draw(7, "xcp.nmn1", 4)
    assert mismatch.draw(7, "xcp.nmn1", 4) == first
    assert mismatch.draw(7, "XCP.NMN1", 4) == first
    assert mismatch.draw(8, "xcp.nmn1", 4) != first
    assert mismatch.draw(7, "xcp.nmn2", 4) != first


@pytest.mark.parametrize("nfin", [1, 4, 16])
def test_draw_sigma(nfin):
    print(f"draw: sigma over 4000 paths at nfin={nfin}")
    values = np.array([mismatch.draw(3, f"x{i}.n1", nfin) for i in range(4000)])
    expected = 25e-3 / math.sqrt(nfin)
    assert abs(values.std() / expected - 1) < 0.05
    assert abs(values.mean()) < 4 * expected / math.sqrt(values.size)


def test_draw_sigma_argument():
    values = np.array([mismatch.draw(3, f"x{i}.n1", 1, sigma_mv=10.0) for i in range(4000)])
    assert abs(values.std() / 10e-3 - 1) < 0.05


def test_draw_rejects_bad_nfin():
    with pytest.raises(MismatchError):
        mismatch.draw(1, "n1", 0)


def test_instances_get_own_copies():
    print("apply: two pump instances and a filter")
    netlist, top = mismatch.apply(CELLS, TOP, seed=5)
    lines = top.splitlines()
    assert lines[1].split()[-1] == "cp__xcp"
    assert lines[2].split()[-1] == "cp__xcp2"
    assert lines[3].split()[-1] == "lpf"
    assert lines[4] == "Vdd vdd 0 {vdd}"
    found = offsets(netlist)
    assert found[("cp__xcp", "Nmn1")] != found[("cp__xcp2", "Nmn1")]
    assert found[("cp__xcp", "Nmn1")] == pytest.approx(mismatch.draw(5, "xcp.nmn1", 4), rel=1e-6)
    assert found[("cp__xcp2", "Nmp1")] == pytest.approx(mismatch.draw(5, "xcp2.nmp1", 2), rel=1e-6)


def test_nested_paths():
    netlist, _ = mismatch.apply(CELLS, TOP, seed=5)
    found = offsets(netlist)
    copy = "inv__xcp__xb__xi2"
    assert f".subckt {copy} VSS VDD A Y" in netlist
    assert found[(copy, "NM0")] == pytest.approx(mismatch.draw(5, "xcp.xb.xi2.nm0", 3), rel=1e-6)
    assert "Xi2 vss vdd mid out inv__xcp__xb__xi2 $ second stage" in netlist


def test_deviceless_subcircuits_stay_shared():
    netlist, _ = mismatch.apply(CELLS, TOP, seed=5)
    assert "x_PM_inv%A vss A N_g PM_inv%A" in netlist
    assert "pm_inv%a__" not in netlist.lower()
    assert "lpf__" not in netlist


def test_continuation_and_comment():
    print("apply: device on three lines with a trailing comment")
    netlist, _ = mismatch.apply(CELLS, TOP, seed=5)
    copy = netlist.split(".subckt inv__xcp__xb__xi1 ")[1].split(".ends")[0]
    line = next(l for l in copy.splitlines() if l.startswith("NM1"))
    assert line.startswith("NM1 Y N_g VDD VDD pmos_rvt l=2e-08 nfin=4 delvtrand=")
    assert line.endswith("$x=0.071 $y=0.162")
    value = float(re.search(r"delvtrand=(\S+)", line).group(1))
    assert value == pytest.approx(mismatch.draw(5, "xcp.xb.xi1.nm1", 4), rel=1e-6)


def test_spaced_parameters():
    cells = "\n.subckt s a vss w=1\nN1 a a vss vss nmos_lvt nfin = 16\n.ends s\n"
    netlist, _ = mismatch.apply(cells, "Xs a 0 s params: w = 2\n", seed=4)
    value = offsets(netlist)[("s__xs", "N1")]
    assert value == pytest.approx(mismatch.draw(4, "xs.n1", 16), rel=1e-6)


def test_seed_changes_values_and_keeps_structure():
    one, top_one = mismatch.apply(CELLS, TOP, seed=1)
    two, top_two = mismatch.apply(CELLS, TOP, seed=2)
    assert top_one == top_two
    assert offsets(one).keys() == offsets(two).keys()
    assert all(offsets(one)[k] != offsets(two)[k] for k in offsets(one))


def test_device_keeps_value_when_netlist_grows():
    extra = CELLS + "\n.subckt spare a vss\nNx a a vss vss nmos_lvt nfin=2\n.ends spare\n"
    base, _ = mismatch.apply(CELLS, TOP, seed=9)
    grown, _ = mismatch.apply(extra, TOP + "Xs a 0 spare\n", seed=9)
    for key, value in offsets(base).items():
        assert offsets(grown)[key] == value


@pytest.mark.parametrize("netlist, top, reason", [
    (CELLS + "\n.subckt open a b\nN1 a b 0 0 nmos_lvt\n", TOP, "unclosed"),
    (CELLS, "Xq a b nosuch\n", "unknown top subcircuit"),
    (CELLS + "\n.subckt bad a\nXz a ghost\n.ends bad\n", "Xb a bad\n", "unknown inner subcircuit"),
    (CELLS + "\n.ends stray\n", TOP, "stray ends"),
    ("+ nfin=2\n" + CELLS, TOP, "orphan continuation"),
    (CELLS + "\n.subckt m a\nN1 a a 0 0 nmos_lvt nfin=2 m=2\n.ends m\n", "Xm a m\n", "multiplier"),
    (CELLS + "\n.subckt d a\nN1 a a 0 0 nmos_lvt delvtrand=0.01\n.ends d\n", "Xd a d\n", "offset set"),
    (CELLS + "\n.subckt f a\nN1 a a 0 0 nmos_lvt nfin={n}\n.ends f\n", "Xf a f\n", "nfin expression"),
    (".include other.sp\n" + CELLS, TOP, "include"),
    (CELLS + "\n.subckt loop a\nXl a loop\n.ends loop\n", "Xl a loop\n", "recursion"),
    (CELLS, "Xf vctrl vc1 0 lpf\n", "no devices"),
])
def test_garbled_input_raises(netlist, top, reason):
    print(f"apply: garbled input, {reason}")
    with pytest.raises(MismatchError):
        mismatch.apply(netlist, top, seed=1)
