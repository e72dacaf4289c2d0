"""Tests of the mismatch netlist writer"""

import math
import re
import tomllib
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


# fixed part

ROOT = Path(__file__).resolve().parents[1]
PUMP = (ROOT / "cells/cp.sp").read_text()
SERVO_PART = (ROOT / "bench/servo_part.toml").read_text()
SMALL = (CASES / "servo_part_cell.sp").read_text()
SPLIT = (CASES / "servo_part_split.toml").read_text()

# delvtrand (mV) of the servo's devices in the fixed part at the sizes where it was drawn: pairs of
# 16 fins, mirrors of 2 and a tail stack of 1
SERVO_MV = {"Nsna": -8.9, "Nsnb": -7.8, "Nst1": 14.7, "Nst2": -15.4, "Nst3": 29.8, "Nst4": -19.7,
            "Nsla": -16.2, "Nslb": -41.9, "Nsoa": -13.5, "Nsob": 0.5, "Nsmd": -36.2, "Nsmo": -6.8,
            "Nspa": -1.1, "Nspb": -1.3, "Nspt": 15.8, "Nsqa": -15.5, "Nsqb": 15.8, "Nsra": 18.2,
            "Nsrb": -17.2, "Nspd": -11.7, "Nspo": -0.2}
DRAWN_FINS = {name: 16 if name in ("Nsna", "Nsnb", "Nspa", "Nspb") else 1 if name.startswith("Nst") else 2
              for name in SERVO_MV}


def load(tmp_path, text, netlist=SMALL):
    path = tmp_path / "part.toml"
    path.write_text(text)
    return mismatch.load_part(path, netlist, netlist)


def written(netlist):
    """delvtrand of each device line that carries one, by lower-case device name."""
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(N\S+)\s.*\sdelvtrand=(\S+)", netlist, re.MULTILINE)}


def test_servo_part_gives_its_offsets_in_mv():
    print("fixed part: the servo's figures in sigma units against their mV at the sizes where it was drawn")
    sigmas = tomllib.loads(SERVO_PART)["sigma"]
    offsets = mismatch.part_offsets(sigmas, {}, {name.lower(): fins for name, fins in DRAWN_FINS.items()})
    assert set(offsets) == set(SERVO_MV)
    for name, value in SERVO_MV.items():
        assert round(offsets[name] * 1e3, 1) == value, name


def test_servo_part_keeps_its_sigma_units_on_the_stacks(tmp_path):
    print("fixed part: each device of a stack that replaced a servo device carries its figure")
    part = load(tmp_path, SERVO_PART, PUMP)
    data = tomllib.loads(SERVO_PART)
    owner = {name: device for device, names in data["parts"].items() for name in names}
    fins = mismatch.cell_devices(PUMP, "cp")
    for name, value in part.offsets.items():
        figure = data["sigma"][owner.get(name, name)]
        assert value == pytest.approx(figure * 25e-3 / math.sqrt(fins[name.lower()])), name


def test_servo_part_reaches_the_servo_alone(tmp_path):
    print("fixed part: delvtrand on the servo's devices, none elsewhere")
    part = load(tmp_path, SERVO_PART, PUMP)
    netlist = part.apply(PUMP)
    assert written(netlist) == pytest.approx({name.lower(): value for name, value in part.offsets.items()}, abs=1e-8)
    assert len(written(netlist)) == len(part.offsets)
    assert netlist.count("\n") == PUMP.count("\n")


def test_split_device_keeps_its_sigma_units_on_each_part(tmp_path):
    print("fixed part: a load split into a stack, a 1-fin tail and a pair")
    part = load(tmp_path, SPLIT)
    assert part.offsets == pytest.approx({"Nsa": -1.5 * 6.25e-3, "Nsb": 0.5 * 6.25e-3, "Nla": 2.0 * 6.25e-3,
                                          "Nla2": 2.0 * 6.25e-3, "Nt": -25e-3})
    lines = part.apply(SMALL).splitlines()
    assert "Nsa a in t vss nmos_slvt nfin=16 delvtrand=-9.375000e-03 $ pair" in lines
    assert "Nt t in vss vss nmos_lvt nfin=1 delvtrand=-2.500000e-02 $ tail" in lines
    assert "Nsrc out in vdd vdd pmos_lvt nfin=100 $ source" in lines


def test_swapped_sign_is_written_as_it_is(tmp_path):
    print("fixed part: a figure with its sign swapped moves the offset the other way")
    part = load(tmp_path, SPLIT.replace("Nsa = -1.5", "Nsa = 1.5"))
    assert written(part.apply(SMALL))["nsa"] == pytest.approx(+9.375e-3)
    servo = load(tmp_path, SERVO_PART, PUMP)
    swapped = load(tmp_path, SERVO_PART.replace("Nslb = -2.370", "Nslb = 2.370"), PUMP)
    assert servo.offsets["Nslb"] < 0
    assert swapped.offsets["Nslb"] == pytest.approx(-servo.offsets["Nslb"])
    assert swapped.offsets["Nsmd"] == servo.offsets["Nsmd"]


@pytest.mark.parametrize("text, reason", [
    (SPLIT.replace("Nt = -1.0\n", ""), "a servo device without a figure"),
    (SPLIT.replace("Nt = -1.0", "Nt = -1.0\nNsk = 0.3"), "a figure outside the servo"),
    (SPLIT.replace("Nt = -1.0", "Nt = -1.0\nNghost = 0.3"), "a device not in the cell"),
    (SPLIT.replace("Nt = -1.0", 'Nt = "-1.0"'), "a figure that is not a number"),
    (SPLIT.replace("Nt = -1.0", "Nt = nan"), "a figure that is not finite"),
    (SPLIT.replace("Nt = -1.0", "Nt = -1.0 -"), "garbled TOML"),
    (SPLIT.replace('Nla = ["Nla", "Nla2"]', 'Nla = ["Nla"]'), "a stacked part left out"),
    (SPLIT.replace('Nla = ["Nla", "Nla2"]', 'Nla = ["Nla", "Nla2", "Nla"]'), "a part given twice"),
    (SPLIT.replace('Nla = ["Nla", "Nla2"]', 'Nla = ["Nla", "Nla2"]\nNzz = ["Nsa"]'), "parts of no figure"),
    (SPLIT.replace('cell = "cpx"', 'cell = "cpy"'), "an unknown cell"),
    (SPLIT.replace('section = "up/down servo"', 'section = "trim servo"'), "an unknown section"),
    (SPLIT.replace('name = "small_part"\n', ""), "no name"),
    (SPLIT + "\n[extra]\nkey = 1\n", "an unknown table"),
])
def test_garbled_part_raises(tmp_path, text, reason):
    print(f"fixed part: garbled input, {reason}")
    with pytest.raises(MismatchError):
        load(tmp_path, text)


def test_missing_part_file_raises(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.load_part(tmp_path / "none.toml", SMALL, SMALL)


def test_part_refuses_a_netlist_without_its_devices(tmp_path):
    print("fixed part: applied to a netlist whose cell lost a device")
    part = load(tmp_path, SPLIT)
    with pytest.raises(MismatchError):
        part.apply(SMALL.replace("Nla2 la1 a vdd vdd pmos_lvt nfin=16 $ stack\n", ""))
    with pytest.raises(MismatchError):
        part.apply(SMALL.replace("Nsb b out t vss nmos_slvt nfin=16", "Nsb b out t vss\n+ nmos_slvt nfin=16"))
    with pytest.raises(MismatchError):
        part.apply(SMALL.replace("nfin=1 $ tail", "nfin=1 delvtrand=0.01 $ tail"))
