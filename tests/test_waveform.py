import numpy as np
import pytest

from measure import waveform


def ramp_up_down():
    time = np.linspace(0, 4, 4001)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 1, 0, 0])
    return time, value


def test_crossings_rising_and_falling_differ():
    time, value = ramp_up_down()
    assert waveform.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25])
    assert waveform.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_words_are_most_significant_first():
    time = np.array([0.0, 1.0])
    high = np.array([1.0, 1.0])
    low = np.array([0.0, 0.0])
    assert list(waveform.words(time, [high, low], 0.5, [0.5])) == [2]
    assert list(waveform.words(time, [low, high], 0.5, [0.5])) == [1]


def pulse_train(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.0
    return value


def test_decision_times_known_delays():
    time = np.linspace(0, 40, 400001)
    clock = pulse_train(time, [0.5, 10.5, 20.5, 30.5], 5)
    plus = pulse_train(time, [1.5, 21.5], 4)
    minus = pulse_train(time, [13.5], 2)
    edges, delays = waveform.decision_times(time, clock, [plus, minus], 0.5, 5.0)
    assert edges == pytest.approx([0.5, 10.5, 20.5, 30.5], abs=1e-3)
    assert delays[:3] == pytest.approx([1.0, 3.0, 1.0], abs=1e-3)
    assert np.isnan(delays[3])


def test_decision_times_order_of_outputs_does_not_matter():
    time = np.linspace(0, 10, 100001)
    clock = pulse_train(time, [1.0], 5)
    early = pulse_train(time, [2.0], 3)
    late = pulse_train(time, [4.0], 2)
    _, forward = waveform.decision_times(time, clock, [early, late], 0.5, 5.0)
    _, backward = waveform.decision_times(time, clock, [late, early], 0.5, 5.0)
    assert forward == pytest.approx([1.0], abs=1e-3)
    assert backward == pytest.approx([1.0], abs=1e-3)


def test_average_power_sign_and_value():
    time = np.linspace(0, 1e-3, 1001)
    voltage = np.full_like(time, 0.35)
    current = np.full_like(time, -100e-9)
    assert waveform.average_power(time, voltage, current, 0, 1e-3) == pytest.approx(35e-9)
    assert waveform.average_power(time, voltage, -current, 0, 1e-3) == pytest.approx(-35e-9)


def test_average_power_counts_a_narrow_spike():
    time = np.array([0.0, 0.5e-3, 0.5e-3 + 1e-12, 0.5e-3 + 2e-12, 1e-3])
    voltage = np.full_like(time, 1.2)
    current = np.array([0.0, 0.0, -1e-3, 0.0, 0.0])
    # a triangle of 1.2 mW over 2 ps, over 1 ms
    assert waveform.average_power(time, voltage, current, 0, 1e-3) == pytest.approx(1.2e-12, rel=1e-6)


def test_average_power_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        waveform.average_power(time, time, time, 0.5, 2.0)


def test_quiet_current_skips_the_guard_after_edges():
    time = np.linspace(0, 20e-6, 20001)
    current = np.full_like(time, 1e-9)
    current[(time >= 5.01e-6) & (time < 5.05e-6)] = 1e-3
    current[(time >= 12e-6) & (time < 13.5e-6)] = 3e-9
    quiet = waveform.quiet_current(time, current, [5e-6], 0.0, 20e-6)
    assert quiet == pytest.approx(3e-9, rel=1e-3)


def test_quiet_current_sees_a_spike_away_from_edges():
    time = np.linspace(0, 20e-6, 20001)
    current = np.full_like(time, -1e-9)
    current[(time >= 8e-6) & (time < 8.5e-6)] = -4e-6
    quiet = waveform.quiet_current(time, current, [5e-6, 15e-6], 0.0, 20e-6)
    assert quiet == pytest.approx(0.5 * 4e-6 + 0.5 * 1e-9, rel=1e-2)


def test_quiet_current_without_a_clear_window_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(ValueError):
        waveform.quiet_current(time, np.zeros_like(time), [0.5e-6, 1.4e-6], 0.0, 2e-6)


def test_stray_edges_in_both_directions():
    time = np.linspace(0, 40, 40001)
    value = pulse_train(time, [10.2, 25.0], 5)
    strays = waveform.stray_edges(time, value, 0.5, [10.0, 15.0, 20.0], 0.5)
    assert strays == pytest.approx([25.0, 30.0], abs=2e-3)
    assert waveform.stray_edges(time, value, 0.5, [10.0, 15.1, 24.9, 29.9], 0.5).size == 0
