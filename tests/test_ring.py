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
