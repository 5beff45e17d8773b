import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from volute import jitter
from volute.loop import Loop

SPEC = importlib.util.spec_from_file_location("jitter_bench", Path(__file__).resolve().parents[1] / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

F0 = 3.2e9
BAND = (10e3, 50e6)


def loop_at(kvco=0.25 * F0, delay=None):
    return Loop(70e-6, 10e3, 28e-12, 0.9e-12, kvco, 32, 100e6, delay)


# INTEGRATION

def test_flat_phase_noise_gives_known_jitter():
    grid = jitter.band_grid(BAND)
    level = 10 ** (-110 / 10)                   # L of -110 dBc/Hz
    s_phi = np.full(grid.size, 2 * level)
    expected = math.sqrt(2 * level * (BAND[1] - BAND[0])) / (2 * math.pi * F0)
    assert jitter.rms_jitter(grid, s_phi, F0, BAND) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(1.5728e-12, rel=1e-4)


def test_one_over_f_squared_noise_integrates_in_closed_form():
    grid = jitter.band_grid(BAND, 400)
    s_phi = 1e3 / grid ** 2
    expected = math.sqrt(1e3 * (1 / BAND[0] - 1 / BAND[1])) / (2 * math.pi * F0)
    assert jitter.rms_jitter(grid, s_phi, F0, BAND) == pytest.approx(expected, rel=1e-3)


def test_band_outside_the_spectrum_fails():
    grid = np.logspace(5, 7, 50)
    with pytest.raises(jitter.BudgetError):
        jitter.rms_jitter(grid, np.ones(50), F0, BAND)


def test_ssb_is_half_the_phase_density():
    assert jitter.ssb_dbc(2e-11) == pytest.approx(-110.0)


def test_parts_add_as_root_sum_square():
    assert jitter.total([0.3, 0.4]) == pytest.approx(0.5)
    assert jitter.total([0.4, 0.3]) == pytest.approx(0.5)
    with pytest.raises(jitter.BudgetError):
        jitter.total([0.3, -0.4])


def test_integrated_density_of_a_flat_density():
    f = np.logspace(6, 9, 16)
    assert jitter.integrated_density(f, np.full(16, 1e-18)) == pytest.approx(1e-18 * (1e9 - 1e6), rel=1e-6)


# RING PHASE NOISE

def test_white_noise_and_isf_give_hajimiri_closed_form():
    q_max, noise, offset = 50e-15, 1e-22, 1e6
    phases = 2 * np.pi * np.arange(720) / 720
    gamma = 0.8 * np.cos(phases)
    s_phi = jitter.ring_phase_noise([offset], gamma / q_max, [0.0, np.pi], [noise, noise], [0.0, 0.0], 1)
    gamma_rms = 0.8 / math.sqrt(2)
    expected_l = gamma_rms ** 2 * noise / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)
    assert s_phi[0] / 2 == pytest.approx(expected_l, rel=1e-9)


def test_flicker_upconverts_through_the_isf_mean():
    q_max, coefficient, offset = 50e-15, 1e-16, 1e4
    phases = 2 * np.pi * np.arange(720) / 720
    gamma = 0.3 + 0.8 * np.cos(phases)
    s_phi = jitter.ring_phase_noise([offset], gamma / q_max, [0.0], [0.0], [coefficient], 1)
    c0 = 2 * 0.3
    expected_l = c0 ** 2 * (coefficient / offset) / (8 * q_max ** 2 * (2 * math.pi * offset) ** 2)
    assert s_phi[0] / 2 == pytest.approx(expected_l, rel=1e-9)


def test_noise_at_the_sensitive_phase_counts_more():
    phases = 2 * np.pi * np.arange(360) / 360
    isf = np.where(np.abs(np.mod(phases + np.pi, 2 * np.pi) - np.pi) < 0.3, 1.0, 0.0)
    at_edge = jitter.ring_phase_noise([1e6], isf, [0.0, np.pi], [1.0, 0.0], [0.0, 0.0], 1)
    away = jitter.ring_phase_noise([1e6], isf, [0.0, np.pi], [0.0, 1.0], [0.0, 0.0], 1)
    assert at_edge[0] > 5 * away[0]


def test_nodes_add_their_noise():
    isf = np.cos(2 * np.pi * np.arange(90) / 90)
    one = jitter.ring_phase_noise([1e6], isf, [0.0], [1e-22], [0.0], 1)
    eight = jitter.ring_phase_noise([1e6], isf, [0.0], [1e-22], [0.0], 8)
    assert eight[0] == pytest.approx(8 * one[0])


def test_negative_noise_fails():
    with pytest.raises(jitter.BudgetError):
        jitter.ring_phase_noise([1e6], np.ones(8), [0.0], [-1e-22], [0.0], 1)


def test_cycle_mean_weighs_uneven_samples():
    phases = np.concatenate([np.linspace(0, np.pi, 200, endpoint=False),
                             np.linspace(np.pi, 2 * np.pi, 20, endpoint=False)])
    assert jitter.cycle_mean(phases, np.cos(phases) ** 2) == pytest.approx(0.5, rel=1e-2)


# SOURCES

def test_vctrl_noise_to_phase():
    assert jitter.vctrl_noise_to_phase([1e6], [1e-16], 1e9)[0] == pytest.approx(1e-10)


def test_pump_noise_to_time_and_duty():
    assert jitter.current_noise_to_time(1e-24, 70e-6, 100e6) == pytest.approx(1e-24 / 7e3 ** 2)
    assert jitter.pump_duty_average(1.0, 0.0, 200e-12, 100e6) == pytest.approx(0.02)
    assert jitter.pump_duty_average(0.0, 1.0, 200e-12, 100e6) == pytest.approx(0.98)
    with pytest.raises(jitter.BudgetError):
        jitter.pump_duty_average(1.0, 0.0, 20e-9, 100e6)


def test_edge_jitter_density_integrates_to_its_variance():
    sigma, f_ref = 50e-15, 100e6
    assert jitter.edge_jitter_to_time(sigma, f_ref) * f_ref / 2 == pytest.approx(sigma ** 2)
    assert jitter.time_to_phase(1.0, F0) == pytest.approx((2 * math.pi * F0) ** 2)


# LOOP SHAPING

def test_ring_source_is_high_passed_and_reference_source_low_passed():
    model = loop_at()
    low, high = np.array([1e3]), np.array([200e6])
    assert jitter.ring_shaping(model, low)[0] < 1e-4
    assert jitter.reference_shaping(model, low)[0] == pytest.approx(1.0, rel=1e-3)
    assert jitter.ring_shaping(model, high)[0] == pytest.approx(1.0, rel=0.1)
    assert jitter.reference_shaping(model, high)[0] < 0.05


def test_ring_shaping_is_one_over_one_plus_open_loop():
    model = loop_at(delay=5e-9)
    f = np.logspace(4, 7.5, 20)
    assert np.allclose(jitter.ring_shaping(model, f), np.abs(1 / (1 + model.open_loop(f))) ** 2)


def test_a_higher_gain_suppresses_more_ring_noise_in_band():
    f = np.array([100e3])
    assert jitter.ring_shaping(loop_at(0.3 * F0), f)[0] < jitter.ring_shaping(loop_at(0.2 * F0), f)[0]


# IMPULSE SENSITIVITY

def synthetic_crossings(period, kicks, steps, stop, drift=2e-4):
    kinds = []
    for kind in range(8):
        offset = kind * period / 8
        times = np.arange(offset + 0.3e-9, stop, period)
        times = times + drift * (times / stop) ** 2 * period
        for kick, step in zip(kicks, steps):
            times = times + np.where(times > kick, step, 0.0)
        kinds.append(times)
    return kinds


def test_kick_steps_recover_known_steps_under_drift():
    period = 312.5e-12
    kicks = 1.2e-9 + np.arange(6) * 1.0625 * period
    steps = np.array([1.5e-12, -0.8e-12, 0.05e-12, 0.0, -1.7e-12, 0.3e-12])
    found, residual = jitter.kick_steps(synthetic_crossings(period, kicks, steps, 4e-9), kicks, period, 0.4 * period)
    assert np.allclose(found, steps, rtol=0, atol=3e-16)
    assert residual < 3e-16


def test_bench_kick_plan_covers_the_cycle_and_its_steps_are_recovered():
    period = 312.5e-12
    plan = bench.kick_plan(period)
    kicks = np.array([time for time, _ in plan])
    charges = np.array([charge for _, charge in plan])
    single = charges == bench.KICK_CHARGE
    sixteenths = np.round((kicks - kicks[0]) / period * bench.PHASES) % bench.PHASES
    assert kicks.size == bench.PHASES + bench.REPEATS
    assert sorted(sixteenths[single]) == list(range(bench.PHASES))
    assert sorted(sixteenths[~single]) == [3, 7, 11, 15]
    assert np.diff(kicks).max() < period
    steps = np.random.default_rng(3).uniform(-1.7e-12, 1.7e-12, kicks.size)
    stop = kicks[-1] + bench.ISF_TAIL * period
    found, residual = jitter.kick_steps(synthetic_crossings(period, kicks, steps, stop), kicks, period,
                                        bench.KICK_SETTLE * period)
    assert np.allclose(found, steps, rtol=0, atol=1e-15)
    assert residual < 3e-16


def test_a_delayed_edge_is_a_negative_sensitivity():
    value = jitter.sensitivity([1e-12], [2e-15], 312.5e-12)[0]
    assert value == pytest.approx(-2 * math.pi / 312.5 / 2e-15)
    assert jitter.sensitivity([-1e-12], [2e-15], 312.5e-12)[0] == pytest.approx(-value)


def test_kick_phase_after_its_reference_crossing():
    phases = jitter.kick_phases([1e-9 + 78.125e-12], [0.5e-9, 1e-9, 1.3125e-9], 312.5e-12)
    assert phases[0] == pytest.approx(np.pi / 2)


def test_kicks_closer_than_the_settling_time_fail():
    period = 312.5e-12
    kicks = np.array([1.2e-9, 1.2e-9 + 0.2 * period])
    with pytest.raises(jitter.BudgetError):
        jitter.kick_steps(synthetic_crossings(period, kicks, [0.0, 0.0], 3e-9), kicks, period, 0.4 * period)


def test_a_skipped_crossing_fails():
    period = 312.5e-12
    kicks = np.array([1.5e-9])
    kinds = synthetic_crossings(period, kicks, [0.0], 3e-9)
    kinds[3] = np.delete(kinds[3], 4)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_steps(kinds, kicks, period, 0.4 * period)


def test_fourier_fit_returns_its_series():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    values = 0.2 + np.cos(phases) - 0.5 * np.sin(3 * phases)
    coefficients = jitter.fourier_fit(phases, values, 3)
    expected = 0.2 + np.cos([0.3, 2.0]) - 0.5 * np.sin([0.9, 6.0])
    assert np.allclose(jitter.fourier_value(coefficients, [0.3, 2.0]), expected)


def test_linearity_picks_the_worst_difference_in_either_position():
    assert jitter.linearity_error([1.0, 2.0], [1.2, 2.1], 1.0) == pytest.approx(0.2)
    assert jitter.linearity_error([2.0, 1.0], [2.1, 1.2], 1.0) == pytest.approx(0.2)
    assert jitter.linearity_error([1.0, 2.0], [0.7, 2.0], 2.0) == pytest.approx(0.15)


def test_slew_of_a_sine_at_its_crossings():
    t = np.linspace(0, 2e-9, 20001)
    amplitude, frequency = 0.25, 3.2e9
    v = amplitude * np.sin(2 * np.pi * frequency * t)
    edges = np.arange(1, 12) / (2 * frequency)
    assert jitter.slew_at_crossings(t, v, edges) == pytest.approx(2 * np.pi * frequency * amplitude, rel=1e-4)


# NOISE FILES

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_r.x1.xring.r1\tvoltage-density
\t3\tonoise_r.x1.xring.r1_thermal\tvoltage-density
\t4\tonoise_q.x1.xvi.q2\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1e3
\t2e-9
\t3e-9
\t3e-9
\t4e-9
\t5e-9

 1\t1e6
\t2e-9
\t1e-9
\t1e-9
\t0
\t1e-9
"""


def test_spectra_read_and_group(tmp_path):
    path = tmp_path / "ring.raw"
    path.write_text(RAW)
    vectors = jitter.read_spectra(path)
    devices = jitter.device_densities(vectors)
    assert set(devices) == {"r.x1.xring.r1", "q.x1.xvi.q2"}
    groups = jitter.group_densities(devices, {"vi": ("xvi",), "ring": ("x1",)})
    assert np.allclose(groups["ring"], [9e-18, 1e-18])
    assert np.allclose(groups["vi"], [16e-18, 0.0])


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(jitter.BudgetError):
        jitter.read_spectra(tmp_path / "absent.raw")


def test_truncated_noise_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\t1e-9", 1)[0])
    with pytest.raises(jitter.BudgetError):
        jitter.read_spectra(path)


def test_garbled_noise_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(RAW.replace("\t4e-9", "\tfour"))
    with pytest.raises(jitter.BudgetError):
        jitter.read_spectra(path)


def test_device_outside_every_group_fails(tmp_path):
    path = tmp_path / "ring.raw"
    path.write_text(RAW)
    devices = jitter.device_densities(jitter.read_spectra(path))
    with pytest.raises(jitter.BudgetError):
        jitter.group_densities(devices, {"ring": ("xring",)})
