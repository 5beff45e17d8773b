import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

EDGES = bench.SETTLE_EDGES + bench.WINDOW_EDGES
TIMES = np.arange(EDGES) / bench.F_REF


def settling(step, tau, final=0.0):
    """Offsets of a first-order recovery from a reference step, one per reference edge."""
    return final - step * np.exp(-TIMES / tau)


# KNOWN ANSWERS

def test_same_response_with_own_offset_and_step_gives_zero():
    transistor = settling(0.19e-9, 150e-9, final=30e-12)
    model = settling(0.2e-9, 150e-9)
    assert bench.step_error_pct(transistor, model) == pytest.approx(0.0, abs=1e-9)


def test_slower_model_gives_the_largest_gap_of_two_exponentials():
    # exp(-t/100 ns) - exp(-t/50 ns) peaks at 1/4 when t = 100 ns ln 2
    error = bench.step_error_pct(settling(0.2e-9, 50e-9), settling(0.2e-9, 100e-9))
    assert error == pytest.approx(25.0, abs=0.05)


def test_gap_is_the_same_in_both_orders():
    first, second = settling(0.2e-9, 100e-9), settling(0.2e-9, 200e-9)
    assert bench.step_error_pct(first, second) == pytest.approx(bench.step_error_pct(second, first))


def test_twice_the_bandwidth_is_caught():
    assert bench.step_error_pct(settling(0.2e-9, 150e-9), settling(0.2e-9, 75e-9)) > 20


def test_step_of_the_wrong_sign_is_caught():
    assert bench.step_error_pct(settling(0.2e-9, 150e-9), settling(-0.2e-9, 150e-9)) == pytest.approx(200.0)


# MISSING OR GARBLED INPUT

def test_short_run_fails():
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(settling(0.2e-9, 150e-9)[:50], settling(0.2e-9, 150e-9))


def test_run_without_a_step_fails():
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(np.full(EDGES, 30e-12), settling(0.2e-9, 150e-9))


def test_model_output_is_read():
    text = "header\noffset 1e-08 -2e-10\noffset 2e-08 -1.5e-10\ndone\n"
    assert bench.read_model_offsets(text) == pytest.approx([-2e-10, -1.5e-10])


@pytest.mark.parametrize("text", [
    "offset 1e-08 -2e-10\n",
    "offset 1e-08 -2e-10 7\ndone\n",
    "offset 1e-08 late\ndone\n",
])
def test_garbled_model_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_model_offsets(text)


# START BREAKPOINTS

def start_times(lines):
    text = " ".join(line.lstrip("+") for line in lines if not line.startswith("r"))
    words = text[text.index("pwl(") + 4:text.rindex(")")].split()
    return np.array([float(word) for word in words[0::2]])


def test_start_breakpoints_cover_the_first_span_only():
    times = start_times(bench.start_clock())
    assert np.allclose(np.diff(times), bench.START_STEP)
    assert times[0] == 0.0
    assert abs(times[-1] - bench.START_SPAN) < bench.START_STEP


def test_no_start_span_gives_no_source(monkeypatch):
    monkeypatch.setattr(bench, "START_SPAN", 0.0)
    assert bench.start_clock() == []
