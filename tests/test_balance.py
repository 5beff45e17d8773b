from pathlib import Path

import numpy as np
import pytest

from volute import balance, measure
from volute.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
ICP = 70e-6
RESET = 150e-12


def edge_wave(t, edges, width=40e-12):
    """Rising ramps of the given width at each edge, low again half a period later."""
    v = np.zeros_like(t)
    for edge in edges:
        rise = np.clip((t - edge) / width + 0.5, 0, 1)
        fall = np.clip((t - edge - balance.PERIOD / 2) / width + 0.5, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return v


def phase_detector(cycles, skew, dn_ratio):
    """Waveforms of an ideal phase detector and pump with DN dn_ratio times UP.

    For a late fb the net charge of a cycle is ICP (offset + RESET) - ICP dn_ratio RESET, and for
    an early fb ICP RESET - ICP dn_ratio (RESET - offset).
    """
    t = np.arange(0, balance.FIRST_EDGE + cycles * balance.PERIOD, 0.5e-12)
    ref = balance.FIRST_EDGE + balance.PERIOD * np.arange(cycles)
    fb = ref + balance.SWEEP_START + balance.SWEEP_STEP * np.arange(cycles) + skew
    current = np.zeros_like(t)
    for r, f in zip(ref, fb):
        reset = max(r, f) + RESET
        current += ICP * ((t >= r) & (t < reset))
        current -= dn_ratio * ICP * ((t >= f) & (t < reset))
    return t, edge_wave(t, ref), edge_wave(t, fb), current


# KNOWN ANSWERS

def test_zero_charge_of_a_line():
    offsets = np.arange(-40e-12, 61e-12, 5e-12)
    charges = 100e-6 * (offsets - 7e-12)
    zero, gain = balance.zero_charge(offsets, charges, ICP)
    assert zero == pytest.approx(7e-12, abs=0.01e-12)
    assert gain == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("dn_ratio", [0.95, 1.05])
def test_pump_mismatch_moves_the_zero_by_its_share_of_the_reset_pulse(dn_ratio):
    t, ref, fb, current = phase_detector(20, 0.0, dn_ratio)
    offsets, charges = balance.cycle_charges(t, ref, fb, current, VDD)
    zero, gain = balance.zero_charge(offsets, charges, ICP)
    assert zero == pytest.approx((dn_ratio - 1) * RESET / min(dn_ratio, 1), abs=0.3e-12)
    assert gain == pytest.approx(ICP * min(dn_ratio, 1), rel=0.02)


def test_offsets_are_read_at_the_pins():
    t, ref, fb, current = phase_detector(20, 3e-12, 1.0)
    offsets, _ = balance.cycle_charges(t, ref, fb, current, VDD)
    expected = balance.SWEEP_START + 3e-12 + balance.SWEEP_STEP * np.arange(balance.SETTLE_CYCLES, 20)
    assert offsets == pytest.approx(expected, abs=0.05e-12)


def test_pulse_widths_are_read_at_the_zero():
    t, ref, fb, current = phase_detector(20, 0.0, 1.0)
    edges_ref = balance.FIRST_EDGE + balance.PERIOD * np.arange(20)
    edges_fb = edges_ref + balance.SWEEP_START + balance.SWEEP_STEP * np.arange(20)
    ends = np.maximum(edges_ref, edges_fb) + RESET
    upb = VDD - edge_wave(t, edges_ref) + edge_wave(t, ends)
    upb = np.clip(upb, 0, VDD)
    dn = np.zeros_like(t)
    for start, end in zip(edges_fb, ends):
        dn = np.maximum(dn, VDD * np.clip((t - start) / 40e-12 + 0.5, 0, 1) * np.clip((end - t) / 40e-12 + 0.5, 0, 1))
    up_width, dn_width = balance.pulse_widths(t, ref, fb, upb, dn, VDD, 10e-12)
    assert up_width == pytest.approx(RESET + 10e-12, abs=0.1e-12)
    assert dn_width == pytest.approx(RESET, abs=0.1e-12)


def test_limits_cover_every_phase_detector_and_pump():
    cells = "".join((ROOT / "analog" / name).read_text() for name in ("vp_pfd.sp", "vp_cp.sp"))
    ports = balance.port_map(cells, "vp_pfd")
    devices = balance.chain_devices(cells, ports, 2)
    paths = {path.split(".")[0] for path, _, _ in devices}
    assert paths == {"xpfd1", "xpfd2", "xcp1", "xcp2"}


def test_counter_stage_is_copied_from_the_counter():
    stage = balance.counter_stage((ROOT / "analog" / "vp_tspc.sp").read_text())
    assert len(stage) == 2
    assert all(line.split()[1:3] == ["{out}", "{in}"] for line in stage)
    assert {line.split()[3] for line in stage} == {"{vdd}", "{vss}"}


def test_wire_loads_of_the_top():
    loads = balance.wire_loads((ROOT / "analog" / "vp_top.sp").read_text())
    assert loads["ref"] > 0 and loads["fb"] > 0


# FAILURES

def test_a_sweep_that_misses_the_zero_fails():
    offsets = np.arange(-40e-12, 61e-12, 5e-12)
    with pytest.raises(BenchError, match="cross zero"):
        balance.zero_charge(offsets, 100e-6 * (offsets + 80e-12), ICP)


def test_a_reversed_charge_fails():
    offsets = np.arange(-40e-12, 61e-12, 5e-12)
    with pytest.raises(BenchError):
        balance.zero_charge(offsets, -100e-6 * (offsets - 7e-12), ICP)


def test_a_gain_far_from_the_pump_current_fails():
    offsets = np.arange(-40e-12, 61e-12, 5e-12)
    with pytest.raises(BenchError, match="gain"):
        balance.zero_charge(offsets, 10e-6 * (offsets - 7e-12), ICP)


def test_a_garbled_waveform_file_fails():
    with pytest.raises(measure.WaveformError):
        balance.offsets_from_file(CASES / "balance_garbled.txt", 1, VDD)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        balance.offsets_from_file(tmp_path / "balance.txt", 1, VDD)


def test_a_missing_chain_fails(tmp_path):
    path = tmp_path / "balance.txt"
    path.write_text("time v(ref1) v(fb1) i(vq1)\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(BenchError, match="v\\(ref2\\)"):
        balance.offsets_from_file(path, 2, VDD)


def test_a_netlist_without_the_counter_fails():
    with pytest.raises(BenchError, match="vp_tspc"):
        balance.counter_stage((ROOT / "analog" / "vp_pfd.sp").read_text())


# SWEEP

def test_a_shorter_sweep_sets_its_start_and_run_length(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("".join((ROOT / "analog" / name).read_text() for name in ("vp_pfd.sp", "vp_cp.sp", "vp_tspc.sp")))
    env = {"dir": tmp_path, "header": tmp_path / "header.spice", "vdd": VDD}
    deck, _ = balance.balance_deck(env, cells, 0.6, ("counter",), sweep=(-50e-12, 17))
    stop = balance.FIRST_EDGE + (balance.SETTLE_CYCLES + 17) * balance.PERIOD
    assert f"tran 1p {stop:.6e} 0 20p" in deck
    assert "+ -5.000000e-11" in deck
    full, _ = balance.balance_deck(env, cells, 0.6, ("counter",))
    assert f"+ {balance.SWEEP_START:.6e}" in full
