import numpy as np
import pytest

from volute import fit
from volute.bench import BenchError


def bank_period(band, t0=230e-12, weights=(8e-12, 19e-12, 41e-12, 87e-12, 182e-12), bend=25e-12):
    return t0 + sum(w for k, w in enumerate(weights) if (band >> k) & 1) + bend * (band / 31) ** 2


# BAND TABLE

def test_band_table_recovers_every_band_from_the_bit_bands():
    measured = {band: 1 / bank_period(band) for band in fit.FIT_BANDS}
    table, fitted = fit.band_table(measured)
    assert fitted == [band for band in range(32) if band not in fit.FIT_BANDS]
    for band in range(32):
        assert table[band] == pytest.approx(1 / bank_period(band), rel=1e-9)


def test_band_table_keeps_measured_values():
    measured = {band: 1 / bank_period(band) for band in (*fit.FIT_BANDS, 12, 13)}
    measured[12] *= 1.01
    table, fitted = fit.band_table(measured)
    assert table[12] == measured[12]
    assert 12 not in fitted and 11 in fitted


@pytest.mark.parametrize("bands", [(0, 1, 2, 4, 8, 16), (0, 1, 2, 3, 4, 5, 6, 7), (0, 1, 2, 4, 8, 16, 32)])
def test_band_table_refuses_too_few_or_wrong_bands(bands):
    with pytest.raises(BenchError):
        fit.band_table({band: 1 / bank_period(min(band, 31)) for band in bands})


def test_kvco_over_f_of_an_exponential_and_its_sign():
    f_low, f_high = 3.0e9, 3.0e9 * np.exp(0.25 * 0.1)
    assert fit.kvco_over_f(f_low, f_high, 0.575, 0.675) == pytest.approx(0.25, rel=1e-9)
    assert fit.kvco_over_f(f_high, f_low, 0.575, 0.675) == pytest.approx(-0.25, rel=1e-9)
    with pytest.raises(BenchError):
        fit.kvco_over_f(0.0, f_high, 0.575, 0.675)


def test_kvco_table_interpolates_between_measured_bands():
    table, interpolated = fit.kvco_table({0: 0.24, 10: 0.26, 31: 0.22})
    assert table[5] == pytest.approx(0.25)
    assert table[20] == pytest.approx(0.26 - 0.04 * 10 / 21)
    assert interpolated == [band for band in range(32) if band not in (0, 10, 31)]
    with pytest.raises(BenchError):
        fit.kvco_table({0: 0.24, 10: 0.26})


# BAND SEARCH

def falling_table():
    return [4.8e9 / (1 + 0.04 * band) for band in range(32)]


def test_search_keeps_the_slowest_band_above_the_target():
    path, code = fit.search_path(falling_table(), 3.2e9)
    assert path == [16, 8, 12, 14, 13]
    assert code == 12


@pytest.mark.parametrize("shift, band", [(0.99, 12), (1.01, 13)])
def test_chosen_band_is_the_one_nearer_mid_window(shift, band):
    # band 12 sits 1% above 3.2 GHz times shift, band 13 1% below it
    table = falling_table()
    table[12], table[13] = 3.2e9 * 1.01 * shift, 3.2e9 * 0.99 * shift
    chosen, vctrl = fit.chosen_band(table, [0.25] * 32, 3.2e9, 0.575)
    assert chosen == band
    assert vctrl == pytest.approx(0.575 + np.log(3.2e9 / table[band]) / 0.25)


# FILTER

def admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


@pytest.mark.parametrize("r, c1, c2", [(10e3, 28e-12, 0.9e-12), (2.5e3, 0.9e-12, 28e-12)])
def test_filter_fit_recovers_r_c1_c2(r, c1, c2):
    frequency = np.logspace(4, 8, 41)
    assert fit.filter_fit(frequency, admittance(frequency, r, c1, c2)) == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_fit_refuses_what_is_no_filter():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(BenchError):
        fit.filter_fit(frequency, np.full(frequency.size, 1e-4 + 0j))
    with pytest.raises(BenchError):
        fit.filter_fit(frequency[:2], admittance(frequency[:2], 10e3, 28e-12, 0.9e-12))


# DIVIDER CHAIN

def chain_edges(d_div4=60e-12, d_c2c=250e-12, d_tspc=180e-12, f_ring=3.2e9, cycles=100):
    tap = np.arange(cycles) / f_ring
    div4 = tap[::2][1:] + d_div4
    clk = div4 + d_c2c
    fb = clk[::16][1:] + d_tspc
    return tap, div4, clk, fb


def test_chain_delay_adds_the_stages_beyond_a_ring_period():
    assert fit.chain_delay(*chain_edges(), 3.2e9) == pytest.approx(490e-12, rel=1e-9)
    assert fit.chain_delay(*chain_edges(d_c2c=100e-12), 3.2e9) == pytest.approx(340e-12, rel=1e-9)


def test_chain_delay_refuses_missing_or_misordered_edges():
    tap, div4, clk, fb = chain_edges()
    with pytest.raises(BenchError):
        fit.chain_delay(tap, div4, clk, [], 3.2e9)
    with pytest.raises(BenchError):
        fit.chain_delay(tap, div4, clk + 1e-9, fb, 3.2e9)


def test_last_before_takes_the_latest_earlier_edge():
    found = fit.last_before([1.0, 2.0, 3.0], [2.5, 3.2], 1.0)
    assert list(found) == [2.0, 3.0]


# PHASE DETECTOR CLOCKS

def pwl_points(text):
    values = [float(word) for word in text[len("pwl("):-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_clock_pwl_keeps_its_edges_a_spacing_apart():
    points = pwl_points(fit.clock_pwl(2e-9, 2, 1.2, 0, spacing=5e-9))
    rises = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1.2]
    falls = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 1.2 and v1 == 0]
    assert rises == pytest.approx([1.95e-9, 6.95e-9], abs=1e-15)
    assert falls == pytest.approx([4.45e-9, 9.45e-9], abs=1e-15)


def test_the_leading_fb_edge_clears_the_next_ref_fall():
    lead = fit.PFD_START + fit.PFD_CYCLES * fit.PFD_SPACING
    assert lead + fit.PFD_LEAD + fit.EDGE < lead + 0.5 * fit.PFD_SPACING


# RUN COST

def test_simulated_reads_the_span_and_time_points_of_a_transient():
    text = "simulated 7.08E-09\nTransient timepoints = 2208\n"
    assert fit.simulated(text) == ", 7.08 ns simulated in 2208 time points"
    assert fit.simulated("filter only\n") == ""
