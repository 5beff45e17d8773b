import importlib.util
import math
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("quad_bench", Path(__file__).resolve().parents[1] / "benches" / "quad.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def levels(code, vdd=1.2):
    """Source levels that the trim lines set for one code, bit 0 first."""
    values = []
    for line in bench.code_sources("codei", "trimi", vdd):
        expression, alter = line.split("\n")
        formula = expression.split("=", 1)[1].replace("$codei", str(code)).replace("floor", "math.floor")
        assert alter.startswith("alter vtrimi")
        values.append(eval(formula, {"math": math}))
    return values


# TRIM CODES

@pytest.mark.parametrize("code", range(64))
def test_code_sets_its_bits(code):
    assert levels(code) == pytest.approx([1.2 * ((code >> k) & 1) for k in range(6)])


def test_code_bits_go_to_their_own_sources():
    lines = bench.code_sources("codeq", "trimq", 1.2)
    assert [re.search(r"alter (\S+) dc", line).group(1) for line in lines] == [f"vtrimq{k}" for k in range(6)]


# START CLOCK

def test_start_clock_spacing_and_span():
    lines = bench.loop.start_clock()
    text = " ".join(line.lstrip("+") for line in lines[:-1])
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", text.split("pwl(", 1)[1])]
    times, values = numbers[0::2], numbers[1::2]
    assert times[0] == 0
    assert bench.loop.START_SPAN - bench.loop.START_STEP < times[-1] < bench.loop.START_SPAN + bench.loop.START_STEP
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(bench.loop.START_STEP)
    assert set(values) == {0.0, 1e-3}


# DEVICE LIMITS OVER THE TRIALS

def limit_text(values):
    return "\n".join(f"limits {vce} {lv} x1.dev{k}a x1.dev{k}b" for k, (vce, lv) in enumerate(values))


def test_limits_take_the_worst_run():
    runs = [(1.30, 1.10)] * 7
    runs[2] = (1.45, 1.05)
    runs[5] = (1.20, 1.25)
    assert bench.read_limits(limit_text(runs), runs=7) == (1.45, 1.25)


def test_missing_run_fails():
    with pytest.raises(bench.BenchError):
        bench.read_limits(limit_text([(1.3, 1.1)] * 6), runs=7)


def test_garbled_limits_fail():
    with pytest.raises(bench.BenchError):
        bench.read_limits(limit_text([(1.3, 1.1)] * 6) + "\nlimits 1.3 x1.dev6a", runs=7)
