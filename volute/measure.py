"""Edge, jitter, phase, spur, duty, quadrature and power measurements on simulated waveforms."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or array that cannot be measured."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = lines[0]
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path}:{number}: {len(row)} columns where the header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: not numeric ({error})") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale {names[0]} runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError("time and value arrays differ in shape")
    if t.size < 2:
        raise WaveformError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds nan or inf")
    return t, v


# EDGES

def crossings(t, v, level=0.0, edge="rise", hysteresis=None):
    """Times at which v crosses level, by linear interpolation between samples.

    An edge counts once the signal has left a band of width hysteresis around level on
    the far side, so noise that crosses the level several times in one edge gives one
    time, that of the first crossing after the signal left the band on the near side.
    hysteresis defaults to a tenth of the signal's peak-to-peak range; 0 counts every crossing.
    """
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis is None:
        hysteresis = 0.1 * float(np.ptp(v))
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")

    # Distance above the level in the sense of the edge, and the side of the band
    x = (v - level) if edge == "rise" else (level - v)
    half = hysteresis / 2
    zone = np.where(x < -half, -1, np.where(x > half, 1, 0)) if half > 0 else np.where(x > 0, 1, -1)
    outside = np.nonzero(zone)[0]
    sides = zone[outside]
    leaves = np.nonzero((sides[:-1] == -1) & (sides[1:] == 1))[0]

    times = np.empty(leaves.size)
    for number, index in enumerate(leaves):
        start, stop = outside[index], outside[index + 1]
        segment = x[start:stop + 1]
        k = start + np.nonzero((segment[:-1] <= 0) & (segment[1:] > 0))[0][0]
        fraction = -x[k] / (x[k + 1] - x[k])
        times[number] = t[k] + fraction * (t[k + 1] - t[k])
    return times


def periods(t, v, level=0.0, edge="rise", hysteresis=None):
    edges = crossings(t, v, level, edge, hysteresis)
    if edges.size < 3:
        raise WaveformError(f"only {edges.size} {edge} crossings of {level}")
    return np.diff(edges)


def period_jitter_rms(t, v, level=0.0, edge="rise", hysteresis=None):
    """RMS deviation of the periods from their mean."""
    return float(np.std(periods(t, v, level, edge, hysteresis)))


# PHASE BETWEEN TWO EDGE TRAINS

def edge_offsets(reference, feedback):
    """Feedback edge time less the nearest reference edge time, for each reference edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError("an edge train is empty")
    nearest = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = feedback[nearest - 1]
    after = feedback[np.minimum(nearest, feedback.size - 1)]
    pick = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    return pick - reference


def phase_error(reference, feedback):
    """Mean feedback-to-reference offset in seconds; positive when feedback lags."""
    return float(np.mean(edge_offsets(reference, feedback)))


# REFERENCE SPUR

def spur_dbc(edges, f_ref, trend=1):
    """Largest reference sideband of a clock, from its edge times.

    The time-interval error against a polynomial in the edge count (a straight line by
    default, of degree trend otherwise, which takes out a settling phase) is fitted with a
    sinusoid at f_ref, and the phase modulation index beta gives beta/2 in dBc.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 7 + trend:
        raise WaveformError(f"only {edges.size} edges for a spur")
    span = edges[-1] - edges[0]
    if span * f_ref < 2:
        raise WaveformError("edges span fewer than two reference periods")

    # Legendre terms keep the fit well conditioned at higher degrees
    count = np.arange(edges.size, dtype=float)
    x = 2 * count / count[-1] - 1
    columns = np.column_stack([
        *[np.polynomial.legendre.Legendre.basis(degree)(x) for degree in range(trend + 1)],
        np.cos(2 * np.pi * f_ref * edges),
        np.sin(2 * np.pi * f_ref * edges),
    ])
    solution, *_ = np.linalg.lstsq(columns, edges, rcond=None)
    period = span / count[-1]
    amplitude = np.hypot(solution[-2], solution[-1])
    beta = 2 * np.pi * amplitude / period
    if beta <= 0:
        return -300.0
    return float(20 * np.log10(beta / 2))


def tone_amplitude(t, v, frequency, start=None, cycles=None):
    """Amplitude of the component of v at frequency, over whole periods from start.

    start defaults to the first sample and cycles to every whole period after it. The product
    with the tone is integrated over every time point, because a fixed sampling grid catches
    or misses narrow edges (a pump's ripple) by chance.
    """
    t, v = _check(t, v)
    start = t[0] if start is None else start
    if cycles is None:
        cycles = int((t[-1] - start) * frequency)
    stop = start + cycles / frequency
    if cycles < 1 or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise WaveformError("the waveform does not span the tone's window")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, min(stop, t[-1])])
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * (grid - start)
    span = grid[-1] - grid[0]
    return float(2 * np.hypot(np.trapezoid(samples * np.cos(phase), grid) / span,
                              np.trapezoid(samples * np.sin(phase), grid) / span))


# DUTY CYCLE AND QUADRATURE

def duty_cycle(t, positive, negative=None):
    """Share of each period for which positive is above negative (or above zero)."""
    t, positive = _check(t, positive)
    difference = positive if negative is None else positive - _check(t, negative)[1]
    rises = crossings(t, difference, 0.0, "rise")
    falls = crossings(t, difference, 0.0, "fall")
    if rises.size < 2 or falls.size < 1:
        raise WaveformError("too few edges for a duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveformError("edges do not alternate")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def _spacing_deg(first, second, period):
    following = np.searchsorted(second, first, side="right")
    keep = following < second.size
    delay = second[following[keep]] - first[keep]
    return float(np.mean(delay) / period * 360.0)


def iq_spacing(t, i_p, i_n, q_p, q_n):
    """Error of the I-to-Q spacing from 90 degrees, on rising and on falling edges.

    Returns (rising_error_deg, falling_error_deg). Positive means Q lags by more than 90 degrees.
    """
    t, i_p = _check(t, i_p)
    i = i_p - _check(t, i_n)[1]
    q = _check(t, q_p)[1] - _check(t, q_n)[1]
    i_rise, i_fall = crossings(t, i, 0.0, "rise"), crossings(t, i, 0.0, "fall")
    q_rise, q_fall = crossings(t, q, 0.0, "rise"), crossings(t, q, 0.0, "fall")
    if min(i_rise.size, i_fall.size, q_rise.size, q_fall.size) < 3:
        raise WaveformError("too few edges for a quadrature spacing")
    period = float(np.mean(np.diff(i_rise)))
    rising = _spacing_deg(i_rise, q_rise, period) - 90.0
    falling = _spacing_deg(i_fall, q_fall, period) - 90.0
    return rising, falling


# WORST VALUES

def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def worst_duty_error(duties):
    """Largest distance of a duty cycle from one half, in percent."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0:
        raise WaveformError("no duty cycles to pick from")
    return float(np.max(np.abs(duties - 0.5)) * 100.0)


# SUPPLY POWER

def average_power(t, supplies, start=None, stop=None):
    """Mean power drawn from the supplies over [start, stop].

    supplies is a list of (voltage, current) array pairs, current positive out of the supply.
    """
    t = np.asarray(t, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveformError("fewer than two samples in the power window")
    total = np.zeros(np.count_nonzero(window))
    for voltage, current in supplies:
        _, voltage = _check(t, voltage)
        _, current = _check(t, current)
        total += voltage[window] * current[window]
    span = t[window][-1] - t[window][0]
    return float(np.trapezoid(total, t[window]) / span)
