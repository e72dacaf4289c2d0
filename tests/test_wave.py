import numpy as np
import pytest

from mesaclk import wave


def clock(freq, stop, delay=0.0, points=200001):
    time = np.linspace(0.0, stop, points)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * freq * (time - delay))


def test_frequency_of_known_clock():
    time, value = clock(4e9, 10e-9)
    assert wave.frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time, value = clock(1e9, 3e-9, delay=0.1e-9)
    rising = wave.crossings(time, value, 0.35, +1)
    falling = wave.crossings(time, value, 0.35, -1)
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.6e-9, abs=1e-13)
    both = wave.crossings(time, value, 0.35, 0)
    assert both.size == rising.size + falling.size


def test_periods_of_uneven_edges():
    assert np.allclose(wave.periods([0.0, 1.0, 3.0]), [1.0, 2.0])
    with pytest.raises(wave.WaveError):
        wave.periods([1.0])


def test_pair_edges_sign():
    ref = np.array([10.0, 20.0, 30.0])
    assert np.allclose(wave.pair_edges(ref, ref + 0.5), [0.5, 0.5, 0.5])
    assert np.allclose(wave.pair_edges(ref, ref - 0.5), [-0.5, -0.5, -0.5])


def test_count_between():
    edges = np.arange(0.0, 100.0, 1.0)
    assert list(wave.count_between(edges, [0.0, 16.0], [16.0, 48.0])) == [16, 32]


def test_worst_keeps_sign_in_either_order():
    assert wave.worst([2.0, -5.0, 3.0]) == -5.0
    assert wave.worst([-5.0, 2.0, 7.0]) == 7.0
    assert wave.worst([7.0, -5.0]) == 7.0


def test_garbled_input_fails():
    with pytest.raises(wave.WaveError):
        wave.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(wave.WaveError):
        wave.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(wave.WaveError):
        wave.frequency([0.0, 1.0], [0.0, 0.0], 0.5)
    with pytest.raises(wave.WaveError):
        wave.worst([])
