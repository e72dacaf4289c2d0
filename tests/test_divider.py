import re

import numpy as np
import pytest

from mesaclk import divider, wave

PERIOD = 250e-12
DELAY = 80e-12


def divided_edges(cycles_each, period=PERIOD, delay=DELAY, lead=3):
    """Clock edges and fb edges that follow the given cycle counts."""
    total = lead + sum(cycles_each) + 3
    clock = 1e-9 + period * np.arange(total)
    marks = lead + np.concatenate(([0], np.cumsum(cycles_each)))
    return clock, clock[marks] + delay


def square(edges_up, period_high, time):
    value = np.zeros_like(time)
    for edge in edges_up:
        value[(time >= edge) & (time < edge + period_high)] = 0.7
    return value


def test_counts_a_divided_waveform():
    time = np.arange(0, 20e-9, 2e-12)
    clock_up, fb_up = divided_edges([16, 16, 16])
    clock = square(clock_up, PERIOD / 2, time)
    fb = square(fb_up, 8 * PERIOD, time)
    counts = divider.cycles_per_period(wave.crossings(time, clock, 0.35, +1),
                                       wave.crossings(time, fb, 0.35, +1))
    assert counts == [16, 16, 16]
    assert divider.wrong_periods(counts, 16) == 0
    assert divider.wrong_periods(counts, 8) == 3


def test_counts_each_ratio():
    for n in range(12, 19):
        clock, fb = divided_edges([n] * 4)
        assert divider.cycles_per_period(clock, fb) == [n] * 4


def test_wrong_ratio_first_and_last():
    clock, fb = divided_edges([17, 16, 16])
    counts = divider.cycles_per_period(clock, fb)
    assert counts == [17, 16, 16]
    assert divider.wrong_periods(counts, 16) == 1
    clock, fb = divided_edges([16, 16, 15])
    counts = divider.cycles_per_period(clock, fb)
    assert counts == [16, 16, 15]
    assert divider.wrong_periods(counts, 16) == 1


def test_delay_near_a_clock_period_counts_alike():
    for delay in (PERIOD - 0.2e-12, PERIOD + 0.2e-12, 2 * PERIOD - 0.1e-12):
        clock, fb = divided_edges([12, 12, 12], delay=delay)
        fb = fb + np.array([0.0, 0.3e-12, -0.3e-12, 0.0])
        assert divider.cycles_per_period(clock, fb) == [12, 12, 12]


def test_a_dropped_or_extra_edge_counts_wrong_near_a_period():
    clock, fb = divided_edges([12, 13, 11], delay=PERIOD - 0.2e-12)
    assert divider.cycles_per_period(clock, fb) == [12, 13, 11]
    clock, fb = divided_edges([13, 12], delay=PERIOD + 0.2e-12)
    assert divider.cycles_per_period(clock, fb) == [13, 12]


def test_last_fb_edge_after_the_last_clock_edge():
    # the record ends between the last clock edge and its fb edge plus a little
    clock, fb = divided_edges([12, 12, 12], delay=0.45 * PERIOD)
    last = np.searchsorted(clock, fb[-1]) - 1
    assert divider.cycles_per_period(clock[:last + 1], fb) == [12, 12, 12]
    clock, fb = divided_edges([12, 13], delay=0.45 * PERIOD)
    last = np.searchsorted(clock, fb[-1]) - 1
    assert divider.cycles_per_period(clock[:last + 1], fb) == [12, 13]


def test_missing_edges_fail():
    clock, fb = divided_edges([16, 16])
    with pytest.raises(divider.CountError):
        divider.cycles_per_period([], fb)
    with pytest.raises(divider.CountError):
        divider.cycles_per_period(clock, fb[:1])
    with pytest.raises(divider.CountError):
        divider.cycles_per_period(clock[5:], fb)
    with pytest.raises(divider.CountError):
        divider.cycles_per_period(clock[:-12], fb)
    with pytest.raises(divider.CountError):
        divider.wrong_periods([], 16)


def test_edge_delay_takes_the_edge_before():
    clock, fb = divided_edges([16, 16, 16])
    assert divider.edge_delay(clock, fb) == pytest.approx(np.full(4, DELAY))
    with pytest.raises(divider.CountError):
        divider.edge_delay(fb, clock[:2])
    with pytest.raises(divider.CountError):
        divider.edge_delay([], fb)


def test_fb_delay_adds_both_stages():
    clock = 1e-9 + PERIOD * np.arange(40)
    pout = clock[::2] + 30e-12
    fb = pout[[2, 10]] + 60e-12
    edges = {"clk": clock, "pout": pout, "fb": fb}
    assert divider.fb_delay(edges) == pytest.approx(90e-12)


def test_swallow_bits():
    assert divider.swallow_bits(13) == [1, 0, 0]
    assert divider.swallow_bits(16) == [0, 0, 1]
    assert divider.swallow_bits(18) == [0, 1, 1]
    with pytest.raises(divider.CountError):
        divider.swallow_bits(19)
    with pytest.raises(divider.CountError):
        divider.swallow_bits(11)


def deck_bits(deck_text, ratio_name, extra_name, bit_prefix, n):
    """Swallow bits of a ratio as the deck's own .param expressions compute them."""
    values = {ratio_name: float(n), "floor": np.floor}
    for line in deck_text.splitlines():
        match = re.match(r"\.param\s+(\w+)=\{(.*)\}$", line)
        if match and (match.group(1) == extra_name or match.group(1).startswith(bit_prefix)):
            values[match.group(1)] = eval(match.group(2), {"__builtins__": {}}, values)
    return [int(values[f"{bit_prefix}{bit}"]) for bit in range(3)]


def test_decks_compute_the_swallow_bits():
    text = divider.DECK.read_text()
    ring_text = divider.RING_DECK.read_text()
    for n in range(12, 19):
        assert deck_bits(text, "ratio", "extra", "bit", n) == divider.swallow_bits(n)
        assert deck_bits(ring_text, "ratio0", "extra0", "bit0", n) == divider.swallow_bits(n)
        assert deck_bits(ring_text, "ratio4", "extra4", "bit4", n) == divider.swallow_bits(n)
    assert deck_bits(text, "ratio", "extra", "bit", 13) == [1, 0, 0]
    assert deck_bits(text, "ratio", "extra", "bit", 16) == [0, 0, 1]


def test_set_params_replaces_only_the_named_lines():
    text = ".param ratio=16\n.param fclock={ratio*250meg}\n.param maxstep=2p\nVs0 s0 0 {bit0*vdd}\n"
    changed = divider.set_params(text, {"ratio": 13, "maxstep": 3e-12})
    assert ".param ratio=13\n" in changed
    assert ".param maxstep=3e-12\n" in changed
    assert ".param fclock={ratio*250meg}" in changed
    assert "Vs0 s0 0 {bit0*vdd}" in changed


def test_set_params_refuses_a_missing_or_doubled_name():
    with pytest.raises(divider.spice.SimError):
        divider.set_params(".param ratio=16\n", {"periods": 1})
    with pytest.raises(divider.spice.SimError):
        divider.set_params(".param ratio=16\n.param ratio=17\n", {"ratio": 12})


def test_bench_decks_hold_their_parameters():
    common = ["release", "maxstep", "abstol", "chgtol", "periods"]
    for deck, names in ((divider.DECK, ["ratio", "fclock"] + common),
                        (divider.RING_DECK, ["ratio0", "ratio4", "fguess"] + common)):
        text = deck.read_text()
        assert text.startswith("* ")
        divider.set_params(text, {name: 1 for name in names})
        assert ".include header.spice" in text and ".include cells.spice" in text
        assert ".param abstol=1n" in text and "abstol={abstol} chgtol={chgtol}" in text and " uic" in text


def test_driven_edges_follow_each_node():
    tick = np.arange(2000)
    time = tick * 1e-12
    data = {
        "time": time,
        "v(clk)": np.where(tick % 250 < 125, 0.7, 0.0),
        "v(pout)": np.where(tick % 500 < 250, 0.7, 0.0),
        "v(fb)": np.where(tick % 1000 < 500, 0.7, 0.0),
    }
    edges = divider.driven_edges(data, 0.7, 0.1e-9)
    assert edges["clk"].size == 7 and edges["pout"].size == 3 and edges["fb"].size == 1
    assert edges["clk"][0] == pytest.approx(250e-12, abs=1e-12)
    assert edges["fb"][0] == pytest.approx(1e-9, abs=1e-12)


def test_ring_edges_take_opposite_phases():
    tick = np.arange(8000)
    time = tick * 0.5e-12
    period = 200e-12
    p0 = 0.35 + 0.3 * np.sin(2 * np.pi * time / period + 0.1)
    p4 = 0.35 - 0.3 * np.sin(2 * np.pi * time / period + 0.1)
    square = lambda delay, length: np.where((tick - delay) % length < length // 2, 0.7, 0.0)
    data = {"time": time, "v(p0)": p0, "v(p4)": p4,
            "v(pout0)": square(0, 800), "v(pout4)": square(200, 1200),
            "v(fb0)": square(0, 4800), "v(fb4)": square(200, 7200)}
    first, second = divider.ring_edges(data, 0.7, 0.05e-9)
    lead = 0.1 / (2 * np.pi) * period
    assert first["clk"][:3] == pytest.approx(np.array([1, 2, 3]) * period - lead, abs=1e-13)
    assert second["clk"][:3] == pytest.approx(np.array([0.5, 1.5, 2.5]) * period - lead, abs=1e-13)
    assert np.diff(first["pout"]) == pytest.approx(np.full(first["pout"].size - 1, 400e-12), abs=1e-13)
    assert np.diff(second["pout"]) == pytest.approx(np.full(second["pout"].size - 1, 600e-12), abs=1e-13)
    assert second["fb"] == pytest.approx([99.75e-12, 3699.75e-12], abs=1e-13)


def test_ring_source_sets_band_0_at_the_top_of_the_range():
    text = divider.ring_source()
    assert "Vtune tune 0 {vdd - 0.15}" in text
    assert "Vband0 band0 0 0" in text and "Vband3 band3 0 0" in text
    assert "Xtap0 p0 tout0 vdd vss tap" in text and "Xtap4 p4 tout4 vdd vss tap" in text
    assert text.count(".ic ") == 1


def test_require_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler clk mc out vdd vss\n.ends\n")
    divider.require_cells(netlist, ["prescaler"])
    with pytest.raises(divider.spice.SimError):
        divider.require_cells(netlist, ["prescaler", "swallow"])


def test_run_deck_needs_its_waveform(tmp_path, monkeypatch):
    monkeypatch.setattr(divider.spice, "run", lambda text, folder, name: "")
    with pytest.raises(divider.spice.SimError):
        divider.run_deck(tmp_path, "case", "* empty\n.end\n")


def test_place_inputs_copies_under_the_included_names(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    (source / "h.spice").write_text("* header\n")
    (source / "c.spice").write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    divider.place_inputs(source / "h.spice", source / "c.spice", run)
    assert (run / "header.spice").read_text() == "* header\n"
    assert (run / "cells.spice").read_text() == "* cells\n"
    divider.place_inputs(run / "header.spice", run / "cells.spice", run)
    assert (run / "cells.spice").read_text() == "* cells\n"


def test_run_case_halves_the_step_once_on_a_collapsed_step(tmp_path, monkeypatch):
    steps = []

    def fake_run(folder, name, text):
        steps.append(float(re.search(r"^\.param maxstep=(\S+)$", text, re.MULTILINE).group(1)))
        if len(steps) == 1:
            raise divider.spice.SimError(f"{name}: 'Timestep too small' in {name}.log")
        return {"time": np.zeros(2)}

    monkeypatch.setattr(divider, "run_deck", fake_run)
    divider.run_case(tmp_path, "case", ".param maxstep=4p\n", {"maxstep": 4e-12})
    assert steps == [4e-12, 2e-12]


def test_run_case_passes_other_failures_and_a_second_collapse(tmp_path, monkeypatch):
    def other(folder, name, text):
        raise divider.spice.SimError(f"{name}: ngspice exit 1")

    monkeypatch.setattr(divider, "run_deck", other)
    with pytest.raises(divider.spice.SimError, match="exit 1"):
        divider.run_case(tmp_path, "case", ".param maxstep=4p\n", {"maxstep": 4e-12})

    def collapse(folder, name, text):
        raise divider.spice.SimError(f"{name}: 'Timestep too small' in {name}.log")

    monkeypatch.setattr(divider, "run_deck", collapse)
    with pytest.raises(divider.spice.SimError, match="Timestep too small"):
        divider.run_case(tmp_path, "case", ".param maxstep=4p\n", {"maxstep": 4e-12})


# Switch-level model of the counter netlist

def swallow_netlist():
    """Devices outside the flip-flops, and each flip-flop's kind and nets."""
    text = (divider.ROOT / "cells" / "swallow.sp").read_text()
    body = re.search(r"^\.subckt swallow pin .*?$(.*?)^\.ends swallow", text, re.MULTILINE | re.DOTALL).group(1)
    devices, flops = [], []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("N"):
            drain, gate, source, _, model = words[1:6]
            devices.append((drain, gate, source, model.startswith("pmos")))
        elif words[0].startswith("X"):
            kind, ports = words[-1], words[1:-1]
            if kind == "swallow_dff":
                flops.append({"kind": kind, "d": ports[2], "q": ports[3], "qb": None, "rst": None})
            else:
                flops.append({"kind": kind, "d": ports[2], "rst": ports[3], "q": ports[4], "qb": ports[5]})
    return devices, flops


def settle(devices, fixed):
    """Levels of every gate output, from static CMOS pull-up and pull-down paths."""
    levels = dict(fixed, vdd=1, vss=0)
    outputs = {node for device in devices for node in (device[0], device[2])} - set(levels)
    for _ in range(20):
        changed = False
        for node in sorted(outputs):
            ends = set()
            for rail, pmos in (("vdd", True), ("vss", False)):
                seen, stack = {node}, [node]
                while stack:
                    here = stack.pop()
                    for drain, gate, source, is_pmos in devices:
                        if is_pmos != pmos or here not in (drain, source):
                            continue
                        if levels.get(gate) != (0 if pmos else 1):
                            continue
                        other = source if here == drain else drain
                        if other == rail:
                            ends.add(rail)
                        elif other not in seen and other not in ("vdd", "vss"):
                            seen.add(other)
                            stack.append(other)
            if len(ends) == 2:
                raise AssertionError(f"{node} is driven both ways")
            if len(ends) == 1 and levels.get(node) != int("vdd" in ends):
                levels[node] = int("vdd" in ends)
                changed = True
        if not changed:
            return levels
    raise AssertionError("the gates do not settle")


def fb_periods(swallow, periods=3):
    """Input cycles between fb rising edges, from the netlist's logic and the prescaler's rule.

    The mc loaded on one prescaler edge sets the length of the cycle after the next edge,
    three input cycles if high and two if low.
    """
    devices, flops = swallow_netlist()
    state = {flop["q"]: 0 for flop in flops}
    inputs = {f"s{bit}": (swallow >> bit) & 1 for bit in range(3)}

    def levels(rst_n):
        fixed = dict(inputs, rst_n=rst_n, pin=0, vss=0)
        for _ in range(2):
            for flop in flops:
                asserted = fixed.get(flop["rst"])
                if flop["kind"] == "swallow_dffr" and asserted == 1:
                    state[flop["q"]] = 0
                if flop["kind"] == "swallow_dffs" and asserted == 0:
                    state[flop["q"]] = 1
                fixed[flop["q"]] = state[flop["q"]]
                if flop["qb"]:
                    fixed[flop["qb"]] = 1 - state[flop["q"]]
        return settle(devices, fixed)

    def clock(rst_n):
        known = levels(rst_n)
        for flop in flops:
            assert flop["d"] in known, f"{flop['d']} floats"
            state[flop["q"]] = known[flop["d"]]
        return levels(rst_n)

    for _ in range(3):
        clock(0)
    mc_loaded, fb_times, time, fb_before = [], [], 0, levels(1)["fb"]
    while len(fb_times) < periods + 2:
        known = clock(1)
        if known["fb"] and not fb_before:
            fb_times.append(time)
        fb_before = known["fb"]
        mc_loaded.append(known["mc"])
        time += 3 if len(mc_loaded) >= 2 and mc_loaded[-2] else 2
        assert time < 40 * (periods + 2), "fb stopped"
    return [int(period) for period in np.diff(fb_times[1:])]


def test_counter_netlist_divides_by_12_plus_s():
    for swallow in range(7):
        assert fb_periods(swallow) == [12 + swallow] * 3, f"S = {swallow}"


def test_counter_netlist_takes_s_7_as_6():
    assert fb_periods(7) == [18, 18, 18]


def test_counter_netlist_fb_follows_y0():
    devices, flops = swallow_netlist()
    for y0 in (0, 1):
        known = settle(devices, {"y0": y0, "pin": 1, "s0": 0, "s1": 0, "s2": 0})
        assert known["y0n"] == 1 - y0 and known["fb"] == y0
        assert known["ck"] == 1 and known["ckb"] == 0
