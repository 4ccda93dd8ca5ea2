# ============================================================================
# tests/test_figures.py   figures against signals with known answers
# ============================================================================
import numpy as np
import pytest

from measure import figures
from measure.wrdata import MeasureError


# ---- product fit -------------------------------------------------------------

def grid(full_scale_x=0.1):
    x, y = np.meshgrid(np.linspace(-full_scale_x, full_scale_x, 11), np.linspace(-0.2, 0.2, 11))
    return x.ravel(), y.ravel()


def test_product_fit_finds_gain_and_offset():
    x, y = grid()
    gain, offset, linearity = figures.product_fit(x, y, 20 * x * y + 0.003)
    assert gain == pytest.approx(20, rel=1e-9)
    assert offset == pytest.approx(0.003, abs=1e-12)
    assert linearity == pytest.approx(0, abs=1e-9)


def test_product_fit_keeps_the_sign():
    x, y = grid()
    gain, _, _ = figures.product_fit(x, y, -10 * x * y)
    assert gain == pytest.approx(-10)


def test_linearity_sees_a_cubic_term():
    x, y = grid()
    out = 20 * x * y + 40 * x**3 * y
    _, _, linearity = figures.product_fit(x, y, out)
    share = np.sum(x**4 * y**2) / np.sum(x**2 * y**2)
    expected = 100 * np.max(np.abs(40 * (x**3 * y - share * x * y))) / 0.4
    assert linearity == pytest.approx(expected, rel=1e-6)
    assert 0.5 < linearity < 2


def test_linearity_sees_x_feedthrough():
    x, y = grid()
    _, _, linearity = figures.product_fit(x, y, 20 * x * y + 0.04 * x)
    assert linearity == pytest.approx(100 * 0.004 / 0.4, rel=0.2)


def test_product_fit_refuses_a_flat_grid():
    with pytest.raises(MeasureError):
        figures.product_fit(np.zeros(9), np.ones(9), np.ones(9))


def test_line_offset_sign():
    x = np.linspace(-0.02, 0.02, 9)
    assert figures.line_offset(x, 4 * (x - 0.003)) == pytest.approx(0.003)
    assert figures.line_offset(x, 4 * (x + 0.003)) == pytest.approx(-0.003)
    assert figures.line_offset(x, -4 * (x - 0.003)) == pytest.approx(0.003)


# ---- frequency response ------------------------------------------------------

def test_bandwidth_of_one_pole():
    frequency = np.logspace(3, 8, 101)
    response = 4 / (1 + 1j * frequency / 800e3)
    assert figures.bandwidth(frequency, response) == pytest.approx(800e3, rel=0.01)


def test_bandwidth_of_two_poles():
    frequency = np.logspace(3, 8, 201)
    response = 1 / (1 + 1j * frequency / 1e6) ** 2
    assert figures.bandwidth(frequency, response) == pytest.approx(1e6 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_bandwidth_outside_the_sweep_fails():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(MeasureError):
        figures.bandwidth(frequency, 1 / (1 + 1j * frequency / 1e7))


def two_port(frequency, gain, driver_impedance, load_impedance):
    """Probe readings of a loop whose driver is gain*v behind driver_impedance."""
    ratio = driver_impedance / load_impedance
    load = -1 / (1 + gain + ratio)
    node = 1 / ((1 + gain) / driver_impedance + 1 / load_impedance)
    return load + 1, load, node / load_impedance


def test_double_injection_recovers_a_loaded_loop():
    frequency = np.logspace(2, 9, 141)
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / (2 * np.pi * 300)) / (1 + s / (2 * np.pi * 20e6))
    driver, load = 5e3 + 0 * s, 1 / (1 / 200e3 + s * 1e-12)
    found = figures.double_injection(*two_port(frequency, gain, driver, load))
    assert np.allclose(found, gain * load / (driver + load), rtol=1e-9)


def test_double_injection_refuses_an_open_probe():
    with pytest.raises(MeasureError):
        figures.double_injection(np.ones(3), np.zeros(3), np.ones(3))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    loop_gain = 1e3 / (1 + s / 1e3) / (1 + s / 2e6)
    margin, crossing = figures.phase_margin(frequency, loop_gain)
    exact = np.sqrt((np.sqrt(4e12**2 / 4 + 4e12 * 1e12) - 4e12 / 2))
    assert crossing == pytest.approx(1e6 * 0.0 + exact, rel=0.02)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(exact / 2e6)), abs=0.5)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasureError, match="positive feedback"):
        figures.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e3))


def exact_margin(dc_gain, first_pole, second_pole):
    """Unity-gain frequency and phase margin of dc_gain/(1 + s/first_pole)/(1 + s/second_pole), poles in Hz."""
    frequency = np.logspace(0, 9, 900001)
    s = 1j * frequency
    loop_gain = dc_gain / (1 + s / first_pole) / (1 + s / second_pole)
    index = np.argmin(np.abs(np.abs(loop_gain) - 1))
    return frequency[index], 180 + np.degrees(np.angle(loop_gain[index]))


def test_phase_margin_with_the_dominant_pole_below_the_sweep():
    frequency = np.logspace(2, 9, 141)
    s = 1j * frequency
    loop_gain = 1e5 / (1 + s / 10) / (1 + s / 2e6)
    margin, crossing = figures.phase_margin(frequency, loop_gain)
    expected_crossing, expected_margin = exact_margin(1e5, 10, 2e6)
    assert np.degrees(np.angle(loop_gain[0])) < -80
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 60 < margin < 70


def test_phase_margin_rejects_positive_feedback_with_its_pole_below_the_sweep():
    frequency = np.logspace(2, 9, 141)
    s = 1j * frequency
    with pytest.raises(MeasureError, match="positive feedback"):
        figures.phase_margin(frequency, -1e5 / (1 + s / 10) / (1 + s / 2e6))


def test_phase_margin_rejects_a_lag_with_rising_magnitude():
    frequency = np.logspace(2, 9, 141)
    s = 1j * frequency
    with pytest.raises(MeasureError, match="positive feedback"):
        figures.phase_margin(frequency, 1e3 * (1 + s / 1e4) * np.exp(-1j * np.pi / 2) / (1 + s / 1e5) ** 2)


def test_phase_margin_needs_a_crossover():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))



def delayed_two_poles(frequency, delay):
    s = 2j * np.pi * frequency
    return 1e3 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e6)) * np.exp(-s * delay)


def test_gain_margin_of_two_poles_and_a_delay():
    frequency = np.logspace(1, 9, 801)
    delay = 50e-9
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        lag = np.arctan(middle / 1e3) + np.arctan(middle / 1e6) + 2 * np.pi * middle * delay
        low, high = (middle, high) if lag < np.pi else (low, middle)
    expected = -20 * np.log10(np.abs(delayed_two_poles(np.array([low]), delay)[0]))
    margin, crossing, reached = figures.gain_margin(frequency, delayed_two_poles(frequency, delay))
    assert reached
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 10 < margin < 20


def test_gain_margin_without_a_crossing_is_a_bound_at_the_sweep_end():
    frequency = np.logspace(1, 8, 701)
    loop_gain = delayed_two_poles(frequency, 0)
    margin, crossing, reached = figures.gain_margin(frequency, loop_gain)
    assert not reached
    assert crossing == frequency[-1]
    assert margin == pytest.approx(-20 * np.log10(np.abs(loop_gain[-1])))


@pytest.mark.parametrize("first, second", [(12.0, 20.0), (20.0, 12.0)])
def test_gain_margin_takes_the_smaller_of_two_crossings(first, second):
    frequency = np.logspace(3, 7, 401)
    decade = np.log10(frequency) - 3
    phase = np.interp(decade, [0, 1, 2, 3, 4], [0, -200, -170, -190, -250])
    decibels = np.interp(decade, [0, 0.8, 1.0, 2.4, 2.6, 4], [40, -first, -first, -second, -second, -60])
    margin, crossing, reached = figures.gain_margin(frequency, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase)))
    assert reached
    assert margin == pytest.approx(min(first, second), abs=0.05)
    assert crossing == pytest.approx(10 ** (3.9 if first < second else 5.5), rel=0.02)


def test_gain_margin_refuses_a_garbled_sweep():
    frequency = np.logspace(1, 9, 81)
    loop_gain = delayed_two_poles(frequency, 50e-9)
    with pytest.raises(MeasureError):
        figures.gain_margin(frequency[::-1], loop_gain)
    with pytest.raises(MeasureError):
        figures.gain_margin(frequency, loop_gain[:-1])
    garbled = loop_gain.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        figures.gain_margin(frequency, garbled)


# ---- time domain -------------------------------------------------------------

def uneven_time(stop, count=4000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / np.sum(steps)


def test_tone_amplitude_on_an_uneven_grid():
    time = uneven_time(60e-6)
    values = 0.9 + 0.031 * np.sin(2 * np.pi * 50e3 * time + 0.4) + 0.1 * np.sin(2 * np.pi * 100e3 * time)
    assert figures.tone(time, values, 50e3, 20e-6, 2) == pytest.approx(0.031, rel=2e-3)


def test_tone_window_must_fit():
    time = uneven_time(30e-6)
    with pytest.raises(MeasureError):
        figures.tone(time, np.sin(2 * np.pi * 50e3 * time), 50e3, 20e-6, 2)


def test_mean_of_a_squared_sine():
    time = uneven_time(120e-6)
    values = 0.4 * np.sin(2 * np.pi * 50e3 * time) ** 2 - 0.05
    assert figures.mean(time, values, 40e-6, 120e-6) == pytest.approx(0.15, abs=1e-4)


def test_settling_of_an_exponential():
    time = np.linspace(0, 100e-6, 10001)
    values = 0.4 * (1 - np.exp(-time / 5e-6))
    assert figures.settling(time, values, 0.4, 0.004) == pytest.approx(5e-6 * np.log(100), rel=1e-3)


def test_settling_that_never_arrives_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        figures.settling(time, 0.2 + 0 * time, 0.4, 0.004)


def test_sliding_mean_of_a_carrier_on_a_ramp():
    time = uneven_time(200e-6)
    values = 0.2 + 1e3 * time + 0.4 * np.sin(2 * np.pi * 50e3 * time)
    moments, level = figures.sliding_mean(time, values, 20e-6, 1e-6)
    assert moments[0] == pytest.approx(20e-6)
    assert moments[-1] == pytest.approx(200e-6)
    assert np.allclose(level, 0.2 + 1e3 * (moments - 10e-6), atol=1e-5)


def test_sliding_mean_needs_room_for_its_window():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        figures.sliding_mean(time, time, 20e-6, 1e-6)


def test_edges_of_a_pulse():
    time = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    values = np.array([0, 0, 1.8, 1.8, 0, 0])
    rising, falling = figures.edges(time, values, 0.9)
    assert rising == pytest.approx([1.5e-6])
    assert falling == pytest.approx([3.5e-6])


def test_intervals_of_a_pulse_train():
    time = np.arange(0, 12e-6, 0.5e-6)
    control = ((time % 4e-6 > 1.2e-6) & (time % 4e-6 < 2.8e-6)).astype(float)
    starts, stops = figures.intervals(time, control, 0.5)
    assert starts == pytest.approx([1.25e-6, 5.25e-6, 9.25e-6])
    assert stops == pytest.approx([2.75e-6, 6.75e-6, 10.75e-6])


@pytest.mark.parametrize("control", [[1, 1, 0, 0, 1, 1, 0], [0, 1, 1, 0, 0, 1, 1], [0, 0, 0, 0, 0, 0, 0]])
def test_intervals_must_be_whole(control):
    with pytest.raises(MeasureError):
        figures.intervals(np.arange(7) * 1e-6, np.array(control, dtype=float), 0.5)


def settling_step(amplitude, tau, start=18e-6, stop=20e-6, rest=0.5):
    time = np.arange(0, 21e-6, 2e-9)
    inside = (time >= start) & (time <= stop)
    values = rest + np.where(inside, amplitude * np.exp(-(time - start) / tau), 0)
    return time, values


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_acquisition_of_an_exponential(amplitude):
    time, values = settling_step(amplitude, 0.2e-6)
    error, settle = figures.acquisition(time, values, 18e-6, 20e-6, 18e-6 - 10e-9, 0.4e-3)
    assert error == pytest.approx(amplitude * np.exp(-10), rel=1e-3)
    assert settle == pytest.approx(0.2e-6 * np.log(0.5 / 0.4e-3), rel=1e-3)


def test_acquisition_that_ends_outside_the_band_never_settles():
    time, values = settling_step(-0.5, 1e-6)
    error, settle = figures.acquisition(time, values, 18e-6, 20e-6, 18e-6 - 10e-9, 0.4e-3)
    assert error == pytest.approx(-0.5 * np.exp(-2), rel=1e-3)
    assert settle == np.inf


def test_acquisition_within_the_band_settles_at_once():
    time, values = settling_step(0.2e-3, 0.2e-6)
    assert figures.acquisition(time, values, 18e-6, 20e-6, 18e-6 - 10e-9, 0.4e-3)[1] == 0


def test_acquisition_needs_its_rest_point_inside_the_run():
    time, values = settling_step(0.5, 0.2e-6)
    with pytest.raises(MeasureError):
        figures.acquisition(time, values, 18e-6, 20e-6, -1e-6, 0.4e-3)
    with pytest.raises(MeasureError):
        figures.acquisition(time, values, 18e-6, 22e-6, 18e-6 - 10e-9, 0.4e-3)


# ---- settling against a steady state ------------------------------------------

CARRIER_PERIOD = 20e-6


def ripple(time):
    """Output ripple of a full-scale in-phase carrier, with some fourth harmonic."""
    angle = 2 * np.pi * time / CARRIER_PERIOD
    return 0.2 * (1 - np.cos(2 * angle)) + 0.03 * np.sin(4 * angle + 0.3)


def record(stop=400e-6, step=110e-9):
    """An uneven grid whose steps, at most 1.8 times step, are like ngspice's."""
    return uneven_time(stop, count=int(stop / step), seed=7)


def test_repeat_period_continues_the_waveform_both_ways():
    time = record()
    moments = np.linspace(0, 400e-6, 977)
    repeated = figures.repeat_period(time, ripple(time), CARRIER_PERIOD, 380e-6, moments)
    # Linear interpolation between points 200 ns apart leaves up to 0.6 mV.
    assert np.max(np.abs(repeated - ripple(moments))) < 0.7e-3


@pytest.mark.parametrize("delay", [0.0, 3.1e-6, 7.3e-6, 12.9e-6])
def test_periodic_settling_floor_of_a_level_step(delay):
    # The error is the step alone, so the reading is off by at most one point.
    time = record()
    values = ripple(time) + np.where(time < 100e-6 + delay, 0.1, 0.0)
    settle, tail = figures.periodic_settling(time, values, CARRIER_PERIOD, 100e-6, 400e-6, 4e-3)
    assert settle == pytest.approx(delay, abs=0.2e-6)
    assert tail < 0.5e-3


@pytest.mark.parametrize("phase", [0.25, 0.4, 0.5, 0.5225])
def test_periodic_settling_floor_of_a_ripple_step(phase):
    # A range change halves the ripple. Within 0.45 us of a zero of the ripple
    # the two ranges agree within the band, so a change just after a zero reads
    # up to 0.9 us early.
    time = record()
    change = 100e-6 + phase * CARRIER_PERIOD
    values = np.where(time < change, 2, 1) * 0.2 * np.sin(2 * np.pi * time / CARRIER_PERIOD) ** 2
    settle, _ = figures.periodic_settling(time, values, CARRIER_PERIOD, 100e-6, 400e-6, 4e-3)
    assert change - 100e-6 - 0.95e-6 <= settle <= change - 100e-6 + 0.2e-6
    if phase in (0.25, 0.4):
        assert settle == pytest.approx(change - 100e-6, abs=0.2e-6)


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_periodic_settling_of_an_exponential(amplitude):
    time = record(step=30e-9)
    after = time >= 100e-6
    values = ripple(time) + np.where(after, amplitude * np.exp(-(time - 100e-6) / 10e-6), 0.0)
    settle, _ = figures.periodic_settling(time, values, CARRIER_PERIOD, 100e-6, 400e-6, 4e-3)
    assert settle == pytest.approx(10e-6 * np.log(25), abs=0.05e-6)


def test_periodic_settling_reports_a_drifting_tail():
    time = record(step=30e-9)
    values = ripple(time) + 100 * time
    settle, tail = figures.periodic_settling(time, values, CARRIER_PERIOD, 100e-6, 400e-6, 4e-3)
    assert tail == pytest.approx(100 * 2 * CARRIER_PERIOD, rel=0.02)
    assert settle > 200e-6


def test_periodic_settling_needs_room():
    time = record()
    with pytest.raises(MeasureError):
        figures.periodic_settling(time, ripple(time), CARRIER_PERIOD, 100e-6, 160e-6, 4e-3)
    with pytest.raises(MeasureError):
        figures.periodic_settling(time, ripple(time), CARRIER_PERIOD, 100e-6, 420e-6, 4e-3)
    with pytest.raises(MeasureError):
        figures.periodic_settling(time[::-1], ripple(time), CARRIER_PERIOD, 100e-6, 400e-6, 4e-3)


def test_last_excursion_bounds_an_error_that_ends_outside():
    time = record(100e-6)
    assert figures.last_excursion(time, 5e-3 + 0 * time, 10e-6, 90e-6, 4e-3) == (pytest.approx(80e-6), False)
    assert figures.last_excursion(time, 3e-3 + 0 * time, 10e-6, 90e-6, 4e-3) == (0.0, True)
    with pytest.raises(MeasureError):
        figures.last_excursion(time, 0 * time, 10e-6, 90e-6, 0)


def test_centred_mean_has_no_delay():
    time = record(200e-6)
    values = 0.2 + 1e3 * time + ripple(time)
    moments, level = figures.centred_mean(time, values, CARRIER_PERIOD, 1e-6)
    assert moments[0] == pytest.approx(CARRIER_PERIOD / 2)
    assert np.allclose(level, 0.4 + 1e3 * moments, atol=2e-5)


# ---- demodulated settling ----------------------------------------------------

HALF_PERIOD = CARRIER_PERIOD / 2


def test_demodulated_settling_of_an_ideal_step_is_zero():
    # The error before the change is large, but no window reaches back to it.
    time = record()
    error = np.where(time < 100e-6, 0.1 + ripple(time), 0.0)
    assert figures.demodulated_settling(time, error, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 4e-3) == (0.0, True)


def test_demodulated_settling_removes_second_harmonic_shape():
    # 50 mV of second-harmonic ripple left in the error averages out in every window.
    time = record()
    error = 0.05 * np.cos(4 * np.pi * time / CARRIER_PERIOD) + 2e-3
    assert figures.demodulated_settling(time, error, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 4e-3) == (0.0, True)


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_demodulated_settling_of_an_exponential(amplitude):
    # A window centred on c averages the decay to its value at c times sinh(0.5) / 0.5.
    time = record(step=30e-9)
    error = np.where(time >= 100e-6, amplitude * np.exp(-(time - 100e-6) / 10e-6), 0.0) + 0.01 * np.sin(4 * np.pi * time / CARRIER_PERIOD)
    settle, settled = figures.demodulated_settling(time, error, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 4e-3)
    assert settled
    assert settle == pytest.approx(10e-6 * np.log(25 * np.sinh(0.5) / 0.5), abs=0.1e-6)


@pytest.mark.parametrize("deviation, expected", [(8e-3, 30e-6), (40e-3, 34e-6), (-40e-3, 34e-6)])
def test_demodulated_settling_of_a_deviation_that_ends(deviation, expected):
    # The last window outside begins 10 us x 4 mV / D before the end, its centre 5 us later.
    time = record()
    error = np.where((time >= 100e-6) & (time < 130e-6), deviation, 0.0)
    settle, settled = figures.demodulated_settling(time, error, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 4e-3)
    assert settled
    assert settle == pytest.approx(expected, abs=0.3e-6)


def test_demodulated_settling_bounds_an_error_that_ends_outside():
    time = record()
    error = 5e-3 + 0 * time
    assert figures.demodulated_settling(time, error, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 4e-3) == (pytest.approx(280e-6), False)


def test_demodulated_settling_needs_a_fitting_window():
    time = record()
    with pytest.raises(MeasureError):
        figures.demodulated_settling(time, 0 * time, 100e-6, 105e-6, HALF_PERIOD, 0.2e-6, 4e-3)
    with pytest.raises(MeasureError):
        figures.demodulated_settling(time, 0 * time, 100e-6, 420e-6, HALF_PERIOD, 0.2e-6, 4e-3)
    with pytest.raises(MeasureError):
        figures.demodulated_settling(time[::-1], 0 * time, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 4e-3)
    with pytest.raises(MeasureError):
        figures.demodulated_settling(time, 0 * time, 100e-6, 380e-6, HALF_PERIOD, 0.2e-6, 0)


# ---- straight-line deviation -------------------------------------------------

def test_straight_line_deviation_sees_a_bend_inside_the_window():
    x = np.linspace(-0.5, 0.5, 1001)
    y = 2 * x + 0.1 * x**2
    deviation, slope = figures.straight_line_deviation(x, y, 0.5)
    # A parabola a*x^2 over -h..h leaves 2/3*a*h^2 at the ends of its best line.
    assert deviation == pytest.approx(2 / 3 * 0.1 * 0.25**2, rel=0.05)
    assert slope == pytest.approx(2, rel=1e-3)


def test_straight_line_deviation_ignores_clipping_outside_the_window():
    x = np.linspace(-0.5, 0.5, 101)
    y = np.clip(2 * x, -0.7, 0.7)
    deviation, slope = figures.straight_line_deviation(x, y, 0.5)
    assert deviation == pytest.approx(0, abs=1e-12)
    assert slope == pytest.approx(2)


def test_straight_line_deviation_needs_points_in_the_window():
    x = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError):
        figures.straight_line_deviation(x, 10 * x + 1, 0.5)


# ---- interpolation and rejection ---------------------------------------------

def test_at_frequency_is_linear_in_log_frequency():
    frequency = np.logspace(0, 7, 15)
    assert figures.at_frequency(frequency, 20 * np.log10(frequency), 50e3) == pytest.approx(20 * np.log10(50e3))
    assert figures.at_frequency(frequency, 20 * np.log10(frequency), 1e3) == pytest.approx(60)


def test_at_frequency_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        figures.at_frequency(np.logspace(0, 4, 9), np.zeros(9), 50e3)


def test_rejection_is_wanted_over_unwanted():
    assert figures.rejection([4 + 0j], [0 + 4e-3j])[0] == pytest.approx(60)
    assert figures.rejection([4e-3], [-4])[0] == pytest.approx(-60)
    with pytest.raises(MeasureError):
        figures.rejection([4, 4], [1e-3, 0])
