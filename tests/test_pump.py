import numpy as np
import pytest

from mesaclk import pump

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


# reset pulse from waveforms

def pulse(time, rise, fall, vdd=0.7, edge=10e-12):
    up_ramp = np.clip((time - rise) / edge, 0, 1)
    down_ramp = np.clip((time - fall) / edge, 0, 1)
    return vdd * (up_ramp - down_ramp)


def test_overlap_of_known_pulses():
    time = np.arange(0, 3e-9, 1e-12)
    up = pulse(time, 1.00e-9, 1.20e-9)
    dn = pulse(time, 1.05e-9, 1.17e-9)
    widths = pump.overlaps(time, up, dn, 0.35)
    assert widths == pytest.approx([120e-12], abs=0.5e-12)
    swapped = pump.overlaps(time, dn, up, 0.35)
    assert swapped == pytest.approx(widths, abs=1e-15)


def test_overlap_of_each_cycle():
    time = np.arange(0, 9e-9, 1e-12)
    up = pulse(time, 1e-9, 1.165e-9) + pulse(time, 5e-9, 5.150e-9)
    dn = pulse(time, 1e-9, 1.165e-9) + pulse(time, 5.02e-9, 5.150e-9)
    widths = pump.overlaps(time, up, dn, 0.35)
    assert widths == pytest.approx([165e-12, 130e-12], abs=0.5e-12)


def test_overlap_refuses_missing_pulses():
    time = np.arange(0, 3e-9, 1e-12)
    up = pulse(time, 1.0e-9, 1.1e-9)
    dn = pulse(time, 1.2e-9, 1.3e-9)
    with pytest.raises(pump.PumpError):
        pump.overlaps(time, up, dn, 0.35)
    open_end = pulse(time, 2.9e-9, 4e-9)
    with pytest.raises(pump.PumpError):
        pump.overlaps(time, open_end, open_end, 0.35)
    with pytest.raises(ValueError):
        pump.overlaps(time[:-1], up, dn, 0.35)


# deck inputs

def test_header_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=0.665\n.param rspread=1.2\n.param cspread=1.2\n")
    assert pump.header_params(header) == {"vdd": 0.665, "rspread": 1.2, "cspread": 1.2}
    header.write_text(".param vdd=0.665\n.param rspread=1.2\n")
    with pytest.raises(pump.PumpError):
        pump.header_params(header)


def test_trim_pins():
    pins = pump._trim_pins(3).split()
    assert len(pins) == 31
    assert pins[:4] == ["vdd", "vdd", "vdd", "0"]
    with pytest.raises(pump.PumpError):
        pump._trim_pins(32)
    with pytest.raises(pump.PumpError):
        pump._trim_pins(-1)
