import os
import re
from pathlib import Path

import pytest

from mesaclk import fold, pump, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pfd", "cp", "lpf", "bias", "tdc")
HEADER = """* tt
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rspread=1.0
.param cspread=1.0
.param cwire=1.5e-16
"""


def cells_text(names=CELLS):
    return "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in names)


# trim fold on the real pump

@pytest.mark.parametrize("code, groups", [(0, [31]), (7, [7, 24]), (30, [30, 1]), (31, [31])])
def test_fold_groups_follow_the_code(code, groups):
    result = fold.fold_trim(cells_text(), code)
    assert [len(group) for group in result.groups] == groups
    assert result.before == 544
    assert result.after == 544 - 10 * 31 + 10 * len(groups)
    lines = fold.logical_lines(result.text)
    assert fold.count_devices(lines, "cp") == 544
    assert f"m={groups[0]}" in result.text or groups[0] == 1


def test_fold_scales_wire_capacitors_and_keeps_the_rest():
    text = fold.fold_trim(cells_text(), 7).text
    assert "Cw_tpm0_1 tpm0_1 vss {7*(cwire)}" in text
    assert "Cw_tnm7_2 tnm7_2 vss {24*(cwire)}" in text
    assert not re.search(r"^Nup3a ", text, re.MULTILINE)
    assert re.search(r"^Npsrc pu vbp vdd vdd pmos_lvt nfin=100\b", text, re.MULTILINE)
    assert ".subckt tdc " in text and ".subckt pfd " in text


def test_fold_reads_the_signoff_form():
    # signoff joins the port lines and drops the comments
    text = "\n".join(line.split(" $")[0] for line in fold.logical_lines(cells_text()))
    assert fold.fold_trim(text, 0).after == 244


def unit_line(text, name, change):
    return re.sub(rf"^({re.escape(name)} [^$\n]*?)\s*(\$.*)?$", change, text, count=1, flags=re.MULTILINE)


@pytest.mark.parametrize("name, change", [
    ("Nup5b", r"\1 delvtrand=0.01"),                   # a seeded device
    ("Ndn12a", lambda m: m.group(1).replace("nfin=32", "nfin=31")),
    ("Nue3", lambda m: m.group(1).replace("tpc", "tnc")),
    ("Nde30", lambda m: m.group(1).replace("trim30", "trim29")),
    ("Cw_tp4", lambda m: m.group(1).replace("{cwire}", "{2*cwire}")),
    ("Nup9a", r"\1 m=2"),
])
def test_fold_refuses_units_that_are_not_copies(name, change):
    with pytest.raises(fold.FoldError):
        fold.fold_trim(unit_line(cells_text(), name, change), 0)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(".subckt cp up", ".subckt cq up"),
    lambda t: t.replace(".ends cp\n", "\n", 1),
    lambda t: t + "\n.subckt cp a b\nR1 a b 1\n.ends\n",
    lambda t: t.replace(" trim5 ", " trimx ", 1),
    lambda t: t.replace("Nup0a tp0", "Qup0a tp0", 1),
    lambda t: "",
])
def test_fold_refuses_garbled_netlists(garble):
    with pytest.raises(fold.FoldError):
        fold.fold_trim(garble(cells_text()), 0)


def test_fold_refuses_a_code_out_of_range():
    for code in (-1, 32, 1.5):
        with pytest.raises(fold.FoldError):
            fold.fold_trim(cells_text(), code)


# fold against the unfolded pump, ngspice at tt

def pump_point(folder, cells, code, sign):
    folder.mkdir(parents=True)
    (folder / "header.sp").write_text(HEADER.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "cells.sp").write_text(cells)
    deck = pump.set_params((ROOT / "bench" / "pump_state.sp").read_text(),
                           {"vset": 0.34, "code": code, "sign": sign})

    # Tighten reltol, because a unit's inner node that two off devices hold by leakage alone
    # otherwise stops anywhere within 0.7 mV.
    options = ".options abstol=1e-9\n"
    if options not in deck:
        pytest.fail("pump_state.sp has no options line to tighten")
    deck = deck.replace(options, ".options abstol=1e-9 reltol=1e-4\n")
    spice.run(deck, folder, "pump_state", timeout=300)
    data = spice.read_wrdata(folder / "state.txt")
    return {name: float(values[0]) for name, values in data.items() if name != "time"}


@pytest.mark.parametrize("code, sign", [(0, 1), (7, 1), (7, 0)])
def test_folded_pump_matches_unfolded(tmp_path, code, sign):
    whole = cells_text(("cp", "bias"))
    print(f"pump at code {code}, sign {sign}: unfolded and folded operating points")
    plain = pump_point(tmp_path / "plain", whole, code, sign)
    folded = pump_point(tmp_path / "folded", fold.fold_trim(whole, code).text, code, sign)
    shared = sorted(set(plain) & set(folded))
    assert len(shared) > 150 and len(plain) > len(folded)

    # Newton stops within reltol of a node's voltage, and reltol below 1e-4 leaves the deck
    # without an operating point, so voltages are held to 10 uV, about 1e-5 of vdd
    voltages = [name for name in shared if "#" not in name]
    for name in voltages:
        assert folded[name] == pytest.approx(plain[name], abs=1e-5), name
    assert folded["vdd#branch"] == pytest.approx(plain["vdd#branch"], rel=1e-6)
    assert folded["vsign#branch"] == pytest.approx(plain["vsign#branch"], rel=1e-6)
    assert folded["vout#branch"] == pytest.approx(plain["vout#branch"], abs=1e-12)

    # a folded group's gates all hang on its first trim line
    gates = [sum(point[name] for name in point if re.fullmatch(r"vt\d+#branch", name)) for point in (plain, folded)]
    assert gates[1] == pytest.approx(gates[0], rel=1e-6)
    print(f"  {len(voltages)} node voltages within 10 uV; supply {plain['vdd#branch'] * 1e6:.4f} against "
          f"{folded['vdd#branch'] * 1e6:.4f} uA, vctrl {plain['vout#branch'] * 1e9:.4f} against "
          f"{folded['vout#branch'] * 1e9:.4f} nA")


# blocks of the core

def core_text():
    names = ("pfd", "cp", "lpf", "vco", "phbuf", "sampler", "tap", "prescaler", "swallow", "bias", "tdc", "core")
    return cells_text(names)


def test_core_blocks_count_every_device():
    blocks = fold.core_blocks(core_text())
    assert len(blocks) == 32
    found = {block.instance: block for block in blocks}
    assert found["Xtdc"].devices == 764 and found["Xcp"].devices == 544
    assert found["Xlpf"].devices == 0
    assert sum(block.devices for block in blocks) == 1984

    # the folded pump counts its devices by multiplier
    folded = fold.core_blocks(fold.fold_trim(core_text(), 0).text)
    assert sum(block.devices for block in folded) == 1984
    assert sum(block.instances for block in folded) == 1684
    assert "cp Xcp (544 devices as 244 instances)" in fold.describe_blocks(folded)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(".ends tdc_ring", "Ikeep n0 vss 1u\n.ends tdc_ring", 1),
    lambda t: t.replace(".ends core", "Itdc_rest vdd vss 15u\n.ends core", 1),
    lambda t: t.replace(".ends swallow\n", "Vkeep fb 0 0\n.ends swallow\n", 1),
    lambda t: t.replace("Xtdc ref fb", "Xtdc ref fbx", 1).replace(".subckt tdc ", ".subckt tdcx ", 1),
    lambda t: t.replace(".subckt core ", ".subckt corex ", 1),
])
def test_core_blocks_refuse_sources_and_garbled_netlists(garble):
    text = garble(core_text())
    assert text != core_text()
    with pytest.raises(fold.FoldError):
        fold.core_blocks(text)
