import numpy as np
import pytest

from mesaclk import tencycle


def test_cycles_per_period_counts_each_feedback_period():
    osc = np.arange(0.0, 64.0, 1.0) + 0.3
    fb = np.array([0.0, 16.0, 32.0, 48.0])
    assert list(tencycle.cycles_per_period(osc, fb)) == [16, 16, 16]


def test_cycles_per_period_sees_a_miscount_anywhere():
    osc = np.arange(0.0, 64.0, 1.0) + 0.3
    assert list(tencycle.cycles_per_period(osc, [0.0, 15.0, 32.0])) == [15, 17]
    assert list(tencycle.cycles_per_period(osc, [0.0, 17.0, 32.0])) == [17, 15]
    with pytest.raises(tencycle.LockError):
        tencycle.cycles_per_period(osc, [3.0])


def test_phase_errors_sign_and_pairing():
    ref = np.arange(5) * tencycle.TREF
    late = ref + 30e-12
    assert np.allclose(tencycle.phase_errors(ref, late), 30e-12)
    assert np.allclose(tencycle.phase_errors(ref, ref - 30e-12), -30e-12)


def test_correction_sign():
    shrinking = [30e-12, 20e-12, 10e-12]
    assert tencycle.correction_ok(shrinking, 0.35, 0.351)
    assert not tencycle.correction_ok(shrinking, 0.35, 0.349)
    assert not tencycle.correction_ok([-30e-12, -20e-12, -10e-12], 0.35, 0.351)
    assert tencycle.correction_ok([-30e-12, -20e-12, -10e-12], 0.35, 0.349)
    assert not tencycle.correction_ok([10e-12, 20e-12, 30e-12], 0.35, 0.351)
    with pytest.raises(tencycle.LockError):
        tencycle.correction_ok([1e-12], 0.35, 0.36)


def test_controls_encode_band_divider_and_trim():
    text = tencycle.controls(0.7, band=5, n=16, trim=3)
    assert "Vband0 band0 0 PWL(0 0 1.000e-10 0.7000)" in text and "Vband1 band1 0 0\n" in text
    assert "Vband2 band2 0 PWL(0 0 1.000e-10 0.7000)" in text and "Vband3 band3 0 0\n" in text
    assert "Vs2 s2 0 PWL(0 0 1.000e-10 0.7000)" in text and "Vs0 s0 0 0\n" in text
    assert "Vtrim2 trim2 0 PWL(0 0 1.000e-10 0.7000)" in text and "Vtrim3 trim3 0 0\n" in text


def test_core_state_moves_pump_nodes_into_the_core():
    lines = ".ic v(xcp.vbp)=4.26e-01\n.ic v(xcp.dummy)=3.42e-01\n.ic v(ibias)=4.32e-01\n.ic v(ref)=0\n"
    state = tencycle.core_state(lines, 0.7).splitlines()
    assert ".ic v(xcore.xcp.dummy)=3.42e-01" in state
    assert ".ic v(xcore.icp)=4.32e-01" in state
    assert not any("v(ref)" in line for line in state)
    vbp = [line for line in state if "xcp.vbp" in line][0]
    assert float(vbp.split("=")[1]) == pytest.approx(0.426 - 0.7)


def test_core_state_refuses_garbled_lines():
    with pytest.raises(tencycle.LockError):
        tencycle.core_state(".ic v(xcp.vbp)=\n", 0.7)
    with pytest.raises(tencycle.LockError):
        tencycle.core_state(".ic v(ibias)=0.43\n", 0.7)
