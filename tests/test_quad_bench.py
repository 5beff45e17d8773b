import importlib.util
import math
import re
import subprocess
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


# RUN SPANS

def test_trial_span_holds_its_averaging_window_ten_percent_below_target():
    assert (bench.AVERAGE_CYCLES + 0.5) * 1.1 <= bench.AVERAGE_CYCLES + bench.SPAN_MARGIN


def test_final_window_holds_its_measured_cycles_ten_percent_below_target():
    assert (bench.MEASURE_CYCLES + 0.5) * 1.1 <= bench.MEASURE_CYCLES + bench.MEASURE_MARGIN
    points = (bench.MEASURE_CYCLES + bench.MEASURE_MARGIN) * bench.PERIOD / bench.MAX_STEP
    assert points >= 50 * bench.MEASURE_CYCLES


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


# SEARCH AND CHECK, run in ngspice's control language

def control(lines, tmp_path):
    """Runs control lines on a one-resistor deck and returns what they printed."""
    deck = tmp_path / "control.sp"
    deck.write_text("\n".join(["control lines", "v1 1 0 dc 1", "r1 1 0 1k", ".control", "op", *lines, ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def successive_approximation(decides_high):
    """The search of rtl/vp_trim.sv: from code 32, a high decision clears the trial bit."""
    code = 0
    for bit in range(bench.CODE_BITS - 1, -1, -1):
        if not decides_high(code | 1 << bit):
            code |= 1 << bit
    return code


# Averaged differences of I and Q at the two transfer codes
LINES = [(-16.5e-3, 16.6e-3, -16.3e-3, 16.5e-3),      # flip points near code 32
         (-21.0e-3, 21.1e-3, -20.9e-3, 20.9e-3),
         (-10e-3, 70e-3, -90e-3, 10e-3),              # far from code 32
         (5e-3, 60e-3, -80e-3, -20e-3)]               # beyond both ends


@pytest.mark.parametrize("line", LINES)
def test_search_is_the_logic_search_on_the_line(line, tmp_path):
    i16, i48, q16, q48 = line
    low, high = bench.TRANSFER_CODES
    lines = [f"set di{low} = \"{i16}\"", f"set di{high} = \"{i48}\"", f"set dq{low} = \"{q16}\"",
             f"set dq{high} = \"{q48}\"", *bench.search_lines()]
    printed = [line.split() for line in control(lines, tmp_path).splitlines() if line.startswith("search ")]
    assert len(printed) == 1
    for value, (at_low, at_high) in zip(printed[0][1:3], ((i16, i48), (q16, q48))):
        slope = (at_high - at_low) / (high - low)
        assert int(value) == successive_approximation(lambda code: at_low + slope * (code - low) > 0)


def comparator_deck(flips, tmp_path):
    """Runs the flip point sweep on two ideal comparators that flip at the given inputs."""
    deck = tmp_path / "comparator.sp"
    sources = [f"b{pair} duty{pair} 0 v = 0.6 + 0.6*tanh((v(sweep) - ({flip}))/2e-5)"
               for pair, flip in zip(("i", "q"), flips)]
    resistors = [f"rpre{output} sweep 0 1e12" for output in bench.AVERAGED]
    deck.write_text("\n".join(["comparators", "vsweep sweep 0 dc 0", *sources, *resistors, ".control",
                               *bench.flip_lines(1.2, 0), ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("flips", [(-3.02e-3, 4.97e-3), (7.15e-3, -0.05e-3), (-11.8e-3, 11.93e-3),
                                   (-2.96e-3, 5.04e-3)])
def test_flip_point_within_half_a_sweep_step(flips, tmp_path):
    printed = [line.split() for line in comparator_deck(flips, tmp_path).splitlines() if line.startswith("flip ")]
    assert len(printed) == 1
    for value, flip in zip(printed[0][1:], flips):
        assert abs(float(value) - flip) <= bench.SWEEP_STEP / 2


def test_comparator_that_does_not_flip_stops_the_bench(tmp_path):
    text = comparator_deck((2.0e-3, 20e-3), tmp_path)
    with pytest.raises(bench.BenchError, match="did not flip"):
        bench.read_log(text)


def test_averages_are_exact_over_whole_periods(tmp_path):
    pulse = "0 30p 20p 130p {:g}p".format(bench.PERIOD * 1e12)
    deck = tmp_path / "average.sp"
    deck.write_text("\n".join([
        "averages", f"vip ip 0 pulse(0 1 {pulse})", f"vin in 0 pulse(1 0 {pulse})",
        f"vqp qp 0 pulse(0 1 {pulse.replace('0 ', '78p ', 1)})", f"vqn qn 0 pulse(1 0 {pulse.replace('0 ', '78p ', 1)})",
        "rip ip 0 1k", "rin in 0 1k", "rqp qp 0 1k", "rqn qn 0 1k", ".control", "set flipi = 0", "set flipq = 0",
        "tran 6p 2n 0 6p", *bench.average_lines(1.0013e-9, 2), ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = [line.split() for line in result.stdout.splitlines() if line.startswith("average ")]
    assert len(printed) == 1
    mean_ip, mean_in, mean_qp, mean_qn, period, decide_i, decide_q = (float(word) for word in printed[0][1:])
    high = (130 + (30 + 20) / 2) / (bench.PERIOD * 1e12)
    assert mean_ip == pytest.approx(high, abs=1e-5) and mean_qp == pytest.approx(high, abs=1e-5)
    assert mean_in == pytest.approx(1 - high, abs=1e-5) and mean_qn == pytest.approx(1 - high, abs=1e-5)
    assert decide_i == pytest.approx(2 * high - 1, abs=2e-5) and decide_q == pytest.approx(2 * high - 1, abs=2e-5)
    assert period == pytest.approx(bench.PERIOD, rel=1e-4)


SWEEP_LOG = "common 2.2590 2.2526\nflipi = 6.005e-04\nflip 0.000600557 0.00325052\nrun transfer 24 24 0.47 5\n"


def test_flips_of_a_clean_sweep_are_reused():
    assert bench.sweep_flips(SWEEP_LOG + "Error: Transient op failed\nrun failed\n") == [0.000600557, 0.00325052]


def test_flips_after_a_failed_operating_point_are_not_reused():
    text = "Error: The operating point could not be simulated successfully.\ncommon\nflip 0 0\nrun transfer 24 24 0.47 5\n"
    assert bench.sweep_flips(text) is None


CHECKS = [(-1.7e-3, 0.3e-3, 31, 1, 0, 0.3e-3),        # decisions on both sides: the code stands
          (0.02e-3, 2.0e-3, 31, 1, 0, 2.0e-3),        # at the final code, within the resolution of the flip point
          (1.5e-3, 4.0e-3, 30, 0, 0, 1.5e-3),         # the final code decides high: one code down, checked by it
          (-2.5e-3, -0.9e-3, 32, 0, 1, -0.9e-3),      # the code above decides low: one code up, unchecked
          (-2.5e-3, -0.19e-3, 31, 1, 0, -0.19e-3)]    # the code above, within the resolution


@pytest.mark.parametrize("final, check, code, settled, unchecked, carried", CHECKS)
def test_check_moves_a_code_the_transistors_disagree_with(final, check, code, settled, unchecked, carried, tmp_path):
    lines = ["set codei = 31", "set slopei = \"2.0e-3\"", f"set finali = \"{final}\"", f"set checki = \"{check}\"",
             "set settled = 1", "set unchecked = 0", *bench.check_lines("i"),
             "echo result $codei $settled $unchecked $checki"]
    printed = [line.split() for line in control(lines, tmp_path).splitlines() if line.startswith("result ")]
    assert len(printed) == 1 and printed[0][1:4] == [str(code), str(settled), str(unchecked)]
    assert float(printed[0][4]) == pytest.approx(carried)
