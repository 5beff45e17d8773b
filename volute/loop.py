"""Linear model of the charge-pump loop: open-loop gain, jitter transfer, phase margin, step response."""

from dataclasses import dataclass

import numpy as np

from volute import params as parameter_file

PUMP_CODES = range(16)
RESET_CODE = 4       # ICP reset value, chosen from the measured Kvco/f of the extracted ring
RATIOS = (24, 28, 32)


def pump_current(code):
    """Pump current of a 4-bit code, 40 uA plus 6 uA a step."""
    if code not in PUMP_CODES:
        raise ValueError(f"pump code {code} is outside 0 to 15")
    return 40e-6 + 6e-6 * code


@dataclass(frozen=True)
class Loop:
    icp: float      # pump current, A
    r: float        # filter resistor, Ohm
    c1: float       # filter zero capacitor, F
    c2: float       # filter ripple capacitor, F
    kvco: float     # oscillator gain, Hz/V
    n: int          # divide ratio
    f_ref: float    # reference frequency, Hz
    delay: float | None = None   # sampling delay, s; half a reference period if None

    @property
    def sampling_delay(self):
        return 0.5 / self.f_ref if self.delay is None else self.delay

    def impedance(self, s):
        """Filter impedance from vctrl to ground."""
        series = self.r + 1 / (s * self.c1)
        if self.c2 == 0:
            return series
        return series / (1 + s * self.c2 * series)

    def open_loop(self, f):
        """G(j 2 pi f) = Icp Z Kvco / (N s), with the sampling delay."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.impedance(s) * self.kvco / (self.n * s) * np.exp(-s * self.sampling_delay)

    def jitter_transfer(self, f):
        """G / (1 + G), normalised to one at low frequency."""
        gain = self.open_loop(f)
        return gain / (1 + gain)


# FREQUENCY RESPONSE

def _grid(loop):
    return np.logspace(3, np.log10(loop.f_ref / 2), 4000)


def _refine(function, low, high, iterations=80):
    """Bisection on a sign change of function between low and high."""
    f_low = function(low)
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return np.sqrt(low * high)


def bandwidth(loop):
    """The -3 dB frequency of |G/(1+G)|: the last point where it falls through 1/sqrt(2)."""
    level = 1 / np.sqrt(2)
    grid = _grid(loop)
    excess = np.abs(loop.jitter_transfer(grid)) - level
    falling = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if falling.size == 0:
        raise ValueError("the jitter transfer never falls through -3 dB below half the reference")
    index = falling[-1]
    return float(_refine(lambda f: np.abs(loop.jitter_transfer(f)) - level, grid[index], grid[index + 1]))


def crossover(loop):
    """Frequency at which |G| falls through one."""
    grid = _grid(loop)
    excess = np.abs(loop.open_loop(grid)) - 1
    falling = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if falling.size == 0:
        raise ValueError("|G| never falls through one below half the reference")
    index = falling[0]
    return float(_refine(lambda f: np.abs(loop.open_loop(f)) - 1, grid[index], grid[index + 1]))


def phase_margin(loop):
    """Phase margin in degrees at the crossover, the sampling delay included."""
    angle = np.angle(loop.open_loop(crossover(loop)), deg=True)
    return float(180.0 + angle) if angle < 0 else float(angle - 180.0)


def peaking_db(loop):
    grid = _grid(loop)
    return float(20 * np.log10(np.max(np.abs(loop.jitter_transfer(grid)))))


# STEP RESPONSE

def step_response(loop, step, stop, steps_per_period=400):
    """Feedback edge offset after a step of the reference edges by step seconds.

    The pump is taken as its average over a reference period, delayed by the
    sampling delay. Returns (time, offset), both in seconds.
    """
    period = 1 / loop.f_ref
    dt = period / steps_per_period
    count = int(np.ceil(stop / dt)) + 1
    lag = int(round(loop.sampling_delay / dt))
    gain = loop.kvco / (loop.n * loop.f_ref)

    time = np.arange(count) * dt
    offset = np.zeros(count)
    error = np.zeros(count)
    v1 = 0.0     # voltage on c1
    vc = 0.0     # vctrl
    x = 0.0      # feedback edge offset

    for k in range(count - 1):
        error[k] = x - step
        current = loop.icp * (error[k - lag] if k >= lag else 0.0) / period

        previous = vc
        if loop.c2 == 0:
            v1 += current * dt / loop.c1
            vc = v1 + current * loop.r
        else:
            # Exact for a current held over the step: the charge grows by i dt and
            # the drop across R relaxes with the series time constant.
            shared = loop.c1 + loop.c2
            tau = loop.r * loop.c1 * loop.c2 / shared
            charge = loop.c1 * v1 + loop.c2 * vc + current * dt
            settled = current * tau / loop.c2
            drop = settled + (vc - v1 - settled) * np.exp(-dt / tau)
            v1 = (charge - loop.c2 * drop) / shared
            vc = v1 + drop

        x -= gain * 0.5 * (vc + previous) * dt
        offset[k + 1] = x
    return time, offset


# PUMP SETTING

def choose_pump_code(kvco_over_f, f_ref, r, c1, c2, n=32, target=4.2e6):
    """Pump code whose bandwidth lies nearest the target, from the measured Kvco/f.

    Kvco/N is (Kvco/f) times f_ref at every N, so n only fixes the carrier.
    """
    best = None
    for code in PUMP_CODES:
        loop = Loop(pump_current(code), r, c1, c2, kvco_over_f * n * f_ref, n, f_ref)
        distance = abs(np.log(bandwidth(loop) / target))
        if best is None or distance < best[0]:
            best = (distance, code)
    return best[1]


# PARAMETER FILE

def reaching_bands(f_mid, kvco_over_f, target, vmid, window):
    """Bands that reach the target with vctrl inside the window, each with that vctrl.

    The ring follows f = f_mid exp(Kvco/f (vctrl - vmid)).
    """
    found = {}
    for band, (frequency, slope) in enumerate(zip(f_mid, kvco_over_f)):
        vctrl = vmid + np.log(target / frequency) / slope
        if window[0] <= vctrl <= window[1]:
            found[band] = float(vctrl)
    return found


def from_parameters(parameters, band, n, code=RESET_CODE):
    """The loop at one band and ratio: the code's mean of up and down current, the measured
    filter, Kvco at the output frequency, and half a reference period plus the PFD and
    divider delays."""
    up, down = parameters.icp[code]
    r, c1, c2 = parameters.filter
    delay = 0.5 / parameters.f_ref + parameters.delay_pfd + parameters.delay_div
    kvco = parameters.kvco_over_f(band) * n * parameters.f_ref
    return Loop((up + down) / 2, r, c1, c2, kvco, n, parameters.f_ref, delay)


def operating_points(parameters, ratios=RATIOS, code=RESET_CODE):
    """(n, band, vctrl, bandwidth, phase margin) for every ratio and every band that reaches it."""
    f_mid = [band[0] for band in parameters.bands]
    slopes = [band[1] for band in parameters.bands]
    points = []
    for n in ratios:
        found = reaching_bands(f_mid, slopes, n * parameters.f_ref, parameters.vmid, parameters.window)
        if not found:
            raise ValueError(f"no band reaches N = {n} inside the window")
        for band, vctrl in sorted(found.items()):
            model = from_parameters(parameters, band, n, code)
            points.append((n, band, vctrl, bandwidth(model), phase_margin(model)))
    return points


def rows(parameters, ratios=RATIOS, code=RESET_CODE):
    """Least and greatest bandwidth and least phase margin over the operating points."""
    points = operating_points(parameters, ratios, code)
    return {
        "bw_min_mhz": min(point[3] for point in points) / 1e6,
        "bw_max_mhz": max(point[3] for point in points) / 1e6,
        "pm_min_deg": min(point[4] for point in points),
    }


def rows_from_file(path, ratios=RATIOS, code=RESET_CODE):
    return rows(parameter_file.read(path), ratios, code)
