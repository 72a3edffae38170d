import math
import operator
from pathlib import Path
from typing import NamedTuple

import numpy as np


# emission coefficient of npn13G2, so a cap-node voltage maps to its state
IDEALITY = 1.02
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class MeasureError(ValueError):
    """A record that cannot give the figure that was asked for."""


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    rms: float


class MultiSineFit(NamedTuple):
    amplitudes: np.ndarray
    phases: np.ndarray
    offset: float
    rms: float


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _count(name, value, least):
    try:
        count = operator.index(value)
    except TypeError as error:
        raise MeasureError(f"{name} must be an integer") from error
    if count < least:
        raise MeasureError(f"{name} must be at least {least}, got {count}")
    return count


def _waveform(t, y, least=4):
    t = _array("t", t)
    y = _array("y", y)
    if t.size != y.size:
        raise MeasureError(f"t has {t.size} points and y has {y.size}")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")

    # repeated time points keep the later sample
    keep = np.append(step > 0, True)
    t, y = t[keep], y[keep]
    if t.size < least:
        raise MeasureError(f"record has {t.size} distinct points, needs at least {least}")
    return t, y


def _weights(t):
    gap = np.diff(t)
    weights = np.empty_like(t)
    weights[0] = gap[0] / 2
    weights[-1] = gap[-1] / 2
    weights[1:-1] = (gap[:-1] + gap[1:]) / 2
    return weights


def _weighted_quantile(values, weights, fraction):
    order = np.argsort(values, kind="stable")
    total = np.cumsum(weights[order])
    index = np.searchsorted(total, fraction * total[-1])
    return values[order][min(index, values.size - 1)]


def sine_fit_multi(t, y, freqs):
    """Fit y = offset + sum of amplitude * sin(2 pi f t + phase) by least squares.

    Each sample is weighted by its share of the time axis, so the dense steps
    that a simulator takes around an edge do not dominate the fit. Amplitudes
    and phases come back in the order of freqs, phases in radians against t = 0.
    """
    t, y = _waveform(t, y)
    freqs = _array("freqs", np.atleast_1d(np.asarray(freqs, dtype=object)))
    if np.any(freqs <= 0):
        raise MeasureError("frequencies must be positive")
    ordered = np.sort(freqs)
    duration = t[-1] - t[0]
    if duration * ordered[0] < 1:
        raise MeasureError(f"record of {duration:g} s is shorter than one period of {ordered[0]:g} Hz")
    if ordered.size > 1:
        spacing = np.min(np.diff(ordered))
        if spacing == 0:
            raise MeasureError("a frequency is repeated")
        if duration * spacing < 1:
            raise MeasureError(f"record of {duration:g} s cannot separate tones {spacing:g} Hz apart")
    gap = np.max(np.diff(t))
    if gap > 0.5 / ordered[-1]:
        raise MeasureError(f"sample gap of {gap:g} s exceeds half a period of {ordered[-1]:g} Hz")
    if t.size < 2 * freqs.size + 2:
        raise MeasureError(f"{t.size} points are too few for {freqs.size} tones")

    angle = 2 * np.pi * np.outer(t, freqs)
    design = np.empty((t.size, 1 + 2 * freqs.size))
    design[:, 0] = 1
    design[:, 1::2] = np.cos(angle)
    design[:, 2::2] = np.sin(angle)
    weights = _weights(t)
    root = np.sqrt(weights)
    coefficients, _, rank, _ = np.linalg.lstsq(design * root[:, None], y * root, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("sine fit is singular for this record")

    cosine = coefficients[1::2]
    sine = coefficients[2::2]
    residual = y - design @ coefficients
    rms = math.sqrt(np.sum(weights * residual**2) / np.sum(weights))
    return MultiSineFit(np.hypot(cosine, sine), np.arctan2(cosine, sine), float(coefficients[0]), rms)


def sine_fit(t, y, freq):
    """Fit y = offset + amplitude * sin(2 pi freq t + phase); see sine_fit_multi."""
    fit = sine_fit_multi(t, y, [_positive("freq", freq)])
    return SineFit(float(fit.amplitudes[0]), float(fit.phases[0]), fit.offset, fit.rms)


def sine_value(fit, freq, t):
    """Evaluate a SineFit at times t."""
    return fit.offset + fit.amplitude * np.sin(2 * np.pi * freq * np.asarray(t, dtype=float) + fit.phase)


def resample(t, y, n, start=None, stop=None):
    """Linear interpolation onto n uniform points from start, with stop left out.

    Leaving the end point out makes a window of whole periods wrap without a
    seam, which is what an FFT of the result assumes.
    """
    t, y = _waveform(t, y, least=2)
    n = _count("n", n, 2)
    start = t[0] if start is None else _number("start", start)
    stop = t[-1] if stop is None else _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    grid = start + (stop - start) * np.arange(n) / n
    return grid, np.interp(grid, t, y)


def thd(t, y, freq, harmonics=9, periods=None):
    """THD in % from harmonics 2 to harmonics, over the last whole periods of the record.

    periods defaults to every whole period that the record holds, so a record
    with a start-up transient should be cut or given periods.
    """
    t, y = _waveform(t, y)
    freq = _positive("freq", freq)
    harmonics = _count("harmonics", harmonics, 2)
    available = math.floor((t[-1] - t[0]) * freq + 1e-6)
    if available < 1:
        raise MeasureError(f"record is shorter than one period of {freq:g} Hz")
    periods = available if periods is None else _count("periods", periods, 1)
    if periods > available:
        raise MeasureError(f"record holds {available} whole periods, {periods} asked")

    stop = t[-1]
    start = max(t[0], stop - periods / freq)
    first = max(np.searchsorted(t, start, side="right") - 1, 0)
    gap = np.max(np.diff(t[first:]))
    if gap > 0.5 / (harmonics * freq):
        raise MeasureError(f"sample gap of {gap:g} s cannot resolve harmonic {harmonics} of {freq:g} Hz")

    per_period = max(256, 2 ** math.ceil(math.log2(4 * harmonics)))
    _, samples = resample(t, y, periods * per_period, start, stop)
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    swing = np.max(np.abs(samples - np.mean(samples)))
    if fundamental <= 1e-6 * swing * samples.size / 2:
        raise MeasureError(f"no fundamental at {freq:g} Hz")
    distortion = spectrum[periods * np.arange(2, harmonics + 1)]
    return 100 * math.sqrt(np.sum(distortion**2)) / fundamental


def _response(freq, mag_db):
    """A magnitude response on ascending positive frequencies, as arrays."""
    freq = _array("freq", freq)
    mag_db = _array("mag_db", mag_db)
    if freq.size != mag_db.size:
        raise MeasureError(f"freq has {freq.size} points and mag_db has {mag_db.size}")
    if freq.size < 2:
        raise MeasureError("response needs at least two points")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not sorted ascending")
    return freq, mag_db


def f3db(freq, mag_db):
    """Frequency where the response first falls 3 dB below its first point, interpolated in log frequency."""
    freq, mag_db = _response(freq, mag_db)

    target = mag_db[0] - 3
    below = np.nonzero(mag_db <= target)[0]
    if below.size == 0:
        raise MeasureError(f"response never falls 3 dB below {mag_db[0]:g} dB")
    k = below[0]
    fraction = (mag_db[k - 1] - target) / (mag_db[k - 1] - mag_db[k])
    low, high = np.log10(freq[k - 1]), np.log10(freq[k])
    return float(10 ** (low + fraction * (high - low)))


def flatness(freq, mag_db, low, high, reference):
    """Largest response between low and high over the response at reference, in dB, interpolated in log frequency."""
    freq, mag_db = _response(freq, mag_db)
    low = _positive("low", low)
    high = _positive("high", high)
    reference = _positive("reference", reference)
    if low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    for name, value in (("low", low), ("high", high), ("reference", reference)):
        if not freq[0] <= value <= freq[-1]:
            raise MeasureError(f"{name} {value:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    edges = np.interp(np.log10([low, high]), np.log10(freq), mag_db)
    inside = mag_db[(freq > low) & (freq < high)]
    level = level_at(freq, mag_db, reference)
    return float(max(np.max(edges), np.max(inside, initial=-np.inf)) - level)


def level_at(freq, mag_db, at):
    """Response at one frequency inside the sweep, interpolated in log frequency."""
    freq, mag_db = _response(freq, mag_db)
    at = _positive("at", at)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), mag_db))


def disturbance(t, y, freq, t_step, window):
    """Largest deviation in [t_step, t_step + window] from the sine fitted after it, in % of its amplitude."""
    t, y = _waveform(t, y)
    freq = _positive("freq", freq)
    t_step = _number("t_step", t_step)
    window = _positive("window", window)
    settled = t_step + window
    if t_step < t[0] or settled >= t[-1]:
        raise MeasureError(f"window {t_step:g} to {settled:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")

    after = t >= settled
    fit = sine_fit(t[after], y[after], freq)
    if fit.amplitude <= 0:
        raise MeasureError("settled output has no tone")
    inside = (t >= t_step) & (t <= settled)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples inside the window")
    deviation = y[inside] - sine_value(fit, freq, t[inside])
    return 100 * float(np.max(np.abs(deviation))) / fit.amplitude


def settle_time(t, y, t_edge, tolerance, final=None):
    """Time from t_edge until y stays within tolerance * |final| of final (default the last sample)."""
    t, y = _waveform(t, y, least=2)
    t_edge = _number("t_edge", t_edge)
    tolerance = _positive("tolerance", tolerance)
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"edge at {t_edge:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    final = y[-1] if final is None else _number("final", final)
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so a relative tolerance has no width")

    after = np.nonzero(t >= t_edge)[0]
    outside = after[np.abs(y[after] - final) > band]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise MeasureError("output does not settle within the record")
    level = final + math.copysign(band, y[k] - final)
    fraction = (y[k] - level) / (y[k] - y[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t_edge)


def _stretches(i, tolerance):
    # grow each stretch backwards from its last sample, because a plateau ends
    # on a sharp edge but starts on a settling tail
    bounds = []
    last = i.size - 1
    while last >= 0:
        first = last
        while first > 0 and abs(i[first - 1] - i[last]) <= tolerance:
            first -= 1
        bounds.append((first, last))
        last = first - 1
    return bounds[::-1]


def _settled_level(t, i):
    # the later half of a stretch, weighted by time, keeps the settling tail
    # and the dense steps after an edge out of the level
    later = t >= (t[0] + t[-1]) / 2
    if np.count_nonzero(later) < 2:
        return float(i[-1])
    return float(_weighted_quantile(i[later], _weights(t[later]), 0.5))


def _plateaus(t, i, tolerance, min_duration):
    stretches = _stretches(i, tolerance)
    durations = np.array([t[last] - t[first] for first, last in stretches])
    if min_duration is None:
        if np.sum(durations) <= 0:
            raise MeasureError("record has no flat stretch")
        min_duration = _weighted_quantile(durations, durations, 0.5) / 4

    groups = []
    for (first, last), duration in zip(stretches, durations):
        if duration < min_duration:
            continue
        level = _settled_level(t[first : last + 1], i[first : last + 1])

        # a glitch splits one plateau into two at the same level
        if groups and abs(level - groups[-1][2]) <= tolerance:
            start, _, merged, weight = groups[-1]
            groups[-1] = (start, last, (merged * weight + level * duration) / (weight + duration), weight + duration)
        else:
            groups.append((first, last, level, duration))

    # a plateau ends at its last sample near its level before the next one,
    # which puts every end the same time after its code edge
    levels, ends = [], []
    for k, (_, last, level, _) in enumerate(groups):
        stop = groups[k + 1][0] if k + 1 < len(groups) else i.size
        near = np.nonzero(np.abs(i[last:stop] - level) <= tolerance)[0]
        levels.append(level)
        ends.append(t[last + near[-1]] if near.size else t[last])
    return np.array(levels), np.array(ends)


def plateaus(t, i, tolerance=None, min_duration=None):
    """Level and end time of each plateau of the record, in time order.

    Plateaus are flat stretches of the record, at least min_duration long,
    in which i stays within tolerance of its level. tolerance defaults to 1.5%
    of the range that i spends its time in, so a short spike does not widen
    it, and min_duration to a quarter of the typical plateau. The end of a
    plateau marks the next code edge.
    """
    t, i = _waveform(t, i)
    if tolerance is None:
        weights = _weights(t)
        span = _weighted_quantile(i, weights, 0.995) - _weighted_quantile(i, weights, 0.005)
        if span <= 0:
            raise MeasureError("record has no steps")
        tolerance = 0.015 * span
    else:
        tolerance = _positive("tolerance", tolerance)
    if min_duration is not None:
        min_duration = _positive("min_duration", min_duration)

    levels, ends = _plateaus(t, i, tolerance, min_duration)
    if levels.size == 0:
        raise MeasureError("record has no plateau")
    return levels, ends


def plateau_count(t, i, tolerance=None, min_duration=None):
    """Length of the longest run of plateaus that each rise by 0.5 to 1.5 of the run's first step.

    The plateaus are those of plateaus(). A plateau inside a run must end 0.75
    to 1.25 dwells after the one before it, the dwell being that of the run's
    second plateau, so a repeated code ends the run. A repeat of the first or
    last code of a run cannot be told from a longer dwell.
    """
    return rising_run(*plateaus(t, i, tolerance, min_duration))


def rising_run(levels, ends):
    """plateau_count's run length, from the levels and ends that plateaus() gives."""
    levels, ends = np.asarray(levels, dtype=float), np.asarray(ends, dtype=float)
    if levels.size == 0 or levels.shape != ends.shape:
        raise MeasureError("plateau levels and ends do not match")

    longest = 1
    for first in range(levels.size - 1):
        step = levels[first + 1] - levels[first]
        if step <= 0:
            continue
        dwell = ends[first + 1] - ends[first]
        last = first + 1
        while last + 1 < levels.size:
            rise = levels[last + 1] - levels[last]
            pitch = ends[last] - ends[last - 1]
            if not (0.5 * step <= rise <= 1.5 * step and 0.75 * dwell <= pitch <= 1.25 * dwell):
                break
            last += 1
        longest = max(longest, last - first + 1)
    return longest


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], trapezoids on the simulator's own points."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    t, y = t[inside], y[inside]
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def state_ratios(t, cap, celsius, start, stop):
    """A section's state over its mean in [start, stop], from its cap-node voltage.

    The state is I_g exp((V_BB - V_n)/Vt), so its ratio to the quiescent state
    needs neither I_g nor V_BB. The quiescent state is the time average of the
    state over whole periods of the tone, because the tone adds to the state,
    not to the voltage.
    """
    thermal = IDEALITY * BOLTZMANN * (celsius + 273.15) / CHARGE
    reference = np.median(cap)
    state = np.exp((reference - cap) / thermal)
    return state / window_mean(t, state, start, stop)


def read_wrdata(path, columns, complex_values=False):
    """Read an ngspice wrdata file of `columns` vectors, each written with its own scale column.

    Returns the scale and an array of shape (columns, points), complex when
    complex_values is set (scale, real, imaginary per vector).
    """
    columns = _count("columns", columns, 1)
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_values else 2
    expected = width * columns

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != expected:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {expected}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number") from error
    if not rows:
        raise MeasureError(f"{path}: empty")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    scale = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(data[:, k * width], scale):
            raise MeasureError(f"{path}: scale of vector {k + 1} differs from the first")
    if complex_values:
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        values = data[:, 1::2]
    return scale, values.T.copy()


def node_capacitance(freqs, admittances):
    """Capacitance of a node from its admittance at two or more frequencies.

    w Im Y = C w^2 - b, where b is what an integrator loop left on the node feeds back as 1/w, so a
    least-squares line of w Im Y against w^2 removes it.
    """
    freqs = _array("freqs", freqs)
    try:
        admittances = np.asarray(admittances, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError("admittances are not numeric") from error
    if admittances.shape != freqs.shape:
        raise MeasureError(f"{freqs.size} frequencies and {admittances.size} admittances")
    if not np.all(np.isfinite(admittances)):
        raise MeasureError("admittances hold non-finite values")
    if np.any(freqs <= 0) or np.unique(freqs).size < 2:
        raise MeasureError("at least two different positive frequencies are needed")
    omega = 2 * np.pi * freqs
    capacitance = float(np.polyfit(omega**2, admittances.imag * omega, 1)[0])
    if capacitance <= 0:
        raise MeasureError(f"node capacitance of {capacitance:g} F is not positive")
    return capacitance


def emission_voltage(vbe, ic, at):
    """n Vt of a junction: d Vbe / d ln Ic at the current `at`, from a swept Ic-Vbe record."""
    vbe = _array("vbe", vbe)
    ic = _array("ic", ic)
    at = _positive("at", at)
    if vbe.size != ic.size:
        raise MeasureError(f"vbe has {vbe.size} points and ic has {ic.size}")
    if vbe.size < 5:
        raise MeasureError("too few points for a slope")
    if np.any(np.diff(vbe) <= 0):
        raise MeasureError("vbe is not sorted ascending")
    if np.any(ic <= 0) or np.any(np.diff(ic) <= 0):
        raise MeasureError("ic must be positive and rise with vbe")
    if not ic[0] < at < ic[-1]:
        raise MeasureError(f"{at:g} A is outside the sweep {ic[0]:g} to {ic[-1]:g} A")
    log_ic = np.log(ic)
    k = int(np.searchsorted(ic, at))
    window = slice(max(k - 2, 0), min(k + 2, ic.size))
    slope = np.polyfit(vbe[window], log_ic[window], 1)[0]
    return float(1 / slope)
