# ============================================================================
# measure/figures.py   datasheet figures from simulated waveforms
# ============================================================================
"""Figures of merit computed from arrays, independent of any file format."""

import numpy as np

from .wrdata import MeasureError

FULL_SCALE_OUT = 0.4


# ---- DC transfer -----------------------------------------------------------

def product_fit(x, y, out, full_scale=FULL_SCALE_OUT):
    """Least-squares fit out = gain*x*y + offset over a grid.

    Returns (gain, offset, linearity), linearity being the largest deviation from
    the fit in percent of the full-scale output.
    """
    x, y, out = (np.asarray(values, dtype=float) for values in (x, y, out))
    if not (x.shape == y.shape == out.shape) or x.size < 4:
        raise MeasureError("the grid needs x, y and out of one length, at least 4 points")
    if np.ptp(x * y) == 0:
        raise MeasureError("the grid has no spread in x*y, so no gain can be fitted")
    basis = np.column_stack([x * y, np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(basis, out, rcond=None)
    error = out - basis @ np.array([gain, offset])
    return gain, offset, 100 * np.max(np.abs(error)) / full_scale


def line_offset(x, out):
    """Input-referred offset of a straight-line transfer: the x at which out is zero."""
    x, out = np.asarray(x, dtype=float), np.asarray(out, dtype=float)
    if x.size < 2 or x.shape != out.shape or np.ptp(x) == 0:
        raise MeasureError("an offset needs at least two distinct x points")
    slope, intercept = np.polyfit(x, out, 1)
    if slope == 0:
        raise MeasureError("the transfer has no slope, so no offset can be referred to its input")
    return -intercept / slope


def straight_line_deviation(x, y, window, fewest=20):
    """Largest deviation of y from its straight-line fit on x, over the points with |y| <= window.

    Returns (deviation, slope). Fewer than fewest points inside the window raise
    MeasureError, so a sweep that never reaches the window cannot pass.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise MeasureError("a straight-line fit needs x and y of one length")
    inside = np.abs(y) <= window
    if np.count_nonzero(inside) < fewest or np.ptp(x[inside]) == 0:
        raise MeasureError(f"only {np.count_nonzero(inside)} points lie within +-{window:.3g}, at least {fewest} needed")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    return np.max(np.abs(y[inside] - slope * x[inside] - intercept)), slope


# ---- frequency response ----------------------------------------------------

def bandwidth(frequency, response):
    """The -3 dB frequency of a low-pass response, against its value at the lowest frequency.

    The crossing is interpolated on log frequency and dB. A response that never
    falls 3 dB within the sweep raises MeasureError.
    """
    frequency = np.asarray(frequency, dtype=float)
    decibels = 20 * np.log10(np.abs(np.asarray(response)))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a bandwidth needs a rising frequency sweep")
    drop = decibels - decibels[0] + 3.0103
    below = np.nonzero(drop < 0)[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below its low-frequency value up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError("the response is below its own reference at the first point")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = drop[index - 1] / (drop[index - 1] - drop[index])
    return 10 ** (low + share * (high - low))


def at_frequency(frequency, values, target):
    """A value of a swept response at target, interpolated linearly on log frequency."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.size < 2 or values.shape != frequency.shape or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("an interpolation needs a rising positive frequency sweep and one value a point")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.3g} Hz lies outside the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    return np.interp(np.log10(target), np.log10(frequency), values)


def rejection(wanted, unwanted):
    """The ratio in dB of the magnitudes of a wanted and an unwanted response."""
    wanted, unwanted = np.abs(np.asarray(wanted)), np.abs(np.asarray(unwanted))
    if wanted.shape != unwanted.shape or np.any(wanted == 0) or np.any(unwanted == 0):
        raise MeasureError("a rejection needs two nonzero responses of one length")
    return 20 * np.log10(wanted / unwanted)


def double_injection(voltage_driver, voltage_load, probe_current):
    """Loop gain by Middlebrook's double injection at one break of the loop.

    voltage_driver and voltage_load are the node voltages on the driving side and on
    the loop-input side with a 1 V series injection; probe_current is the current
    through the series source towards the load side with 1 A injected into the
    driving side. Returns T = (Tv*Ti - 1)/(Tv + Ti + 2).
    """
    driver, load, current = (np.asarray(values, dtype=complex) for values in (voltage_driver, voltage_load, probe_current))
    if np.any(load == 0) or np.any(current == 0):
        raise MeasureError("an injection run gave zero at the probe, so the loop is not closed through it")
    voltage_gain = -driver / load
    current_gain = (1 - current) / current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def _loop_phase(frequency, loop_gain):
    """Magnitude and phase in degrees, unwrapped from the lowest frequency, of a loop gain T (T > 0 at DC).

    A garbled sweep, or a loop gain that starts with the sign of positive feedback,
    raises MeasureError.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if frequency.size < 2 or magnitude.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a loop margin needs a rising frequency sweep and one loop gain a point")
    if not np.all(np.isfinite(loop_gain)) or np.any(magnitude == 0):
        raise MeasureError("the loop gain holds zero or values that are not finite")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # A dominant pole below the first point leaves up to 90 degrees of lag there,
    # with the magnitude already falling. Positive feedback starts near +180 degrees,
    # or near +90 degrees when its own pole lies below the sweep.
    falling = magnitude[1] < magnitude[0]
    if not (-45 <= phase[0] <= 45 or (-135 <= phase[0] < -45 and falling)):
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: positive feedback or a reversed probe")
    return frequency, magnitude, phase


def _crossing(frequency, curve, level, index):
    """Share of the step from index - 1 to index at which curve meets level, and its frequency."""
    share = (curve[index - 1] - level) / (curve[index - 1] - curve[index])
    return share, 10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1]))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (T > 0 at DC).

    The phase is unwrapped from the lowest frequency. A loop gain that starts below 1,
    never falls below 1, or starts with the sign of positive feedback raises MeasureError.
    """
    frequency, magnitude, phase = _loop_phase(frequency, loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so there is no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain is still above 1 at {frequency[-1]:.3g} Hz")
    share, crossing = _crossing(frequency, np.log10(magnitude), 0.0, below[0])
    phase_at = phase[below[0] - 1] + share * (phase[below[0]] - phase[below[0] - 1])
    return 180 + phase_at, crossing


def gain_margin(frequency, loop_gain):
    """Gain margin in dB of a loop gain T (T > 0 at DC), and where it is taken.

    The margin is -20*log10|T| where the unwrapped phase passes -180 degrees (or
    -540 and so on); with several such crossings the smallest margin counts.
    Returns (margin, frequency, reached). A phase that never reaches -180 degrees
    within the sweep gives reached = False and the margin at the last point, which
    is then only a bound that holds while |T| keeps falling beyond the sweep.
    """
    frequency, magnitude, phase = _loop_phase(frequency, loop_gain)
    decibels = 20 * np.log10(magnitude)
    margins = []
    for level in -180 - 360 * np.arange(int(max(0, np.floor((-180 - np.min(phase)) / 360)) + 1)):
        above = phase > level
        for index in np.nonzero(above[:-1] & ~above[1:])[0] + 1:
            share, crossing = _crossing(frequency, phase, level, index)
            margins.append((-(decibels[index - 1] + share * (decibels[index] - decibels[index - 1])), crossing))
    if not margins:
        return -decibels[-1], frequency[-1], False
    margin, crossing = min(margins)
    return margin, crossing, True


# ---- time domain -----------------------------------------------------------

def _window(time, values, start, stop):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs rising time and one value a time point")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is not inside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return grid, np.interp(grid, time, values)


def mean(time, values, start, stop):
    """The time average of a waveform over start to stop."""
    grid, samples = _window(time, values, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


def tone(time, values, frequency, start, periods):
    """Peak amplitude of the component at frequency, over whole periods from start."""
    if periods < 1 or frequency <= 0:
        raise MeasureError("a tone needs a positive frequency and at least one whole period")
    stop = start + periods / frequency
    grid, samples = _window(time, values, start, stop)
    angle = 2 * np.pi * frequency * grid
    cosine = np.trapezoid(samples * np.cos(angle), grid)
    sine = np.trapezoid(samples * np.sin(angle), grid)
    return 2 * np.hypot(cosine, sine) / (stop - start)


def settling(time, values, target, tolerance):
    """The last time at which the waveform is outside target +- tolerance.

    A waveform that ends outside the band raises MeasureError.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] == values.size - 1:
        raise MeasureError(f"the waveform ends at {values[-1]:.4g}, outside {target:.4g} +- {tolerance:.3g}")
    return time[outside[-1] + 1]


def _integral(time, values, moments):
    """The integral of a piecewise-linear waveform from time[0] to each moment."""
    cumulative = np.concatenate([[0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, moments, side="right") - 1, 0, time.size - 2)
    at = np.interp(moments, time, values)
    return cumulative[index] + (moments - time[index]) * (values[index] + at) / 2


def sliding_mean(time, values, window, step):
    """Moments from time[0] + window to the end, every step, and the mean over the window ending at each."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs rising time and one value a time point")
    if window <= 0 or step <= 0 or time[-1] - time[0] < window + step:
        raise MeasureError(f"a {window:.3g} s sliding mean every {step:.3g} s does not fit in the run")
    count = int(np.floor((time[-1] - time[0] - window) / step + 1e-6)) + 1
    moments = np.minimum(time[0] + window + step * np.arange(count), time[-1])
    level = (_integral(time, values, moments) - _integral(time, values, moments - window)) / window
    return moments, level


def edges(time, values, threshold):
    """Interpolated times at which a waveform crosses threshold upwards and downwards."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("a waveform needs one value a time point")
    above = values > threshold
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    share = (threshold - values[crossings]) / (values[crossings + 1] - values[crossings])
    moments = time[crossings] + share * (time[crossings + 1] - time[crossings])
    upward = above[crossings + 1]
    return moments[upward], moments[~upward]


def intervals(time, control, threshold):
    """Start and end of every interval in which control is above threshold.

    Control must start and end below threshold, so every interval is whole.
    """
    rising, falling = edges(time, control, threshold)
    if rising.size == 0:
        raise MeasureError("the control never rises above its threshold")
    if rising.size != falling.size or np.any(falling <= rising) or np.any(rising[1:] <= falling[:-1]):
        raise MeasureError(f"the control rises {rising.size} and falls {falling.size} times, not in whole intervals")
    return rising, falling


def acquisition(time, values, start, stop, rest_time, tolerance):
    """Error at stop and settling time after start of a waveform against its value at rest_time.

    The settling time runs from start to the moment after which the waveform
    stays within rest +- tolerance up to stop, and is infinite for a waveform
    that ends the window outside that band.
    """
    grid, samples = _window(time, values, start, stop)
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= rest_time <= start:
        raise MeasureError(f"the rest point {rest_time:.6g} s is not between the run's start and {start:.6g} s")
    rest = np.interp(rest_time, time, values)
    distance = np.abs(samples - rest) - tolerance
    error = samples[-1] - rest
    if distance[-1] > 0:
        return error, np.inf
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return error, 0.0
    last = outside[-1]
    share = distance[last] / (distance[last] - distance[last + 1])
    return error, grid[last] + share * (grid[last + 1] - grid[last]) - start


# ---- settling against a steady state ----------------------------------------

def repeat_period(time, values, period, end, moments):
    """The waveform's period that ends at end, repeated at that period, at the given moments.

    The moments map onto the same phase of that period, before and after it.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if period <= 0:
        raise MeasureError("a repeated period must be positive")
    grid, samples = _window(time, values, end - period, end)
    phase = np.mod(np.asarray(moments, dtype=float) - grid[0], period)
    return np.interp(grid[0] + phase, grid, samples)


def last_excursion(time, error, start, stop, tolerance):
    """Time after start at which the error last leaves +-tolerance within start to stop.

    The crossing is interpolated between points. Returns (settle, settled): an
    error that ends the window outside the band gives settled = False and the
    whole window, stop - start, as a bound.
    """
    if tolerance <= 0:
        raise MeasureError("a settling band needs a positive tolerance")
    grid, samples = _window(time, error, start, stop)
    distance = np.abs(samples) - tolerance
    if distance[-1] > 0:
        return stop - start, False
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    share = distance[last] / (distance[last] - distance[last + 1])
    return grid[last] + share * (grid[last + 1] - grid[last]) - start, True


def periodic_settling(time, values, period, start, stop, tolerance):
    """Settling after start of a periodic waveform to its own steady state.

    The steady state is the period that ends at stop, repeated, and the error is
    the raw waveform less that steady state, so no filter adds its own delay.
    Returns (settle, tail), tail being the largest error over the two periods
    before the steady one. A tail above the tolerance means that the record
    ends still drifting, and the settling time is then only a bound.

    An ideal step reads within one time point. Where the old and new waveforms
    agree within the band, near the zeros of their difference, a change can
    read early: by up to 0.9 us when 200 mV of 100 kHz ripple halves.
    """
    if stop - start < 4 * period:
        raise MeasureError(f"settling needs at least 4 periods after the start, the window holds {(stop - start) / period:.2g}")
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    error = values - repeat_period(time, values, period, stop, time)
    settle, _ = last_excursion(time, error, start, stop - period, tolerance)
    tail = (time >= stop - 3 * period) & (time <= stop - period)
    return settle, np.max(np.abs(error[tail]))


def centred_mean(time, values, period, step):
    """Moments every step and the mean over one period centred on each.

    A mean over one whole period removes the carrier and all its harmonics,
    and centring the window takes out its delay of half a period. The end of
    an abrupt deviation still reads up to half a period late, or early when
    the deviation barely leaves the band.
    """
    moments, level = sliding_mean(time, values, period, step)
    return moments - period / 2, level


def demodulated_settling(time, error, start, stop, window, step, tolerance):
    """Settling after start of an error's mean over windows that begin at or after start.

    Each window's mean is placed at its centre, which takes out its delay, and no
    window reaches back across start, so an ideal step reads zero. Returns
    (settle, settled): an error still outside the band in the last window gives
    settled = False and the whole span, stop - start, as a bound.
    """
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    if time.shape != error.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs rising time and one value a time point")
    if window <= 0 or step <= 0 or tolerance <= 0:
        raise MeasureError("settling needs a positive window, step and tolerance")
    if not (time[0] <= start and stop <= time[-1] * (1 + 1e-9) and stop - start >= window + step):
        raise MeasureError(f"a {window:.3g} s window does not fit from {start:.3g} to {stop:.3g} s in the run")
    count = int(np.floor((stop - start - window) / step + 1e-6)) + 1
    begins = start + step * np.arange(count)
    level = (_integral(time, error, begins + window) - _integral(time, error, begins)) / window
    centres = begins + window / 2
    distance = np.abs(level) - tolerance
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == count - 1:
        return stop - start, False
    share = distance[last] / (distance[last] - distance[last + 1])
    return centres[last] + share * step - start, True


# ---- model fit -------------------------------------------------------------

def cubic_product_fit(x, y, out):
    """Least-squares fit of out = gain*(x*y + c3*(x^3*y + x*y^3)) + offset + fy*y.

    Returns a dict of gain, c3, offset, fy and the largest residual (worst), in
    the units of x, y and out. The fit is linear in gain, gain*c3, offset and fy.
    """
    from scipy.linalg import lstsq

    x, y, out = (np.asarray(values, dtype=float) for values in (x, y, out))
    if not (x.shape == y.shape == out.shape) or x.size < 8:
        raise MeasureError("the grid needs x, y and out of one length, at least 8 points")
    if not np.all(np.isfinite(np.concatenate([x, y, out]))):
        raise MeasureError("the grid holds values that are not finite")
    basis = np.column_stack([x * y, x**3 * y + x * y**3, np.ones_like(x), y])
    (gain, gain_c3, offset, fy), _, rank, _ = lstsq(basis, out)
    if rank < 4:
        raise MeasureError("the grid does not span x*y, the cubic term, a constant and y")
    if gain == 0:
        raise MeasureError("the grid shows no product, so no gain can be fitted")
    worst = np.max(np.abs(basis @ np.array([gain, gain_c3, offset, fy]) - out))
    return {"gain": gain, "c3": gain_c3 / gain, "offset": offset, "fy": fy, "worst": worst}


# ---- spectrum --------------------------------------------------------------

def spectrum(time, values, start, stop, points):
    """Amplitude spectrum of a waveform over start to stop, resampled to points.

    The window must hold whole periods of every tone that matters, because no
    window function is applied. Returns (frequency, peak amplitude) from DC up.
    """
    if points < 16:
        raise MeasureError("a spectrum needs at least 16 points")
    _window(time, values, start, stop)
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    uniform = start + (stop - start) * np.arange(points) / points
    samples = np.interp(uniform, time, values)
    amplitude = np.abs(np.fft.rfft(samples)) / points
    amplitude[1:] *= 2
    if points % 2 == 0:
        amplitude[-1] /= 2
    return np.fft.rfftfreq(points, (stop - start) / points), amplitude


def sfdr(frequency, amplitude, tone, band):
    """Spurious-free dynamic range in dB of the line at tone over the largest other line.

    Lines from the first bin above DC up to band count as spurs. The tone must
    fall on a bin, and a spectrum with no other line in the band raises.
    """
    frequency, amplitude = np.asarray(frequency, dtype=float), np.asarray(amplitude, dtype=float)
    if frequency.shape != amplitude.shape or frequency.size < 4:
        raise MeasureError("a spectrum needs one amplitude a frequency and at least 4 lines")
    step = frequency[1] - frequency[0]
    index = int(round(tone / step))
    if abs(index * step - tone) > 1e-6 * step or not 0 < index < frequency.size or tone >= band:
        raise MeasureError(f"the tone at {tone:.4g} Hz is not on a bin below {band:.4g} Hz")
    inside = (frequency > 0.5 * step) & (frequency <= band)
    inside[index] = False
    if not np.any(inside):
        raise MeasureError("the band holds no line besides the tone")
    spur = np.max(amplitude[inside])
    if amplitude[index] <= 0:
        raise MeasureError("the tone has no amplitude")
    if spur <= 0:
        raise MeasureError("the spurs are exactly zero, so the SFDR is not finite")
    return 20 * np.log10(amplitude[index] / spur)
