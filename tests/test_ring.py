import numpy as np
import pytest

from mesaclk import ring

VCTRL = [0.20, 0.22, 0.34, 0.36, 0.48, 0.50]


def linear_band(low, high):
    """Band running from low to high (GHz) linearly over VCTRL."""
    slope = (high - low) / (VCTRL[-1] - VCTRL[0])
    return VCTRL, [(low + slope * (v - VCTRL[0])) * 1e9 for v in VCTRL]


def three_bands():
    # band 0 4.0-5.0, band 1 3.6-4.5, band 2 3.3-4.0 GHz
    return {0: linear_band(4.0, 5.0), 1: linear_band(3.6, 4.5), 2: linear_band(3.3, 4.0)}


def test_coverage_takes_slowest_low_and_fastest_high():
    print("ring: coverage of three bands")
    f_low, f_high = ring.coverage(three_bands())
    assert f_low == pytest.approx(3.3e9)
    assert f_high == pytest.approx(5.0e9)


def test_overlap_of_known_bands():
    print("ring: overlap of known bands")
    overlaps = dict(ring.overlaps(three_bands()))
    # bands 0 and 1 share 4.0-4.5 GHz, the wider band spans 1.0 GHz
    assert overlaps[0] == pytest.approx(0.5)
    # bands 1 and 2 share 3.6-4.0 GHz, the wider band spans 0.9 GHz
    assert overlaps[1] == pytest.approx(0.4 / 0.9)


def test_overlap_gap_is_negative():
    print("ring: a gap between bands")
    table = {0: linear_band(4.6, 5.0), 1: linear_band(4.0, 4.4)}
    assert dict(ring.overlaps(table))[0] == pytest.approx(-0.2 / 0.4)


def test_swapped_band_order_is_reported():
    print("ring: swapped band order")
    table = three_bands()
    table[1], table[2] = table[2], table[1]
    assert ring.misordered(table) == [1]
    assert ring.misordered(three_bands()) == []
    swapped = {0: linear_band(3.0, 3.5), 1: linear_band(4.0, 5.0)}
    assert ring.misordered(swapped) == [0]


def test_worst_overlap_in_both_orders():
    print("ring: least overlap picked with the small one first and last")
    small_first = {0: linear_band(4.9, 5.9), 1: linear_band(4.0, 5.0), 2: linear_band(3.0, 4.5)}
    small_last = {0: linear_band(4.5, 6.0), 1: linear_band(4.0, 5.0), 2: linear_band(3.1, 4.1)}
    first = min(ring.overlaps(small_first), key=lambda item: item[1])
    last = min(ring.overlaps(small_last), key=lambda item: item[1])
    assert first == (0, pytest.approx(0.1))
    assert last == (1, pytest.approx(0.1))


def test_steps_and_span_margin():
    print("ring: band steps and span margin")
    table = three_bands()
    steps = dict(ring.steps(table))
    # at 0.50 V band 1 is 4.5 and band 2 4.0 GHz, the widest step of the table
    assert steps[0] == pytest.approx(0.5 / 4.5)
    assert steps[1] == pytest.approx(0.5 / 4.0)
    spans = dict(ring.spans(table))
    assert spans[2] == pytest.approx(0.7 / 3.65)
    assert ring.span_margin(table) == pytest.approx(min(spans.values()) - 0.5 / 4.0 - 0.08)


def test_kvco_ends_and_middle():
    print("ring: gain at the ends and in the middle")
    # f = 4 GHz + 4 GHz/V (v - 0.35) + 10 GHz/V^2 (v - 0.35)^2: slope 1 GHz/V steeper at the top
    frequencies = [4e9 + 4e9 * (v - 0.35) + 10e9 * (v - 0.35) ** 2 for v in VCTRL]
    table = {0: (VCTRL, frequencies), 1: linear_band(3.5, 4.4)}
    low, middle, high = ring.kvco(table, 0)
    assert low == pytest.approx(4e9 + 20e9 * (0.21 - 0.35))
    assert middle == pytest.approx(4e9)
    assert high == pytest.approx(4e9 + 20e9 * (0.49 - 0.35))
    ratio, band = ring.kvco_end_ratio(table)
    assert band == 0
    assert ratio == pytest.approx(low / middle)


def test_kvco_ratio_worst_in_both_orders():
    print("ring: least end gain ratio picked in either band order")
    sagging = [4e9 + 4e9 * (v - 0.35) - 20e9 * (v - 0.35) ** 2 for v in VCTRL]
    for flat, sag in ((0, 1), (1, 0)):
        table = {flat: linear_band(4.0, 5.0), sag: (VCTRL, sagging)}
        ratio, band = ring.kvco_end_ratio(table)
        assert band == sag
        assert ratio == pytest.approx((4e9 - 40e9 * 0.14) / 4e9)


def test_mean_kvco_and_band_near():
    print("ring: mean gain of the band nearest 4 GHz")
    table = three_bands()
    assert ring.band_near(table, 4.0e9) == 1
    assert ring.mean_kvco(table, 1) == pytest.approx(0.9e9 / 0.3)


def test_missing_band_fails():
    print("ring: missing band")
    table = three_bands()
    del table[1]
    with pytest.raises(ring.RangeError):
        ring.overlaps(table)


def test_missing_or_garbled_points_fail():
    print("ring: missing and garbled points")
    table = three_bands()
    table[1] = (VCTRL, table[1][1][:-1])
    with pytest.raises(ring.RangeError):
        ring.coverage(table)
    table = three_bands()
    table[2] = (VCTRL, [np.nan] + table[2][1][1:])
    with pytest.raises(ring.RangeError):
        ring.coverage(table)
    table = three_bands()
    table[0] = (VCTRL[::-1], table[0][1])
    with pytest.raises(ring.RangeError):
        ring.spans(table)
    with pytest.raises(ring.RangeError):
        ring.coverage({})


def test_steps_need_same_points():
    print("ring: bands run at different vctrl")
    table = three_bands()
    table[1] = ([v + 0.01 for v in VCTRL], table[1][1])
    with pytest.raises(ring.RangeError):
        ring.steps(table)


def test_matching_points():
    print("ring: vctrl points of the matching range")
    points = ring.matching_points(0.7)
    assert points[0] == pytest.approx(0.20)
    assert points[-1] == pytest.approx(0.50)
    assert points[2] < 0.35 < points[3]


def test_staircase_measure_known_frequencies():
    print("ring: staircase windows and measured frequency of a known wave")
    windows = ring.staircase([4e9, 2e9])
    stop = windows[-1][2]
    time = np.arange(0, stop, 1e-12)
    frequency = np.where(time < windows[1][0], 4e9, 2e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    data = {
        "time": time,
        "v(p0)": 0.35 + 0.35 * np.sin(phase),
        "v(p4)": 0.35 - 0.35 * np.sin(phase),
        "i(vring)": np.full_like(time, -1e-3),
        "i(vdd)": np.full_like(time, -2e-3),
    }
    results = ring.measure(data, windows)
    assert results[0][0] == pytest.approx(4e9, rel=1e-3)
    assert results[1][0] == pytest.approx(2e9, rel=1e-3)
    assert results[1][1] == pytest.approx((1e-3, 2e-3), rel=1e-2)


def test_measure_flat_wave_fails():
    print("ring: a ring that does not run")
    windows = ring.staircase([4e9])
    time = np.arange(0, windows[-1][2], 1e-12)
    flat = np.full_like(time, 0.35)
    data = {"time": time, "v(p0)": flat, "v(p4)": flat, "i(vring)": flat, "i(vdd)": flat}
    with pytest.raises(ring.RangeError):
        ring.measure(data, windows)


# Stepped runs

def eight_phases(time, frequency):
    """Eight ring nodes of a ring running at a known frequency (array or scalar), p(k) lagging by k/8."""
    frequency = np.broadcast_to(frequency, time.shape)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    data = {"time": time}
    for k in range(8):
        data[f"v(p{k})"] = 0.35 + 0.35 * np.sin(phase - 2 * np.pi * k / 8)
    data["i(vring)"] = np.full_like(time, -5e-3)
    data["i(vdd)"] = np.full_like(time, -0.4e-3)
    return data


def test_with_params_sets_each_named_value():
    print("ring: deck parameters replaced by name")
    text = "* deck\n.param tstop=20n tmax=4p\n.include header.spice\n"
    out = ring.with_params(text, {"tstop": "3.5e-09", "tmax": "5e-12"})
    assert ".param tstop=3.5e-09 tmax=5e-12" in out
    assert out.startswith("* deck\n")


def test_with_params_missing_or_twice_fails():
    print("ring: a parameter the deck lacks, or sets twice")
    with pytest.raises(ring.RangeError):
        ring.with_params("* deck\n.param tstop=20n\n", {"tmax": "5e-12"})
    with pytest.raises(ring.RangeError):
        ring.with_params("* deck\n.param tmax=1p\n.param tmax=2p\n", {"tmax": "5e-12"})


def test_header_temperature_read_and_replaced():
    print("ring: corner header temperature")
    header = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
    assert ring.header_temperature(header) == 25
    moved = ring.header_at(header, -40)
    assert ".temp -40" in moved and ".temp 25" not in moved
    assert ring.header_temperature(moved) == -40


def test_header_without_one_temperature_fails():
    print("ring: header with no temperature, two, or a garbled one")
    for header in ("* tt\n.param vdd=0.7\n", "* tt\n.temp 25\n.temp 125\n", "* tt\n.temp hot\n"):
        with pytest.raises(ring.RangeError):
            ring.header_temperature(header)
    with pytest.raises(ring.RangeError):
        ring.header_at("* tt\n.param vdd=0.7\n", 125)


def test_settling_follows_the_change_before_each_level():
    print("ring: settling after a band change, a large and a small vctrl step")
    levels = [(0, 0.20), (0, 0.22), (0, 0.34), (1, 0.34), (1, 0.20), (2, 0.21)]
    assert ring.settling(levels) == [
        ring.SETTLE, ring.QUICK_SETTLE, ring.SETTLE, ring.BAND_SETTLE, ring.SETTLE, ring.BAND_SETTLE,
    ]
    assert ring.settling([(2, None), (3, None)]) == [ring.SETTLE, ring.BAND_SETTLE]


def test_windows_known_lengths():
    print("ring: level windows from guesses")
    spans = ring.windows([4e9, 2e9], 0.2, settles=[0.5, 0.35], spare=0.1, start=1.0)
    first = 1 / (4e9 * 0.8)
    second = 1 / (2e9 * 0.8)
    assert spans[0][0] == 0.0
    assert spans[0][1] == pytest.approx(1.5 * first)
    assert spans[0][2] == pytest.approx((1.5 + 5 / 8 + 0.1) * first)
    assert spans[1][0] == pytest.approx(spans[0][2])
    assert spans[1][1] - spans[1][0] == pytest.approx(0.35 * second)
    assert spans[1][2] - spans[1][1] == pytest.approx((5 / 8 + 0.1) * second)


def test_windows_bad_guess_fails():
    print("ring: a missing or negative guess")
    for guesses in ([4e9, 0.0], [4e9, -1e9], [float("nan")]):
        with pytest.raises(ring.RangeError):
            ring.windows(guesses, 0.1)
    with pytest.raises(ring.RangeError):
        ring.windows([4e9, 3e9], 0.1, settles=[0.5])


def test_step_rows_levels_in_volts():
    print("ring: steps file rows with vctrl and band bits")
    spans = [(0.0, 0.1e-9, 1e-9), (1e-9, 1.2e-9, 2e-9)]
    rows = ring.step_rows([(5, 0.2), (10, 0.25)], spans, 0.7, edge=5e-12)
    assert rows[0] == [0.0, 0.2, 0.7, 0.0, 0.7, 0.0]
    assert rows[1] == [1e-9, 0.2, 0.7, 0.0, 0.7, 0.0]
    assert rows[2] == [pytest.approx(1.005e-9), 0.25, 0.0, 0.7, 0.0, 0.7]
    assert rows[3][0] == 2e-9
    text = ring.steps_text(rows)
    assert text.splitlines()[2].split()[0] == "1.005e-09"
    bands_only = ring.step_rows([(15, None)], spans[:1], 0.7)
    assert bands_only[0] == [0.0, 0.7, 0.7, 0.7, 0.7]


def test_step_rows_need_one_window_a_level():
    print("ring: levels and windows of different counts")
    with pytest.raises(ring.RangeError):
        ring.step_rows([(0, 0.2), (1, 0.2)], [(0.0, 0.1e-9, 1e-9)], 0.7)
    with pytest.raises(ring.RangeError):
        ring.step_rows([(16, 0.2)], [(0.0, 0.1e-9, 1e-9)], 0.7)


def test_phase_events_eight_a_period():
    print("ring: eight phase events a period, evenly spaced")
    time = np.arange(0, 2e-9, 0.5e-12)
    events = ring.phase_events(eight_phases(time, 4e9))
    spacing = np.diff(events)
    assert spacing == pytest.approx(np.full(spacing.size, 1 / 32e9), rel=1e-3)


def test_level_frequency_half_period():
    print("ring: frequency from four intervals after settling")
    time = np.arange(0, 2e-9, 0.5e-12)
    events = ring.phase_events(eight_phases(time, 3e9))
    frequency, (first, last) = ring.level_frequency(events, 0.3e-9, 1.0e-9)
    assert frequency == pytest.approx(3e9, rel=1e-3)
    assert first >= 0.3e-9 and last <= 1.0e-9
    assert (last - first) * 3e9 == pytest.approx(0.5 * round((last - first) * 3e9 / 0.5), rel=1e-3)


def test_level_frequency_too_few_events_fails():
    print("ring: fewer than five events in a level")
    time = np.arange(0, 2e-9, 0.5e-12)
    events = ring.phase_events(eight_phases(time, 3e9))
    with pytest.raises(ring.RangeError):
        ring.level_frequency(events, 0.3e-9, 0.4e-9)
    with pytest.raises(ring.RangeError):
        ring.level_frequency([], 0.0, 1e-9)


def test_measure_levels_staircase():
    print("ring: two levels of known frequency and supply current")
    spans = ring.windows([5e9, 2.5e9], 0.0, settles=[0.5, 0.5])
    time = np.arange(0, spans[-1][2] + 1e-12, 0.25e-12)
    frequency = np.where(time < spans[1][0], 5e9, 2.5e9)
    results = ring.measure_levels(eight_phases(time, frequency), spans)
    assert results[0][0] == pytest.approx(5e9, rel=2e-3)
    assert results[1][0] == pytest.approx(2.5e9, rel=2e-3)
    assert results[1][1] == pytest.approx((5e-3, 0.4e-3), rel=1e-6)


def test_measure_levels_partial_keeps_levels_before_the_end():
    print("ring: a run that ended in its second level")
    spans = ring.windows([5e9, 2.5e9], 0.0, settles=[0.5, 0.5])
    time = np.arange(0, spans[1][1] + 0.1e-9, 0.25e-12)
    data = eight_phases(time, 5e9)
    done, reason = ring.measure_levels(data, spans, partial=True)
    assert len(done) == 1 and done[0][0] == pytest.approx(5e9, rel=2e-3)
    assert reason.startswith("level 1")
    with pytest.raises(ring.RangeError):
        ring.measure_levels(data, spans)


def test_measure_levels_slow_ring_stops_at_that_level():
    print("ring: a level slower than its window")
    spans = ring.windows([5e9, 5e9, 5e9], 0.0, settles=[0.5, 0.5, 0.5])
    time = np.arange(0, spans[-1][2] + 1e-12, 0.25e-12)
    frequency = np.where((time >= spans[1][0]) & (time < spans[2][0]), 2e9, 5e9)
    done, reason = ring.measure_levels(eight_phases(time, frequency), spans, partial=True)
    assert len(done) == 1
    assert reason.startswith("level 1")
    assert ring.observed(eight_phases(time, frequency), spans[1]) == pytest.approx(2e9, rel=0.05)


def test_observed_needs_two_events():
    print("ring: rough frequency of a level with too few events")
    time = np.arange(0, 1e-9, 0.5e-12)
    flat = {"time": time, **{f"v(p{k})": np.full_like(time, 0.35 + (0.1 if k < 4 else -0.1)) for k in range(8)}}
    assert ring.observed(flat, (0.0, 0.0, 1e-9)) is None


def test_time_step_from_fastest_guess():
    print("ring: time step from the fastest level, capped")
    assert ring.time_step([4e9, 5e9], 0.0, points=40, cap=1e-11) == pytest.approx(1 / (40 * 5e9))
    assert ring.time_step([1e9], 0.0, points=40, cap=4e-12) == 4e-12


# Movement and room

def test_movement_known_spread():
    print("ring: movement over temperature, worst band")
    at_vpre = {-40: {0: 5.0e9, 1: 4.0e9}, 25: {0: 5.1e9, 1: 4.0e9}, 125: {0: 5.05e9, 1: 4.2e9}}
    moved, band = ring.movement(at_vpre)
    assert band == 1
    assert moved == pytest.approx(0.05)


def test_movement_worst_in_both_orders():
    print("ring: worst movement picked with the large one first and last")
    first = {-40: {0: 4.4e9, 1: 4.0e9}, 125: {0: 4.0e9, 1: 4.04e9}}
    last = {-40: {0: 4.0e9, 1: 4.0e9}, 125: {0: 4.04e9, 1: 4.4e9}}
    assert ring.movement(first) == (pytest.approx(0.1), 0)
    assert ring.movement(last) == (pytest.approx(0.1), 1)


def test_movement_falling_and_rising_read_the_same():
    print("ring: a ring slower when hot moves as much as one faster when hot")
    faster = ring.movement({-40: {0: 4.0e9}, 125: {0: 4.2e9}})[0]
    slower = ring.movement({-40: {0: 4.2e9}, 125: {0: 4.0e9}})[0]
    assert faster == pytest.approx(slower) == pytest.approx(0.05)


def test_movement_garbled_fails():
    print("ring: movement from one temperature, unequal bands or a missing value")
    for at_vpre in (
        {25: {0: 4e9}},
        {-40: {0: 4e9, 1: 3e9}, 125: {0: 4e9}},
        {-40: {0: 4e9}, 125: {0: float("nan")}},
        {-40: {0: 4e9}, 125: {0: 0.0}},
        {-40: {}, 125: {}},
    ):
        with pytest.raises(ring.RangeError):
            ring.movement(at_vpre)


def test_room_known_answer():
    print("ring: room below and above vpre")
    # band 0 runs 4.0 to 5.0 GHz and 4.4 GHz at vpre, band 1 3.6 to 4.5 GHz and 4.0 GHz
    table = {0: linear_band(4.0, 5.0), 1: linear_band(3.6, 4.5)}
    here = {0: 4.4e9, 1: 4.0e9}
    reserve = 0.02 + 0.06 / 2 + 1 / 64
    (below, below_band), (above, above_band) = ring.room(table, here, 0.02, 0.06)
    assert (below_band, above_band) == (0, 1)
    assert below == pytest.approx(0.4 / 4.4 - reserve)
    assert above == pytest.approx(0.5 / 4.0 - reserve)


def test_room_least_in_both_orders():
    print("ring: least room picked with the tight band first and last")
    tight, loose = linear_band(3.9, 4.2), linear_band(3.6, 4.5)
    for order in ((0, 1), (1, 0)):
        table = {order[0]: tight, order[1]: loose}
        here = {order[0]: 4.0e9, order[1]: 4.0e9}
        (below, below_band), (above, above_band) = ring.room(table, here, 0.0, 0.0)
        assert below_band == order[0] and above_band == order[0]
        assert below == pytest.approx(0.1 / 4.0 - 1 / 64)
        assert above == pytest.approx(0.2 / 4.0 - 1 / 64)


def test_room_garbled_fails():
    print("ring: room with a missing band or frequency at vpre")
    table = three_bands()
    with pytest.raises(ring.RangeError):
        ring.room(table, {0: 4.4e9, 1: 4.0e9}, 0.0, 0.05)
    with pytest.raises(ring.RangeError):
        ring.room(table, {0: 4.4e9, 1: 4.0e9, 2: float("nan")}, 0.0, 0.05)


def test_frequency_at_parabola():
    print("ring: frequency at vpre from the tuning curve")
    frequencies = [4e9 + 4e9 * (v - 0.35) + 10e9 * (v - 0.35) ** 2 for v in VCTRL]
    table = {0: (VCTRL, frequencies)}
    assert ring.frequency_at(table, 0, 0.344) == pytest.approx(4e9 + 4e9 * -0.006 + 10e9 * 0.006 ** 2)
    assert ring.frequency_at(table, 0, 0.20) == pytest.approx(frequencies[0])


def test_frequency_at_outside_fails():
    print("ring: vpre outside the table")
    with pytest.raises(ring.RangeError):
        ring.frequency_at(three_bands(), 0, 0.52)
    with pytest.raises(ring.RangeError):
        ring.frequency_at(three_bands(), 3, 0.35)


# Resumed runs of the range bench

def range_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "bench" / "range.py"
    spec = importlib.util.spec_from_file_location("range_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeRuns:
    """Stands in for ngspice: makes eight-phase waves from the steps file that each run wrote."""

    def __init__(self, frequency, cut_first=None, slow_first=None):
        self.frequency = frequency
        self.cut_first = cut_first
        self.slow_first = slow_first
        self.decks = []
        self.data = None

    def run(self, text, folder, name):
        self.decks.append(text)
        rows = np.loadtxt(folder / "range_steps.txt", ndmin=2)
        time = np.append(np.arange(0, rows[-1, 0], 0.25e-12), rows[-1, 0])
        frequency = np.empty_like(time)
        for index in range(0, len(rows), 2):
            band = sum(int(level > 0.3) << bit for bit, level in enumerate(rows[index, 2:]))
            inside = (time >= rows[index, 0] - 5e-12) & (time <= rows[index + 1, 0])
            frequency[inside] = self.frequency(band, rows[index, 1])
            if len(self.decks) == 1 and self.slow_first == index // 2:
                frequency[inside] *= 0.5
        self.data = eight_phases(time, frequency)
        self.data["v(vctrl)"] = np.full_like(time, 0.35)
        if len(self.decks) == 1 and self.cut_first is not None:
            keep = time <= self.cut_first * time[-1]
            self.data = {key: value[keep] for key, value in self.data.items()}
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node vctrl\n")
            raise ring.spice.SimError(f"{name}: ngspice exit 1")
        return ""

    def read(self, path):
        return self.data


def fake_stepped(monkeypatch, tmp_path, fake, levels):
    bench = range_bench()
    monkeypatch.setattr(bench.spice, "run", fake.run)
    monkeypatch.setattr(bench.spice, "read_wrdata", fake.read)
    guesses = [fake.frequency(band, vctrl) for band, vctrl in levels]
    return bench.stepped(tmp_path, levels, guesses, 0.05, 0.7, [ring.STEP_CAP])


def test_stepped_resumes_after_trap_gives_up(monkeypatch, tmp_path):
    print("range: a run cut short keeps its levels and runs the rest at a smaller step")
    fake = FakeRuns(lambda band, vctrl: 4e9 * 0.96 ** band * (vctrl + 0.45) / 0.8, cut_first=0.5)
    levels = [(band, vctrl) for band in range(3) for vctrl in (0.2, 0.35, 0.5)]
    results = fake_stepped(monkeypatch, tmp_path, fake, levels)
    assert len(fake.decks) == 2
    assert [frequency for frequency, _ in results] == pytest.approx(
        [fake.frequency(band, vctrl) for band, vctrl in levels], rel=2e-3)
    steps = [float(ring.re.search(r"tmax=(\S+)", deck).group(1)) for deck in fake.decks]
    assert steps[1] == pytest.approx(steps[0] * ring.STEP_CUT, rel=1e-3)
    rest = np.loadtxt(tmp_path / "range_steps.txt", ndmin=2)
    assert 0 < len(rest) // 2 < len(levels)


def test_stepped_resumes_after_a_slow_level(monkeypatch, tmp_path):
    print("range: a level slower than its window is run again with lower guesses")
    fake = FakeRuns(lambda band, vctrl: 4e9 * 0.96 ** band, slow_first=2)
    levels = [(band, 0.35) for band in range(5)]
    results = fake_stepped(monkeypatch, tmp_path, fake, levels)
    assert len(fake.decks) == 2
    assert len(np.loadtxt(tmp_path / "range_steps.txt", ndmin=2)) == 2 * 3
    assert [frequency for frequency, _ in results] == pytest.approx(
        [fake.frequency(band, 0.35) for band, _ in levels], rel=2e-3)


def test_stepped_other_failures_stop(monkeypatch, tmp_path):
    print("range: a run that fails for another reason is not run again")
    fake = FakeRuns(lambda band, vctrl: 4e9)

    def broken(text, folder, name):
        (folder / f"{name}.log").write_text("Error on line 12\n")
        raise ring.spice.SimError(f"{name}: 'Error on line' in log")

    fake.run = broken
    with pytest.raises(ring.spice.SimError):
        fake_stepped(monkeypatch, tmp_path, fake, [(0, 0.35), (1, 0.35)])


def fake_ring_runs(monkeypatch, failures):
    """Stand-in for ngspice that stops the first runs with an exit code and a log."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) <= failures:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise ring.spice.SimError(f"{name}: ngspice exit 1, see {folder / name}.log")
        return ""

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.spice, "read_wrdata", lambda path: {"time": np.zeros(1)})
    return decks


def test_simulate_reads_the_log_and_tightens_reltol_last(monkeypatch, tmp_path):
    decks = fake_ring_runs(monkeypatch, failures=2)
    ring.simulate("h.sp", "n.sp", tmp_path / "band07", "band07", 7, [0.3, 0.4], [4e9, 4e9])
    assert len(decks) == 3
    assert "reltol" not in decks[0] and "reltol" not in decks[1]
    assert ".options reltol=1e-4\n.control" in decks[2]


def test_simulate_gives_up_after_its_last_attempt(monkeypatch, tmp_path):
    decks = fake_ring_runs(monkeypatch, failures=3)
    with pytest.raises(ring.spice.SimError):
        ring.simulate("h.sp", "n.sp", tmp_path / "band07", "band07", 7, [0.3, 0.4], [4e9, 4e9])
    assert len(decks) == 3


def test_simulate_does_not_retry_other_failures(monkeypatch, tmp_path):
    def run(text, folder, name):
        raise ring.spice.SimError(f"{name}: ngspice exit 1")

    monkeypatch.setattr(ring.spice, "run", run)
    with pytest.raises(ring.spice.SimError):
        ring.simulate("h.sp", "n.sp", tmp_path / "band07", "band07", 7, [0.3, 0.4], [4e9, 4e9])


def test_band_search_finds_the_nearest_band_from_either_side():
    runs = []

    def frequency_of(band):
        runs.append(band)
        return 5.0e9 - 0.1e9 * band

    assert ring.band_search(frequency_of, 4.03e9) == 10
    assert ring.band_search(frequency_of, 4.07e9) == 9
    assert ring.band_search(frequency_of, 9e9) == 0
    assert ring.band_search(frequency_of, 1e9) == ring.BANDS - 1
    assert len(runs) <= 4 * 5


# Restart from the latched state

PERIOD = 0.25e-9
RAMP = 10e-12


def toggling_ring(starts, stops=None, end=3e-9, vdd=0.7, step=1e-12):
    """Latched ring (even nodes high) whose node k toggles every half period from starts[k] to stops[k].

    Each edge is a 10 ps ramp, so a full swing completes 8 ps after the edge begins.
    """
    time = np.arange(0, end + step / 2, step)
    data = {"time": time}
    for k in range(8):
        stop = end if stops is None else stops[k]
        edges = np.arange(starts[k], stop, PERIOD / 2)
        level = np.full_like(time, 1.0 if k % 2 == 0 else 0.0)
        for index, edge in enumerate(edges):
            target = (1.0 if k % 2 == 0 else 0.0) if index % 2 else (0.0 if k % 2 == 0 else 1.0)
            ramp = np.clip((time - edge) / RAMP, 0.0, 1.0)
            level = np.where(time >= edge, level * (1 - ramp) + target * ramp, level)
        data[f"v(p{k})"] = level * vdd
    return data


def test_full_swings_known_edges():
    print("ring: full swings of a node toggling every 125 ps")
    data = toggling_ring([1e-9 + k * PERIOD / 8 for k in range(8)], end=1.6e-9)
    swings = ring.full_swings(data["time"], data["v(p0)"], 0.7)
    assert swings == pytest.approx([1.008e-9, 1.133e-9, 1.258e-9, 1.383e-9, 1.508e-9], abs=0.5e-12)


def test_full_swings_need_both_levels():
    print("ring: a node that reaches 80% but not 20% makes no swing")
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.35 + 0.18 * np.sin(2 * np.pi * 4e9 * time)
    assert ring.full_swings(time, wave, 0.7).size == 0


def test_restart_time_known_answer():
    print("ring: restart of a ring that starts at 1 ns, last node 7/8 of a period later")
    data = toggling_ring([1e-9 + k * PERIOD / 8 for k in range(8)])
    restart, running = ring.restart_time(data, 0.7)
    assert running
    assert restart == pytest.approx(1e-9 + 7 * PERIOD / 8 + 8e-12, abs=0.5e-12)


def test_restart_time_last_node_in_both_orders():
    print("ring: the latest node sets the restart, first in the list and last")
    late_first = [1.5e-9] + [1e-9] * 7
    late_last = [1e-9] * 7 + [1.5e-9]
    for starts in (late_first, late_last):
        restart, running = ring.restart_time(toggling_ring(starts), 0.7)
        assert running
        assert restart == pytest.approx(1.508e-9, abs=0.5e-12)


def test_restart_time_counts_from_after_a_pause():
    print("ring: swings before a pause longer than 0.4 ns do not count")
    early = toggling_ring([0.2e-9] * 8, stops=[0.6e-9] * 8)
    late = toggling_ring([1.2e-9] * 8)
    data = {"time": early["time"]}
    for k in range(8):
        # the early burst, then the later start from the level the burst left
        name = f"v(p{k})"
        data[name] = np.where(early["time"] < 1.1e-9, early[name], late[name])
    restart, running = ring.restart_time(data, 0.7)
    assert running
    assert restart == pytest.approx(1.208e-9, abs=0.5e-12)


def test_restart_time_stopped_or_latched_reads_the_run_length():
    print("ring: a ring that stops, a latched ring and one stuck node read the run's length")
    stopped = toggling_ring([1e-9] * 8, stops=[2e-9] * 8)
    latched = toggling_ring([4e-9] * 8)
    stuck = toggling_ring([1e-9] * 7 + [4e-9])
    for data in (stopped, latched, stuck):
        assert ring.restart_time(data, 0.7) == (pytest.approx(3e-9), False)


def test_restart_time_garbled_fails():
    print("ring: restart from a missing node, missing values, time that does not rise or no vdd")
    good = toggling_ring([1e-9] * 8)
    missing = {key: value for key, value in good.items() if key != "v(p5)"}
    holes = dict(good, **{"v(p2)": np.where(good["time"] > 2e-9, np.nan, good["v(p2)"])})
    short = dict(good, **{"v(p3)": good["v(p3)"][:-1]})
    backwards = dict(good, time=good["time"][::-1])
    for data in (missing, holes, short, backwards):
        with pytest.raises(ring.RangeError):
            ring.restart_time(data, 0.7)
    with pytest.raises(ring.RangeError):
        ring.restart_time(good, 0.0)


class FakeRestart:
    """Stands in for ngspice in the restart runs: one known restart time for each band and latched state."""

    def __init__(self, starts):
        self.starts = starts
        self.decks = []

    def run(self, text, folder, name):
        self.decks.append(text)
        return ""

    def read(self, path):
        values = dict(line[len(".param "):].split("=") for line in self.decks[-1].splitlines()
                      if line.startswith((".param bit", ".param odd")))
        band = sum(int(values[f"bit{bit}"]) << bit for bit in range(4))
        return toggling_ring([self.starts[(band, int(values["odd"]))]] * 8)


def test_restart_runs_take_the_worst_run_in_both_orders(monkeypatch, tmp_path):
    print("range: restart runs in bands 0 and 15 from both latched states, the latest one read")
    bench = range_bench()
    late_first = {(0, 0): 1.5e-9, (0, 1): 1e-9, (15, 0): 1e-9, (15, 1): 1.1e-9}
    late_last = {(0, 0): 1e-9, (0, 1): 1.1e-9, (15, 0): 1e-9, (15, 1): 1.2e-9}
    for starts, expected in ((late_first, 1.508e-9), (late_last, 1.208e-9)):
        fake = FakeRestart(starts)
        monkeypatch.setattr(bench.spice, "run", fake.run)
        monkeypatch.setattr(bench.spice, "read_wrdata", fake.read)
        netlist = tmp_path / "cells.spice"
        netlist.write_text("* cells\n")
        restart = bench.restart_runs(tmp_path, "* header\n", netlist, ring.matching_points(0.7), 0.7)
        assert restart == pytest.approx(expected, abs=0.5e-12)
        assert len(fake.decks) == 4
        assert all(".param vtune=0.5000" in deck for deck in fake.decks[:2])
        assert all(".param vtune=0.2000" in deck for deck in fake.decks[2:])
        assert [".param odd=1" in deck for deck in fake.decks] == [False, True, False, True]


def test_restart_runs_read_a_latched_run_as_the_run_length(monkeypatch, tmp_path):
    print("range: one run that never restarts sets the figure to the run's length")
    bench = range_bench()
    fake = FakeRestart({(0, 0): 1e-9, (0, 1): 4e-9, (15, 0): 1e-9, (15, 1): 1e-9})
    monkeypatch.setattr(bench.spice, "run", fake.run)
    monkeypatch.setattr(bench.spice, "read_wrdata", fake.read)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    assert bench.restart_runs(tmp_path, "* header\n", netlist, ring.matching_points(0.7), 0.7) == pytest.approx(3e-9)


def test_restart_runs_fail_when_a_run_fails(monkeypatch, tmp_path):
    print("range: a restart run that ngspice fails stops the bench")
    bench = range_bench()

    def failing(text, folder, name):
        raise ring.spice.SimError(f"{name}: ngspice exit 1")

    monkeypatch.setattr(bench.spice, "run", failing)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(ring.spice.SimError):
        bench.restart_runs(tmp_path, "* header\n", netlist, ring.matching_points(0.7), 0.7)


def stopping_run(steps, stops):
    """Stand-in for spice.run that records each run's step and stops the first `stops` runs on it."""
    import re

    def run(text, folder, name):
        steps.append(float(re.search(r"tmax=(\S+)", text).group(1)))
        if len(steps) <= stops:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
            raise ring.spice.SimError(f"{name}: 'Timestep too small' in {name}.log")
        (folder / f"{name}.log").write_text("ok\n")
        return "ok"
    return run


def test_restart_run_retries_at_the_shorter_step(monkeypatch, tmp_path):
    print("range: a restart run that stops on its step runs again at 2 ps")
    bench = range_bench()
    steps = []
    monkeypatch.setattr(bench.spice, "run", stopping_run(steps, 1))
    bench.restart_run(tmp_path, {"vtune": "0.5", "odd": 0, "bit0": 0, "bit1": 0, "bit2": 0, "bit3": 0})
    assert steps == [pytest.approx(4e-12), pytest.approx(2e-12)]


def test_restart_run_fails_when_the_rerun_stops(monkeypatch, tmp_path):
    print("range: a restart run that stops at 2 ps as well stops the bench")
    bench = range_bench()
    steps = []
    monkeypatch.setattr(bench.spice, "run", stopping_run(steps, 2))
    with pytest.raises(ring.spice.SimError):
        bench.restart_run(tmp_path, {"vtune": "0.5", "odd": 1, "bit0": 0, "bit1": 0, "bit2": 0,
                                     "bit3": 0})
    assert len(steps) == 2


def test_restart_deck_sets_each_parameter_once():
    print("range: the restart deck holds every parameter the bench sets")
    from pathlib import Path

    deck = (Path(__file__).resolve().parent.parent / "bench" / "ring_restart.sp").read_text()
    values = {"vtune": "0.5", "odd": 1, "tstop": "2.5n", "tmax": "2p"}
    values.update({f"bit{bit}": 1 for bit in range(4)})
    text = ring.with_params(deck, values)
    assert ".param odd=1" in text and ".param bit3=1" in text
