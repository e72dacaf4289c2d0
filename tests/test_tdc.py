"""TDC decoding and fit"""

import math

import pytest

from mesaclk import spice, tdc

# ph0..ph7 of each ring state, from the Johnson code (ph0, not ph1, ph2, not ph3)
STATES = {
    0: [0, 1, 0, 1, 1, 0, 1, 0],
    1: [1, 1, 0, 1, 0, 0, 1, 0],
    2: [1, 0, 0, 1, 0, 1, 1, 0],
    3: [1, 0, 1, 1, 0, 1, 0, 0],
    4: [1, 0, 1, 0, 0, 1, 0, 1],
    5: [0, 0, 1, 0, 1, 1, 0, 1],
    6: [0, 1, 1, 0, 1, 0, 0, 1],
    7: [0, 1, 0, 0, 1, 0, 1, 1],
}


def bits(number):
    return [(number >> k) & 1 for k in range(tdc.BITS)]


def test_ring_states_in_order():
    print("checking the eight ring states")
    for state, phases in STATES.items():
        assert tdc.ring_state(phases) == state


def test_decode_known_counts():
    print("checking counts in every state")
    assert tdc.decode(bits(5), STATES[4]) == 44
    assert tdc.decode(bits(5), STATES[2]) == 42
    assert tdc.decode(bits(5), STATES[6]) == 38
    assert tdc.decode(bits(5), STATES[0]) == 40
    assert tdc.decode(bits(58), STATES[7]) == 8 * 58 - 1


def test_decode_picks_the_settled_count():
    print("checking the choice between counts A and B")

    # A steps on 7 to 0 and B on 3 to 4, so B = A + 1 in states 4 to 7
    for total in range(0, 300, 7):
        state = total % 8
        count_a = total // 8
        count_b = count_a + (1 if state >= 4 else 0)
        assert tdc.decode(bits(count_a), STATES[state], bits(count_b)) == total

    # an A caught one short in state 0 is not used, nor a B one short in state 4
    assert tdc.decode(bits(9), STATES[0], bits(10)) == 80
    assert tdc.decode(bits(10), STATES[4], bits(10)) == 84


def test_wrong_bit_order_is_caught():
    print("checking LSB-first order")
    assert tdc.value([1, 1, 0, 0, 0, 0, 0]) == 3
    assert tdc.value([0, 0, 0, 0, 0, 1, 1]) == 96
    assert tdc.decode(list(reversed(bits(3))), STATES[2]) != tdc.decode(bits(3), STATES[2])
    assert tdc.ring_state(list(reversed(STATES[1]))) != 1


def test_garbled_inputs_fail():
    print("checking garbled inputs")
    with pytest.raises(tdc.TdcError):
        tdc.ring_state([0, 1, 0, 1, 1, 0, 1, 1])
    with pytest.raises(tdc.TdcError):
        tdc.ring_state([1, 0, 1, 1, 0, 1, 0, 0][:7])
    with pytest.raises(tdc.TdcError):
        tdc.ring_state([1, 1, 1, 0, 0, 0, 0, 1])
    with pytest.raises(tdc.TdcError):
        tdc.decode([1, 0, 2, 0, 0, 0, 0], STATES[0])
    with pytest.raises(tdc.TdcError):
        tdc.decode([1, 0, 0, 0, 0, 0], STATES[0])
    with pytest.raises(tdc.TdcError):
        tdc.levels([0.69, 0.35], 0.7)
    with pytest.raises(tdc.TdcError):
        tdc.levels([float("nan")], 0.7)
    assert tdc.levels([0.69, 0.01], 0.7) == [1, 0]


def test_reading_sign_and_scale():
    print("checking the reading of two counts")
    assert tdc.reading_ps(554, 298, 64, 15.0) == pytest.approx(30.0)
    assert tdc.reading_ps(298, 554, 64, 15.0) == pytest.approx(-30.0)
    with pytest.raises(tdc.TdcError):
        tdc.reading_ps(554, 298, 0, 15.0)


def synthetic(stage, normal, swapped, offsets, windows):
    samples = []
    for offset in offsets:
        samples.append((offset, False, windows, math.floor(windows * (normal + offset) / stage)))
        samples.append((offset, True, windows, math.floor(windows * (swapped - offset) / stage)))
    return samples


def test_fit_known_answer():
    print("checking the fit of a synthetic TDC")
    model = tdc.fit(15.0, synthetic(15.0, 110.0, 114.0, [25.0, -15.0], 16))
    assert model.intercept_normal == pytest.approx(110.0, abs=0.5)
    assert model.intercept_swapped == pytest.approx(114.0, abs=0.5)
    for offset in (-20.0, 0.0, 12.0, 30.0):
        normal, swapped = model.counts(offset)
        assert normal == pytest.approx(64 * (110.0 + offset) / 15.0, abs=2.5)
        assert swapped == pytest.approx(64 * (114.0 - offset) / 15.0, abs=2.5)

        # the unequal zero-offset windows stand for path skew, which the swap leaves in
        assert tdc.reading_ps(normal, swapped, 64, 15.0) == pytest.approx(offset - 2.0, abs=0.5)


def test_fit_swapped_order_sign():
    print("checking the order of the fit")
    model = tdc.fit(15.0, synthetic(15.0, 110.0, 114.0, [25.0, -15.0], 16))
    assert model.count(20.0, False) > model.count(0.0, False)
    assert model.count(20.0, True) < model.count(0.0, True)
    normal, swapped = model.counts(20.0)
    assert normal > swapped


def test_fit_refuses_bad_samples():
    print("checking refused fits")
    with pytest.raises(tdc.TdcError):
        tdc.fit(15.0, [(10.0, False, 16, 120)])
    with pytest.raises(tdc.TdcError):
        tdc.fit(0.0, synthetic(15.0, 110.0, 114.0, [25.0], 16))
    with pytest.raises(tdc.TdcError):
        tdc.fit(15.0, [(float("nan"), False, 16, 120), (0.0, True, 16, 120)])
    model = tdc.fit(15.0, synthetic(15.0, 110.0, 114.0, [25.0], 16))
    with pytest.raises(tdc.TdcError):
        model.counts(200.0)


def fake_log(count_a, count_b, port, state, ovf=0, vdd=0.7, drop=None):
    values = {}
    for k in range(tdc.BITS):
        values[f"cnt{k}"] = vdd * ((port >> k) & 1)
        values[f"na{k}"] = vdd * (1 - ((count_a >> k) & 1))
        values[f"nb{k}"] = vdd * (1 - ((count_b >> k) & 1))
    for k, bit in enumerate(STATES[state]):
        values[f"ph{k}"] = vdd * bit
    values["ovf"] = vdd * ovf
    lines = [f"{name}_64 = {volt:.4e}" for name, volt in values.items() if name != drop]
    lines += ["tref = 1.01e-09", "tfb = 1.035e-09", "tdelay = 1.27e-10"]
    return "\n".join(lines) + "\n"


def test_read_run_known_answer():
    print("checking a simulated reading")
    runs = tdc.read_run(fake_log(58, 59, 59, 6), 0.7, False, 64)
    assert runs[64].count == 8 * 59 + 6 - 8
    assert runs[64].state == 6
    assert runs[64].offset_ps == pytest.approx(25.0)
    assert runs[64].delay_ps == pytest.approx(127.0)


def test_read_run_refuses_disagreement_and_gaps():
    print("checking refused readings")
    with pytest.raises(tdc.TdcError):
        tdc.read_run(fake_log(58, 59, 58, 6), 0.7, False, 64)
    with pytest.raises(spice.SimError):
        tdc.read_run(fake_log(58, 59, 59, 6, drop="ph3"), 0.7, False, 64)
    runs = tdc.read_run(fake_log(3, 0, 127, 4, ovf=1), 0.7, False, 64)
    assert runs[64].ovf == 1
