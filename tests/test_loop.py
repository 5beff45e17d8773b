import numpy as np
import pytest

from volute import loop
from volute.loop import Loop
from volute.params import ParameterError, Parameters


def second_order(zeta, fn=1e6, delay=0.0):
    """Type-II second-order loop (no ripple capacitor) with the given damping and natural frequency."""
    n, f_ref, icp, kvco = 32, 100e6, 100e-6, 0.8e9
    wn = 2 * np.pi * fn
    c1 = icp * kvco / (n * wn**2)
    r = 2 * zeta / (c1 * wn)
    return Loop(icp, r, c1, 0.0, kvco, n, f_ref, delay)


# KNOWN ANSWERS

def test_bandwidth_of_second_order_loop():
    assert loop.bandwidth(second_order(0.707)) == pytest.approx(2.058e6, rel=2e-3)


@pytest.mark.parametrize("zeta", [0.5, 1.0, 2.0])
def test_bandwidth_follows_closed_form(zeta):
    a = 1 + 2 * zeta**2
    expected = 1e6 * np.sqrt(a + np.sqrt(a**2 + 1))
    assert loop.bandwidth(second_order(zeta)) == pytest.approx(expected, rel=2e-3)


def test_phase_margin_of_second_order_loop():
    zeta = 0.707
    ratio = np.sqrt(2 * zeta**2 + np.sqrt(4 * zeta**4 + 1))
    expected = np.degrees(np.arctan(2 * zeta * ratio))
    model = second_order(zeta)
    assert loop.crossover(model) == pytest.approx(1e6 * ratio, rel=2e-3)
    assert loop.phase_margin(model) == pytest.approx(expected, abs=0.05)


def test_sampling_delay_costs_phase_only():
    plain = second_order(0.707)
    delayed = second_order(0.707, delay=5e-9)
    fc = loop.crossover(plain)
    assert loop.crossover(delayed) == pytest.approx(fc, rel=1e-6)
    assert loop.phase_margin(plain) - loop.phase_margin(delayed) == pytest.approx(360 * fc * 5e-9, abs=0.05)


def test_default_delay_is_half_a_reference_period():
    model = Loop(70e-6, 10e3, 28e-12, 0.9e-12, 0.8e9, 32, 100e6)
    assert model.sampling_delay == pytest.approx(5e-9)


def test_step_response_of_second_order_loop():
    zeta, fn = 0.707, 1e6
    model = second_order(zeta, fn)
    time, offset = loop.step_response(model, 0.2e-9, 3e-6)

    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta**2)
    error = np.exp(-zeta * wn * time) * (np.cos(wd * time) - zeta * wn / wd * np.sin(wd * time))
    expected = 0.2e-9 * (1 - error)
    assert np.max(np.abs(offset - expected)) < 0.01 * 0.2e-9


def test_step_response_settles_to_the_step_with_ripple_capacitor():
    model = Loop(70e-6, 10e3, 28e-12, 0.9e-12, 0.8e9, 32, 100e6)
    time, offset = loop.step_response(model, 0.2e-9, 4e-6)
    assert offset[-1] == pytest.approx(0.2e-9, rel=0.01)
    assert np.max(offset) > 0.2e-9


# PLANNED LOOP

def test_first_plan_exceeds_six_megahertz():
    model = Loop(100e-6, 10e3, 28e-12, 0.9e-12, 0.25 * 3.2e9, 32, 100e6)
    assert loop.crossover(model) == pytest.approx(3.8e6, rel=0.01)
    assert loop.phase_margin(model) == pytest.approx(62.9, abs=0.2)
    assert loop.bandwidth(model) == pytest.approx(6.36e6, rel=0.01)


def test_fixed_plan_stays_inside_limits_over_spread():
    bandwidths, margins = [], []
    for kvco_share in (0.8, 1.0, 1.2):
        for current_share in (0.95, 1.0, 1.05):
            for cap_share in (0.9, 1.0, 1.1):
                model = Loop(70e-6 * current_share, 10e3, 28e-12 * cap_share, 0.9e-12 * cap_share,
                             0.25 * kvco_share * 3.2e9, 32, 100e6)
                bandwidths.append(loop.bandwidth(model))
                margins.append(loop.phase_margin(model))
    assert min(bandwidths) > 3e6
    assert max(bandwidths) < 6e6
    assert min(margins) > 55


def test_bandwidth_is_the_same_at_every_divide_ratio():
    values = [loop.bandwidth(Loop(70e-6, 10e3, 28e-12, 0.9e-12, 0.25 * n * 100e6, n, 100e6)) for n in (24, 28, 32)]
    assert max(values) / min(values) == pytest.approx(1.0, abs=1e-9)


# PUMP CODE

def test_pump_current_codes():
    assert loop.pump_current(0) == pytest.approx(40e-6)
    assert loop.pump_current(5) == pytest.approx(70e-6)
    assert loop.pump_current(15) == pytest.approx(130e-6)
    with pytest.raises(ValueError):
        loop.pump_current(16)


# Bandwidth holds where Icp times Kvco/f holds: 70 uA at 0.25/V is 87.5 uA (code 8) at
# 0.20/V and 58.3 uA (code 3) at 0.30/V.
@pytest.mark.parametrize("kvco_over_f, code", [(0.25, 5), (0.20, 8), (0.30, 3)])
def test_pump_code_recentres_bandwidth(kvco_over_f, code):
    chosen = loop.choose_pump_code(kvco_over_f, 100e6, 10e3, 28e-12, 0.9e-12)
    assert chosen == code


# PARAMETER FILE

def planned(kvco_over_f=lambda band: 0.25, **changes):
    values = dict(
        f_ref=100e6, window=(0.30, 0.85), vmid=0.575, monitor=(0.45, 0.70),
        bands=tuple((4.8e9 / (1 + 0.04 * band), kvco_over_f(band)) for band in range(32)),
        ctr_step=0.0025, icp=tuple((40e-6 + 6e-6 * code, 40e-6 + 6e-6 * code) for code in range(16)),
        filter=(10e3, 28e-12, 0.9e-12), pfd_reset=150e-12, delay_pfd=0.0, delay_div=0.0)
    values.update(changes)
    return Parameters(**values)


def test_reaching_bands_of_a_known_table():
    table = [4.8e9 / (1 + 0.04 * band) for band in range(32)]
    found = loop.reaching_bands(table, [0.25] * 32, 3.2e9, 0.575, (0.30, 0.85))
    assert sorted(found) == [11, 12, 13, 14, 15]
    assert found[12] == pytest.approx(0.575 + np.log(3.2e9 / table[12]) / 0.25)


def test_loop_from_parameters_takes_the_reset_code_and_every_delay():
    icp = tuple((60e-6 + code * 1e-6, 80e-6 + code * 1e-6) for code in range(16))
    parameters = planned(icp=icp, delay_pfd=0.3e-9, delay_div=0.5e-9)
    model = loop.from_parameters(parameters, 12, 28)
    assert model.icp == pytest.approx(70e-6 + loop.RESET_CODE * 1e-6)
    assert model.kvco == pytest.approx(0.25 * 28 * 100e6)
    assert model.sampling_delay == pytest.approx(5.8e-9)
    assert (model.r, model.c1, model.c2) == (10e3, 28e-12, 0.9e-12)


def test_rows_of_the_planned_loop_match_the_planned_figures():
    figures = loop.rows(planned())
    reference = Loop(loop.pump_current(loop.RESET_CODE), 10e3, 28e-12, 0.9e-12, 0.25 * 3.2e9, 32, 100e6)
    assert figures["bw_min_mhz"] == pytest.approx(loop.bandwidth(reference) / 1e6, rel=1e-6)
    assert figures["bw_max_mhz"] == pytest.approx(figures["bw_min_mhz"], rel=1e-6)
    assert figures["pm_min_deg"] == pytest.approx(loop.phase_margin(reference), abs=1e-6)


@pytest.mark.parametrize("slope", [lambda band: 0.20 + 0.004 * band, lambda band: 0.324 - 0.004 * band])
def test_rows_take_the_worst_band_in_either_order(slope):
    parameters = planned(kvco_over_f=slope)
    points = loop.operating_points(parameters)
    bandwidths = [point[3] for point in points]
    margins = [point[4] for point in points]
    figures = loop.rows(parameters)
    assert len({point[1] for point in points}) > 3
    assert figures["bw_min_mhz"] == pytest.approx(min(bandwidths) / 1e6)
    assert figures["bw_max_mhz"] == pytest.approx(max(bandwidths) / 1e6)
    assert figures["pm_min_deg"] == pytest.approx(min(margins))
    assert figures["bw_max_mhz"] > 1.05 * figures["bw_min_mhz"]


def test_rows_fail_when_no_band_reaches_a_ratio():
    slow = planned(bands=tuple((2.0e9, 0.25) for _ in range(32)))
    with pytest.raises(ValueError, match="N = 24"):
        loop.rows(slow)


def test_rows_from_a_missing_file_fail(tmp_path):
    with pytest.raises(ParameterError):
        loop.rows_from_file(tmp_path / "none.params")
