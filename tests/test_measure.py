import numpy as np
import pytest

from volute import measure
from volute.measure import WaveformError


def square(t, period, duty, centre):
    """A +/-1 square wave whose high phase is centred at centre."""
    phase = ((t - centre) / period + 0.5) % 1.0 - 0.5
    return np.where(np.abs(phase) < duty / 2, 1.0, -1.0)


# RMS PERIOD JITTER

def test_period_jitter_of_noisy_sinusoid():
    amplitude, frequency, sigma = 0.8, 3.2e9, 0.5e-3
    samples_per_period = 32
    cycles = 8000
    step = 1 / frequency / samples_per_period
    t = np.arange(cycles * samples_per_period) * step

    # The ideal crossings fall on samples, so each crossing sees its own sample's noise.
    # sigma is kept far below the voltage step between samples, where interpolation would
    # shrink the crossing error by up to sigma over that step.
    noise = np.random.default_rng(7).normal(0.0, sigma, t.size)
    v = amplitude * np.sin(2 * np.pi * frequency * t) + noise

    expected = np.sqrt(2) * sigma / (2 * np.pi * frequency * amplitude)
    measured = measure.period_jitter_rms(t, v)
    assert measured == pytest.approx(expected, rel=0.04)


def test_period_jitter_with_noise_chatter_at_each_edge():
    amplitude, frequency = 0.8, 3.2e9
    samples_per_period = 256
    cycles = 4000
    step = 1 / frequency / samples_per_period
    t = np.arange(cycles * samples_per_period) * step

    # Noise of half the voltage step between samples crosses the level several times in
    # some edges. Interpolating between two noisy samples shrinks each crossing's error,
    # so the figure lies up to a quarter below the known answer, never above it.
    sigma = 0.5 * amplitude * 2 * np.pi / samples_per_period
    noise = np.random.default_rng(11).normal(0.0, sigma, t.size)
    v = amplitude * np.sin(2 * np.pi * frequency * t) + noise
    expected = np.sqrt(2) * sigma / (2 * np.pi * frequency * amplitude)

    assert measure.crossings(t, v, 0.0, "rise").size == cycles - 1
    assert measure.crossings(t, v, 0.0, "fall").size == cycles
    measured = measure.period_jitter_rms(t, v)
    assert 0.75 * expected < measured < 1.02 * expected
    assert measure.period_jitter_rms(t, v, hysteresis=0.0) > 5 * expected


def test_crossings_hysteresis_ignores_a_glitch_inside_the_band():
    t = np.arange(9.0)
    v = np.array([-1.0, -1.0, 0.05, -0.05, 0.05, 1.0, 1.0, -1.0, -1.0])
    assert measure.crossings(t, v, 0.0, "rise", hysteresis=0.2) == pytest.approx([1.952381], abs=1e-6)
    assert measure.crossings(t, v, 0.0, "rise", hysteresis=0.0).size == 2
    assert measure.crossings(t, v, 0.0, "fall", hysteresis=0.2) == pytest.approx([6.5])


def test_crossings_reject_negative_hysteresis():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "rise", hysteresis=-0.1)


def test_period_jitter_of_clean_sinusoid_is_zero():
    t = np.linspace(0, 20e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.1)
    assert measure.period_jitter_rms(t, v) < 1e-15


# CROSSINGS

def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 1, 1001)
    v = -np.cos(2 * np.pi * 2 * t)
    assert measure.crossings(t, v, 0.0, "rise")[0] == pytest.approx(0.125, abs=1e-5)
    assert measure.crossings(t, v, 0.0, "fall")[0] == pytest.approx(0.375, abs=1e-5)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# PHASE ERROR

def test_phase_error_sign_and_size():
    reference = np.arange(50) * 10e-9 + 1e-9
    feedback_late = reference + 12e-12
    feedback_early = reference - 7e-12
    assert measure.phase_error(reference, feedback_late) == pytest.approx(12e-12, rel=1e-6)
    assert measure.phase_error(reference, feedback_early) == pytest.approx(-7e-12, rel=1e-6)


def test_phase_error_pairs_nearest_edges_across_a_missing_edge():
    reference = np.arange(10) * 10e-9
    feedback = np.delete(reference + 3e-12, 4)
    offsets = measure.edge_offsets(reference, feedback)
    assert offsets[4] == pytest.approx(-10e-9 + 3e-12, abs=1e-15) or offsets[4] == pytest.approx(10e-9 + 3e-12, abs=1e-15)
    assert np.allclose(np.delete(offsets, 4), 3e-12)


# REFERENCE SPUR

@pytest.mark.parametrize("beta", [0.02, 0.004])
def test_spur_of_phase_modulated_clock(beta):
    f_out, f_ref = 3.2e9, 100e6
    count = np.arange(int(f_out * 300e-9))
    ideal = count / f_out
    edges = ideal + beta / (2 * np.pi * f_out) * np.sin(2 * np.pi * f_ref * ideal + 0.3)
    expected = 20 * np.log10(beta / 2)
    assert measure.spur_dbc(edges, f_ref) == pytest.approx(expected, abs=0.2)


def test_spur_with_a_settling_phase_taken_out():
    f_out, f_ref, beta = 3.2e9, 100e6, 0.004
    count = np.arange(int(f_out * 50e-9))
    ideal = count / f_out
    settling = 80e-12 * np.exp(-ideal / 40e-9)
    edges = ideal + settling + beta / (2 * np.pi * f_out) * np.sin(2 * np.pi * f_ref * ideal + 0.3)
    expected = 20 * np.log10(beta / 2)
    assert measure.spur_dbc(edges, f_ref, trend=5) == pytest.approx(expected, abs=0.3)
    assert measure.spur_dbc(edges, f_ref) > expected + 3


def test_spur_needs_two_reference_periods():
    edges = np.arange(40) / 3.2e9
    with pytest.raises(WaveformError):
        measure.spur_dbc(edges, 100e6)


def test_tone_amplitude_on_uneven_steps():
    t = np.sort(np.random.default_rng(3).uniform(0, 300e-9, 20000))
    v = 0.6 + 2e-3 * np.sin(2 * np.pi * 100e6 * t + 1.0) + 5e-3 * np.sin(2 * np.pi * 200e6 * t)
    assert measure.tone_amplitude(t, v, 100e6) == pytest.approx(2e-3, rel=0.02)
    assert measure.tone_amplitude(t, v, 200e6) == pytest.approx(5e-3, rel=0.02)


def test_tone_amplitude_over_a_window_on_uneven_steps():
    t = np.sort(np.concatenate([np.linspace(0, 300e-9, 3000), np.random.default_rng(1).uniform(0, 300e-9, 9000)]))
    v = 0.6 + 1e-4 * np.sin(2 * np.pi * 100e6 * t + 0.3)
    assert measure.tone_amplitude(t, v, 100e6, 0.0, 30) == pytest.approx(1e-4, rel=0.02)


def test_tone_amplitude_of_narrow_pulses_does_not_depend_on_the_window_phase():
    # 50 ps pulses every reference period, sampled on 1 ps steps
    t = np.arange(0, 400e-9, 1e-12)
    v = np.where((t % (1 / 100e6)) < 50e-12, 1e-3, 0.0)
    expected = 2e-3 * abs(np.sin(np.pi * 100e6 * 50e-12)) / np.pi
    for start in (0.0, 7e-12, 13e-12, 3.31e-9):
        assert measure.tone_amplitude(t, v, 100e6, start, 30) == pytest.approx(expected, rel=0.01)


def test_tone_window_outside_the_waveform_fails():
    t = np.linspace(0, 100e-9, 1000)
    with pytest.raises(measure.WaveformError):
        measure.tone_amplitude(t, np.zeros_like(t), 100e6, 0.0, 30)


# DUTY CYCLE AND QUADRATURE

def test_duty_cycle_of_square_wave():
    period = 1 / 3.2e9
    t = np.linspace(0, 40 * period, 400001)
    assert measure.duty_cycle(t, square(t, period, 0.51, 0.0)) == pytest.approx(0.51, abs=1e-3)
    assert measure.duty_cycle(t, square(t, period, 0.46, 0.0)) == pytest.approx(0.46, abs=1e-3)


def test_duty_cycle_of_differential_pair():
    period = 1 / 3.2e9
    t = np.linspace(0, 40 * period, 400001)
    wave = square(t, period, 0.53, 0.0)
    assert measure.duty_cycle(t, 1.2 + 0.1 * wave, 1.2 - 0.1 * wave) == pytest.approx(0.53, abs=1e-3)
    assert measure.duty_cycle(t, 1.2 - 0.1 * wave, 1.2 + 0.1 * wave) == pytest.approx(0.47, abs=1e-3)


def test_iq_spacing_splits_duty_error_between_edges():
    period = 1 / 3.2e9
    t = np.linspace(0, 40 * period, 800001)
    i = square(t, period, 0.51, 0.0)
    q = square(t, period, 0.49, period / 4)
    rising, falling = measure.iq_spacing(t, i, -i, q, -q)
    assert rising == pytest.approx(3.6, abs=0.05)
    assert falling == pytest.approx(-3.6, abs=0.05)


def test_iq_spacing_sign_follows_q_delay():
    period = 1 / 3.2e9
    t = np.linspace(0, 40 * period, 800001)
    i = square(t, period, 0.5, 0.0)
    q = square(t, period, 0.5, period / 4 + period * 2 / 360)
    rising, falling = measure.iq_spacing(t, i, -i, q, -q)
    assert rising == pytest.approx(2.0, abs=0.05)
    assert falling == pytest.approx(2.0, abs=0.05)


# WORST VALUES

@pytest.mark.parametrize("values, worst", [
    ([3.6, -1.0], 3.6),
    ([-1.0, 3.6], 3.6),
    ([-3.6, 1.0], -3.6),
    ([1.0, -3.6], -3.6),
])
def test_worst_magnitude_in_both_orders(values, worst):
    assert measure.worst_magnitude(values) == worst


@pytest.mark.parametrize("duties", [[0.515, 0.49], [0.49, 0.515]])
def test_worst_duty_error_in_both_orders(duties):
    assert measure.worst_duty_error(duties) == pytest.approx(1.5)


# POWER

def test_average_power_of_two_supplies():
    t = np.linspace(0, 10e-9, 1001)
    vcc = np.full_like(t, 2.5)
    icc = 20e-3 + 5e-3 * np.sin(2 * np.pi * 1e9 * t)
    vdd = np.full_like(t, 1.2)
    idd = np.full_like(t, 3e-3)
    power = measure.average_power(t, [(vcc, icc), (vdd, idd)])
    assert power == pytest.approx(2.5 * 20e-3 + 1.2 * 3e-3, rel=1e-3)


def test_average_power_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    power = measure.average_power(t, [(np.ones_like(t), current)], start=6e-9, stop=9e-9)
    assert power == pytest.approx(3e-3, rel=1e-6)


# BAD INPUT

def test_missing_waveform_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_empty_waveform_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        measure.read_wrdata(path)


def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(out)\n0 1.0\n1e-9 ab%c\n2e-9 1.2\n")
    with pytest.raises(WaveformError, match="not numeric"):
        measure.read_wrdata(path)


def test_ragged_waveform_file(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("time v(out)\n0 1.0\n1e-9\n2e-9 1.2\n")
    with pytest.raises(WaveformError, match="columns"):
        measure.read_wrdata(path)


def test_waveform_file_round_trip():
    data = measure.read_wrdata("tests/cases/wrdata_small.txt")
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["v(fb)"][2] == pytest.approx(1.2)


def test_mismatched_arrays_fail():
    with pytest.raises(WaveformError):
        measure.duty_cycle(np.arange(10.0), np.arange(9.0))
