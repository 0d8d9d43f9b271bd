import numpy as np
import pytest

from meteor import MeteorError, measure
from signals import F0, T_REF, differential, settling_phase, stepped_phase, times

LOCK_WINDOW = 8 * T_REF


def crossings_of(t, phase, swap=False, offset=0.0):
    out_p, out_n = differential(phase, offset=offset)
    if swap:
        out_p, out_n = out_n, out_p
    return measure.rising_crossings(t, out_p - out_n, 0.0, 0.01)


# Frequency

# Linear interpolation of the crossings leaves a period error of about 1% at 10 points a period
# and 1e-5 at 200. The average over 78 periods divides that error by their number.
@pytest.mark.parametrize("points_per_period, spread", [(200, 1e-4), (10, 0.02), (7.3, 0.04)])
@pytest.mark.parametrize("offset", [0.0, 0.1])
@pytest.mark.parametrize("uneven", [False, True])
def test_tone_reads_its_frequency(points_per_period, spread, offset, uneven):
    t = times(40e-9, 1 / F0 / points_per_period, uneven)
    crossings = crossings_of(t, F0 * t + 0.13, offset=offset)
    _, frequency = measure.period_frequencies(crossings)
    assert abs(frequency.size - (int(F0 * t[-1]) - 1)) <= 1
    assert np.allclose(frequency, F0, rtol=spread)
    assert measure.average_frequency(crossings, 5e-9, 35e-9) == pytest.approx(F0, rel=spread / 50)


@pytest.mark.parametrize("frequency", [1.3e9, 5.2e9])
def test_half_and_double_read_as_such(frequency):
    t = times(20e-9, 1 / 5.2e9 / 20)
    crossings = crossings_of(t, frequency * t)
    assert measure.average_frequency(crossings, 2e-9, 18e-9) == pytest.approx(frequency, rel=1e-5)


def test_rising_crossings_pick_rising_edges():
    t = times(5e-9, 1 / F0 / 100)
    crossings = measure.rising_crossings(t, np.sin(2 * np.pi * F0 * t), 0.0)
    assert np.allclose(crossings, np.arange(1, 13) / F0, atol=1e-14)
    swapped = measure.rising_crossings(t, -np.sin(2 * np.pi * F0 * t), 0.0)
    assert np.allclose(swapped, (np.arange(0, 13) + 0.5) / F0, atol=1e-14)


def test_swapped_outputs_keep_frequency_and_lock_time():
    t = times(150e-9, 1 / F0 / 20)
    phase = settling_phase(t, 5e-9, 20e-9, 0.05)
    straight, swapped = crossings_of(t, phase), crossings_of(t, phase, swap=True)
    assert np.all(np.abs(straight[1:6] - swapped[1:6]) > 0.4 / F0)
    first = measure.lock(straight, 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW)
    second = measure.lock(swapped, 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW)
    assert first.locked and second.locked
    assert second.time == pytest.approx(first.time, abs=0.05e-9)


def test_hysteresis_stops_noise_from_adding_cycles():
    t = times(20e-9, 1 / F0 / 200)
    noisy = np.sin(2 * np.pi * F0 * t) + 0.05 * np.random.default_rng(7).standard_normal(t.size)
    cycles = int(F0 * 20e-9) - 1
    assert measure.rising_crossings(t, noisy, 0.0).size > cycles + 20
    assert measure.rising_crossings(t, noisy, 0.0, 0.3).size == cycles


def test_cycle_count_and_window_on_a_chirp():
    t = times(30e-9, 1 / F0 / 50)
    slope = 1e17
    phase = F0 * t + slope * t ** 2 / 2
    crossings = measure.rising_crossings(t, np.sin(2 * np.pi * phase), 0.0)
    probe = np.array([10e-9, 20e-9, 29e-9])
    assert np.allclose(measure.cycle_count(crossings, probe), phase[np.searchsorted(t, probe)] - 1, atol=2e-3)
    _, frequency = measure.windowed_frequency(crossings, LOCK_WINDOW, probe)
    assert np.allclose(frequency, F0 + slope * (probe - LOCK_WINDOW / 2), rtol=2e-4)
    assert np.isnan(measure.cycle_count(crossings, [0.0, 31e-9])).all()


def test_average_frequency_needs_the_whole_window():
    t = times(20e-9, 1 / F0 / 20)
    crossings = crossings_of(t, F0 * t)
    with pytest.raises(MeteorError):
        measure.average_frequency(crossings, 1e-9, 25e-9)


# Lock

def expected_lock(tau, error, tolerance=1e-3, window=LOCK_WINDOW):
    gain = np.expm1(window / tau) / (window / tau)
    return tau * np.log(abs(error) * gain / tolerance)


@pytest.mark.parametrize("error", [0.05, -0.05, 0.2])
def test_lock_time_of_a_settling_tone(error):
    start, tau = 5e-9, 20e-9
    t = times(150e-9, 1 / F0 / 50, uneven=True)
    found = measure.lock(crossings_of(t, settling_phase(t, start, tau, error)), start, t[-1], F0, 1e-3, LOCK_WINDOW)
    assert found.locked
    assert found.time == pytest.approx(expected_lock(tau, error), abs=0.05e-9)


def test_tone_that_leaves_the_band_near_the_end_is_not_locked():
    t = times(150e-9, 1 / F0 / 20)
    phase = stepped_phase(t, [0, 20e-9, 140e-9], [0.9 * F0, F0, 1.002 * F0])
    found = measure.lock(crossings_of(t, phase), 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW)
    assert not found.locked
    held = stepped_phase(t, [0, 20e-9], [0.9 * F0, F0])
    assert measure.lock(crossings_of(t, held), 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW).locked


def test_entry_too_close_to_the_end_is_not_locked():
    t = times(105e-9, 1 / F0 / 20)
    crossings = crossings_of(t, stepped_phase(t, [0, 89e-9], [0.9 * F0, F0]))
    short = crossings[crossings < 100e-9]
    found = measure.lock(short, 5e-9, 100e-9, F0, 1e-3, LOCK_WINDOW)
    assert not found.locked and "window" in found.reason
    found = measure.lock(crossings, 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW)
    assert found.locked and found.time == pytest.approx(89e-9 + 0.99 * LOCK_WINDOW - 5e-9, abs=0.4 / F0)


def test_oscillation_that_stops_is_not_locked():
    t = times(100e-9, 1 / F0 / 20)
    crossings = crossings_of(t, F0 * t)
    crossings = crossings[crossings < 80e-9]
    assert not measure.lock(crossings, 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW).locked


def test_half_frequency_never_locks():
    t = times(100e-9, 1 / F0 / 20)
    assert not measure.lock(crossings_of(t, F0 / 2 * t), 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW).locked


def test_just_inside_and_just_outside_the_band():
    t = times(100e-9, 1 / F0 / 20)
    inside = measure.lock(crossings_of(t, 1.0009 * F0 * t), 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW)
    outside = measure.lock(crossings_of(t, 0.9989 * F0 * t), 5e-9, t[-1], F0, 1e-3, LOCK_WINDOW)
    assert inside.locked and not outside.locked


# Supply pushing

@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_peak_deviation_keeps_the_larger_with_its_sign(first, second):
    t = times(100e-9, 1 / F0 / 50)
    edges = [0, 30e-9, 40e-9, 60e-9, 70e-9]
    factors = [1, 1 + first / 100, 1, 1 + second / 100, 1]
    crossings = crossings_of(t, stepped_phase(t, edges, F0 * np.array(factors)))
    larger = first if abs(first) > abs(second) else second
    assert measure.peak_deviation(crossings, 20e-9, crossings[-1], T_REF, F0) == pytest.approx(larger, abs=1e-3)


def test_peak_deviation_averages_over_one_reference_cycle():
    t = times(60e-9, 1 / F0 / 40)
    edges = [0, 30e-9, 30e-9 + T_REF / 2]
    crossings = crossings_of(t, stepped_phase(t, edges, F0 * np.array([1, 1.01, 1])))
    assert measure.peak_deviation(crossings, 20e-9, crossings[-1], T_REF, F0) == pytest.approx(0.5, abs=0.01)


def test_peak_deviation_ignores_what_came_before_the_window():
    t = times(60e-9, 1 / F0 / 50)
    edges = [0, 5e-9, 10e-9, 40e-9, 45e-9]
    crossings = crossings_of(t, stepped_phase(t, edges, F0 * np.array([1, 1.02, 1, 0.999, 1])))
    assert measure.peak_deviation(crossings, 20e-9, crossings[-1], T_REF, F0) == pytest.approx(-0.1, abs=1e-3)


# Windows: ripple, mean and power

def test_ripple_of_a_known_square():
    t = times(100e-9, 10e-12)
    square = 0.4 + np.where(np.sin(2 * np.pi * 1e9 * t) >= 0, 2e-3, -1e-3)
    square[t < 50e-9] += 0.05 * np.sin(2 * np.pi * 3e8 * t[t < 50e-9])
    assert measure.peak_to_peak(t, square, 60e-9, 100e-9) == pytest.approx(3e-3, rel=1e-9)
    assert measure.peak_to_peak(t, square, 0, 100e-9) > 0.09


def test_mean_weighs_uneven_steps_by_time():
    t = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 4e-9])
    x = np.array([1.0, 1.0, 3.0, 3.0, 3.0, 3.0])
    assert measure.mean_value(t, x, 0.0, 4e-9) == pytest.approx((1.0 * 1e-9 + 2 * 0.1e-9 + 3 * 2.9e-9) / 4e-9)


def test_power_of_known_voltage_and_current():
    t = times(50e-9, 5e-12, uneven=True)
    t[-1] = 50e-9
    voltage = np.full(t.size, 1.2)
    current = np.where(t < 30e-9, -1e-3, -3e-3)
    assert measure.average_power(t, voltage, current, 10e-9, 50e-9) == pytest.approx(1.2 * 2e-3, rel=1e-3)
    assert measure.average_power(t, voltage, -current, 10e-9, 50e-9) == pytest.approx(-1.2 * 2e-3, rel=1e-3)
    assert measure.average_power(t, voltage, current, 30e-9, 50e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_window_outside_the_run_fails():
    t = times(10e-9, 1e-11)
    with pytest.raises(MeteorError, match="outside"):
        measure.peak_to_peak(t, t, 5e-9, 20e-9)


def test_rising_edge_at_the_middle():
    t = times(10e-9, 1e-12)
    en = np.interp(t, [0, 2e-9, 2.05e-9, 10e-9], [0, 0, 1.2, 1.2])
    assert measure.rising_edge(t, en) == pytest.approx(2.025e-9, abs=1e-13)
    with pytest.raises(MeteorError):
        measure.rising_edge(t, 1.2 - en)


# Settling and start-up

@pytest.mark.parametrize("overshoot, expected", [(-1.0, np.log(50)), (0.5, np.log(25))])
def test_settle_time_from_below_and_above(overshoot, expected):
    reference, tau = 2e-9, 1e-9
    t = times(20e-9, 1e-12)
    x = 40e-6 * (1 + overshoot * np.exp(-np.maximum(t - reference, 0) / tau))
    x[t < reference] = 0.0
    assert measure.settle_time(t, x, reference, 0.02, 40e-6) == pytest.approx(expected * tau, abs=2e-12)


def test_settle_time_fails_when_the_end_is_outside():
    t = times(10e-9, 1e-11)
    with pytest.raises(MeteorError):
        measure.settle_time(t, t, 0.0, 0.02, 5e-9)


@pytest.mark.parametrize("points_per_period", [100, 10])
def test_envelope_of_a_growing_tone(points_per_period):
    tau, amplitude = 3e-9, 0.5
    t = times(20e-9, 1 / F0 / points_per_period)
    growth = amplitude * (1 - np.exp(-t / tau))
    middle, found = measure.envelope(t, growth * np.sin(2 * np.pi * F0 * t) + 0.05, 0.01)
    late = middle > 8e-9
    assert np.allclose(found[late], amplitude * (1 - np.exp(-middle[late] / tau)), rtol=5e-3)
    start = measure.entry_time(middle, found, 0.0, 0.9 * amplitude, np.inf)
    assert start == pytest.approx(tau * np.log(10), abs=1 / F0)


def divider_waves(t, switch, late_rate=2, stop=None):
    clock_phase = F0 * t
    clock = 0.6 + 0.6 * np.tanh(4 * np.sin(2 * np.pi * clock_phase))
    phase = stepped_phase(t, [0, switch], [F0 / 3, F0 / late_rate])
    if stop is not None:
        phase = np.minimum(phase, np.interp(stop, t, phase))
    output = 0.6 + 0.6 * np.tanh(4 * np.sin(2 * np.pi * (phase - 0.25)))
    return clock, output


def test_divider_start_at_the_first_good_period():
    t = times(20e-9, 1 / F0 / 40)
    switch = 5 * 3 / F0
    clock, output = divider_waves(t, switch)
    edges = measure.rising_crossings(t, output, 0.6)
    first_good = edges[np.argmin(np.abs(edges - switch))]
    assert measure.divider_start(t, clock, output, 1e-9, 0.6, hysteresis=0.06) == pytest.approx(first_good - 1e-9, abs=1e-13)


@pytest.mark.parametrize("case", ["third", "unity", "stops"])
def test_divider_start_fails_without_a_steady_half(case):
    t = times(20e-9, 1 / F0 / 40)
    clock, output = {"third": divider_waves(t, 30e-9), "unity": divider_waves(t, 3e-9, late_rate=1),
                     "stops": divider_waves(t, 3e-9, stop=12e-9)}[case]
    with pytest.raises(MeteorError):
        measure.divider_start(t, clock, output, 1e-9, 0.6, hysteresis=0.06)


def test_bad_inputs_fail():
    with pytest.raises(MeteorError):
        measure.rising_crossings([0.0, 1.0, 0.5], [0.0, 1.0, 2.0])
    with pytest.raises(MeteorError):
        measure.rising_crossings([0.0, 1.0], [0.0, np.nan])
    with pytest.raises(MeteorError):
        measure.rising_crossings([0.0, 1.0], [0.0])
