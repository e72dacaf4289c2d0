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


def test_missing_edges_fail():
    clock, fb = divided_edges([16, 16])
    with pytest.raises(divider.CountError):
        divider.cycles_per_period([], fb)
    with pytest.raises(divider.CountError):
        divider.cycles_per_period(clock, fb[:1])
    with pytest.raises(divider.CountError):
        divider.cycles_per_period(clock[5:], fb)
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


def test_deck_sets_the_count_and_the_release():
    text = divider.deck("header.spice", "cells.spice", 15, 3.75e9, 0.7)
    assert "Vs0 s0 0 0.7000" in text and "Vs1 s1 0 0.7000" in text and "Vs2 s2 0 0.0000" in text
    assert "Xswl pout s0 s1 s2 rst_n fb mc vdd 0 swallow" in text
    assert " uic" in text and "wrdata" in text


def test_require_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler clk mc out vdd vss\n.ends\n")
    divider.require_cells(netlist, ["prescaler"])
    with pytest.raises(divider.spice.SimError):
        divider.require_cells(netlist, ["prescaler", "swallow"])


def test_ring_deck_clocks_from_the_tap():
    text = divider.deck("header.spice", "cells.spice", 18, 4e9, 0.7, from_ring=True)
    assert "Xpre tout0 mc pout vdd 0 prescaler" in text
    assert "Xvco vctrl band0 band1 band2 band3 en ivco" in text
    assert "Vtune tune 0 0.5500" in text
    assert "PWL(0 0 " not in text.split("Vtune")[0]
    assert "v(tout0) v(pout) v(fb)" in text
