#!/usr/bin/env python3
"""Quadrature and duty cycle of the output buffer at 3.2 GHz, after the duty trim search."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from volute import measure, netlist  # noqa: E402
from volute.bench import (BenchError, bias_start, corner, corner_cells, limit_lines, read_limits,  # noqa: E402
                          run_ngspice)

TARGET = 3.2e9
PERIOD = 1 / TARGET
KEEP = ["xbias", "xvi", "xring", "xdiv4", "xdummy", "xobuf", "xduty"]
CELLS = ["vp_bias", "vp_vi", "vp_ring", "vp_div4", "vp_obuf", "vp_duty"]
CODE_BITS = 6
OP_FAILED = ("operating point could not be simulated", "Transient op failed")
AVERAGED = {"ip": "aip", "in": "ain", "qp": "aqp", "qn": "aqn"}   # output and its averaging node in vp_duty

# Band and vctrl to start from, the extracted ring's final points at 3.2 GHz in the corner runs
# of doc/notes/quad-bench.md. The bench moves vctrl, and the band by one where vctrl would leave
# the window, by its own measurements.
PRESET = {"tt": (8, 0.41), "slow": (5, 0.47), "fast": (13, 0.40)}
KVCO_OVER_F = 0.25          # per volt, first correction only
BAND_STEP = 0.04            # frequency step of one band near mid-window (doc/notes/ring-bank.md)
WINDOW = (0.30, 0.85)

# TIME STEPS
MAX_STEP = 6e-12            # 52 steps a cycle; 12 ps stopped tt with 'Timestep too small'

# TRIALS
TRANSFER_CODES = (24, 40)   # the two codes whose averaged differences set the line that the search reads
ROUNDS = 3                  # final and check runs, each round moving a code by one where the check fails
RESOLUTION = 0.15           # codes; a run's averaged difference moved 0.27 mV (0.13 code) with the other output's code
AVERAGE_START = 1.0e-9      # transfer and final runs; from 0.75 ns the period read 0.015 % long and f_ghz ended 0.03 % high
CHECK_START = 0.75e-9       # the check run reads a decision only; the ring's common mode settles with 0.25 ns time constant
AVERAGE_CYCLES = 2
MEASURE_CYCLES = 5
SPAN_MARGIN = 0.8           # periods after a trial's averaging window; its first crossing comes within half a period
MEASURE_MARGIN = 1.2        # periods of the final run's window beyond its measured cycles
SWEEP = 12e-3               # comparator input range searched for the flip point, each side of balance
SWEEP_STEP = 0.1e-3         # a twentieth of a trim step


def log(text):
    print(text, file=sys.stderr)


# NUTMEG STEPS
# Vectors belong to the plot of the last run, so state across runs is kept in variables.

def code_sources(code, bus, vdd, width=CODE_BITS):
    """Lines that set the sources of a control bus to the value of variable code."""
    return [f"let level = {vdd}*(floor(${code}/{2 ** k}) - 2*floor(${code}/{2 ** (k + 1)}))\n"
            f"alter v{bus}{k} dc = $&level" for k in range(width)]


def trim_sources(vdd, offset=0):
    """The trim sources at codes codei and codeq, plus offset, at most the top code."""
    top = 2 ** CODE_BITS - 1
    lines = []
    for pair in ("i", "q"):
        lines += [f"let code = $code{pair} + {offset}", f"if code > {top}", f"let code = {top}", "end",
                  f"set trial{pair} = \"$&code\"", *code_sources(f"trial{pair}", f"trim{pair}", vdd)]
    return lines


def common_lines(count):
    """Common mode of each output pair in the operating point at code 32, for the sweep.

    A DC analysis does not take .ic, and from .nodeset alone the bias core does not converge
    at slow and fast. The core is therefore held by sources at its ramp state through the
    operating point and the sweep, as .ic holds it in each trial's operating point.
    A failed operating point stops the deck, before the sweep.
    """
    return [*[f"alter rbiashold{k} = 1e-3" for k in range(count)],
            "op", "let points = 0", "let points = length(v(ip))", "if points < 1", "echo common failed", "quit 1", "end",
            "let cmi = (v(ip) + v(in))/2", "let cmq = (v(qp) + v(qn))/2",
            "alter vcmi dc = $&cmi", "alter vcmq dc = $&cmq", "echo common $&cmi $&cmq", "destroy all"]


def flip_lines(vdd, count):
    """Flip point of each comparator of vp_duty, from a DC sweep of its averaged input.

    The averaging nodes are tied through 100 Ohm to the common mode of their output pair
    in the operating point, and the sweep moves the p side against the n side. dutyi and
    dutyq cross vdd/2 where the comparator decides. A sweep reaches balance by continuation,
    which an operating point held near balance does not at slow.

    A comparator that does not cross leaves its flip point at 1 V.
    """
    lines = [f"alter rpre{output} = 100" for output in AVERAGED]
    lines += [f"dc vsweep {-SWEEP:.4e} {SWEEP:.4e} {SWEEP_STEP:.4e}"]
    for pair in ("i", "q"):
        lines += [f"let flip{pair} = 1", f"meas dc flip{pair} when v(duty{pair})={vdd / 2} cross=1",
                  f"set flip{pair} = \"$&flip{pair}\""]
    lines += ["echo flip $flipi $flipq", "rusage time"]
    lines += [f"alter rpre{output} = 1e12" for output in AVERAGED]
    lines += [f"alter rbiashold{k} = 1e12" for k in range(count)]
    return lines + ["destroy all"]


def average_lines(start, cycles):
    """Each output's mean over whole periods of its own pair, and the period of I.

    Each window starts and ends where its pair crosses, at mid-swing. Over I's crossings
    the Q means were 1.8 mV off at tt, where Q is at full swing.

    The mean is the trapezoidal integral of the output between the two crossings, read
    by interpolation at each. meas avg is not used, because it leaves out the part steps
    at both ends, so its span is not a whole number of periods. Over two periods it read
    the difference of a pair up to 0.6 mV (0.4 code) off, by an amount that moves with
    the time points.
    """
    lines = []
    for pair in ("i", "q"):
        lines += [f"let ta{pair} = 0", f"let tb{pair} = 0",
                  f"meas tran ta{pair} when v({pair}p)=v({pair}n) cross=1 td={start:.5e}",
                  f"meas tran tb{pair} when v({pair}p)=v({pair}n) cross={2 * cycles + 1} td={start:.5e}"]
        for side in ("p", "n"):
            lines += [f"let area = integ(v({pair}{side}))", "let below = 0", "let above = 0",
                      f"meas tran below find area at=$&ta{pair}", f"meas tran above find area at=$&tb{pair}",
                      f"let mean{pair}{side} = 0", f"if tb{pair} > ta{pair}",
                      f"let mean{pair}{side} = (above - below)/(tb{pair} - ta{pair})", "end"]
    lines += [f"let per = (tbi - tai)/{cycles}",
              # The averaged difference against the comparator's flip point; above it the
              # comparator reads a duty above 50 %
              "let di = meanip - meanin - ($flipi)", "let dq = meanqp - meanqn - ($flipq)"]
    return lines + ["echo average $&meanip $&meanin $&meanqp $&meanqn $&per $&di $&dq"]


def frequency_lines(index, vdd):
    """vctrl moved towards 3.2 GHz from this trial's period, with the slope of the last two
    trials, and the band moved by one where vctrl would leave the window."""
    lines = ["let vctrl = $vctrl", "let slope = " + f"{KVCO_OVER_F}"]
    if index:
        # The first step, or one across a band step, gives no slope
        lines += ["let change = vctrl - $vprev", "if abs(change) > 1e-3",
                  "let slope = ln($perprev/per)/change", "end",
                  "if slope < 0.05", f"let slope = {KVCO_OVER_F}", "end",
                  "if $fresh > 0", f"let slope = {KVCO_OVER_F}", "end"]
    lines += ["set fresh = 0", "set vprev = $vctrl", "set perprev = \"$&per\"",
              f"let vctrl = vctrl + ln({TARGET:.6e}*per)/slope",
              "let band = $band"]
    for edge, step in ((WINDOW[1], -1), (WINDOW[0], 1)):
        test = ">" if step < 0 else "<"
        lines += [f"if vctrl {test} {edge}", f"if band {'>' if step < 0 else '<'} {0 if step < 0 else 31}",
                  f"let band = band + {step}",
                  f"let vctrl = vctrl {'-' if step < 0 else '+'} ln(1 + {BAND_STEP})/{KVCO_OVER_F}",
                  "set fresh = 1", "end", "end"]
    lines += [f"if vctrl > {WINDOW[1]}", f"let vctrl = {WINDOW[1]}", "end",
              f"if vctrl < {WINDOW[0]}", f"let vctrl = {WINDOW[0]}", "end",
              "set band = \"$&band\"", *code_sources("band", "band", vdd, 5),
              "set vctrl = \"$&vctrl\"", "alter vforce dc = $vctrl"]
    return lines


def ran_lines():
    """Stops the deck at once where a run produced no time points, so that a failed
    operating point costs one run before the search is run again with the other solver.
    Otherwise the solver's counts so far are printed, summed over the runs."""
    return ["let points = 0", "let points = length(time)", "if points < 10", "echo run failed", "quit 1", "end",
            "rusage time trantime tranpoints traniter"]


def search_lines():
    """The logic's successive approximation, run on the line through the two transfer points.

    From code 32, MSB first, a trial whose predicted difference lies above the flip point
    (duty above 50 %) clears its bit, as a high comparator output does in rtl/vp_trim.sv.
    """
    low, high = TRANSFER_CODES
    lines = []
    for pair in ("i", "q"):
        lines += [f"let slope{pair} = ($d{pair}{high} - $d{pair}{low})/{high - low}",
                  f"set slope{pair} = \"$&slope{pair}\"", f"let code = {2 ** (CODE_BITS - 1)}"]
        for bit in range(CODE_BITS - 1, -1, -1):
            lines += [f"if $d{pair}{low} + slope{pair}*(code - {low}) > 0", f"let code = code - {2 ** bit}", "end"]
            if bit:
                lines += [f"let code = code + {2 ** (bit - 1)}"]
        lines += [f"set code{pair} = \"$&code\""]
    return lines + ["echo search $codei $codeq $slopei $slopeq"]


def check_lines(pair):
    """Where the decision at the final code or at the code above it disagrees with the line,
    the code moves by one towards the side that the transistors read.

    A code moved down has its check already: the final run at the old code. A code moved
    up needs a check run at the new code plus one.

    A decision within RESOLUTION of a code from the flip point stands on either side,
    because the check run moves the other output's code as well, and that alone moved a
    run's averaged difference by 0.13 code at tt.
    """
    top = 2 ** CODE_BITS - 1
    return [f"let margin = {RESOLUTION}*$slope{pair}",
            f"let low = ($final{pair} le margin) or ($code{pair} eq 0)",
            f"let high = ($check{pair} gt -margin) or ($code{pair} eq {top})",
            "let code = $code" + pair,
            "if low = 0", "let code = code - 1", "set settled = 0", f"set check{pair} = \"$final{pair}\"", "end",
            "if high = 0", "let code = code + 1", "set settled = 0", "set unchecked = 1", "end",
            f"set code{pair} = \"$&code\""]


# DECK

def deck(env, controls, devices, solver="klu", flips=None):
    """The deck of the whole search, and the measurement window of its final run.

    Each run starts from its own operating point at its codes, so that the trim sinks and
    their reference start settled, as after the logic's 160 ns a step. Once the ring and
    buffer run at full swing, the difference of the output means over whole periods is
    compared with the comparator's flip point, which is where the detector's own average
    and comparator settle. Two runs give the averaged difference at two codes, the logic's
    search runs on the line through them, and a final run at the codes found and a check
    run one code above read the decision on both sides of it.

    flips, where given, are the comparators' flip points from an earlier deck of the same
    sample, and take the place of the sweep.
    """
    vdd = env["vdd"]
    levels = {**loop.input_levels({"band": controls["band"], "icp": loop.PUMP_CODE}, vdd), "freeze": 0, "ref": 0}
    outputs = {"fb", "low", "high", "wide", "dutyi", "dutyq", "ip", "in", "qp", "qn"}
    sources = []
    for port in loop.top_ports():
        if port in ("vcc", "vdd", "vss") or port in outputs:
            continue
        if port not in levels:
            raise BenchError(f"port {port} of volute_pll has no source in the quadrature bench")
        sources.append(f"v{port} {port} 0 dc {levels[port]}")
    nodes = ["0" if port == "vss" else port for port in loop.top_ports()]
    holds = len(controls["bias"])

    limits = limit_lines(devices)
    saved = {"ip", "in", "qp", "qn", "dutyi", "dutyq"}
    saved |= set(re.findall(r"v\(([^)]+)\)", "\n".join(limits)))
    saved = sorted(saved - {"0"})

    trial_span = AVERAGE_START + (AVERAGE_CYCLES + SPAN_MARGIN) * PERIOD
    check_span = CHECK_START + (AVERAGE_CYCLES + SPAN_MARGIN) * PERIOD
    window = (AVERAGE_START, AVERAGE_START + (MEASURE_CYCLES + MEASURE_MARGIN) * PERIOD)
    tran = f"tran {MAX_STEP:.3e} {{:.5e}} 0 {MAX_STEP:.3e}"
    lines = [
        f"quadrature and duty at {env['name']}",
        f".include {env['header']}",
        f".include {env['dir'] / 'cells.sp'}",
        f".include {env['dir'] / 'volute_quad.sp'}",
        "",
        "* The bandgap's operating point needs a shunt path to converge",
        f".option rshunt=1e9 method=trap gmin=1e-11{' klu' if solver == 'klu' else ''}",
        # Newton from the initial guess fails every operating point of this deck, and gmin
        # stepping starts afresh from zero, so each goes straight to gmin stepping
        ".option noopiter",
        "",
        "* SUPPLIES AND CONTROLS",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        *sources,
        f"vforce x1.vctrl 0 dc {controls['vctrl']}",
        "",
        "x1 " + " ".join(nodes) + " volute_quad",
        "",
        *loop.OUTPUT_LOADS,
        "",
        "* SINK STAND-INS",
        "rloadcp vdd x1.ibcp 20k",
        "rloadvm vdd x1.ibvm 40k",
        "",
        "* COMPARATOR SWEEP",
        "vsweep sweep 0 dc 0",
        "vcmi cmi 0 dc 0",
        "vcmq cmq 0 dc 0",
        "epreip preip cmi sweep 0 1",
        "eprein prein 0 cmi 0 1",
        "epreqp preqp cmq sweep 0 1",
        "epreqn preqn 0 cmq 0 1",
        *[f"rpre{output} pre{output} x1.xduty.{node} 1e12" for output, node in AVERAGED.items()],
        "",
        "* START",
        # The ring's DC point is balanced, so 20 uA on one collector unbalances it and is
        # released at the start. The kick rises after the operating point: 20 uA in it
        # stopped the operating point of two mismatch samples at slow.
        "ikick x1.c0p 0 pwl(0 0 1p 20u 100p 0)",
        # The bias core has a second, zero-current solution, so it starts from its own ramp.
        # Every other node, the trim sinks and their reference too, is solved afresh in each
        # run's operating point. Nodesets on the other nodes made it ten times slower.
        *[f".ic v({node})={value:.6g}" for node, value in controls["bias"].items()],
        *[f"vbiashold{k} biashold{k} 0 dc {value:.6g}\nrbiashold{k} biashold{k} {node} 1e12"
          for k, (node, value) in enumerate(controls["bias"].items())],
        "",
        *[".save " + " ".join(f"v({net})" for net in saved[k:k + 20]) for k in range(0, len(saved), 20)],
        ".control",
        "set num_threads=1",
        f"set vctrl = {controls['vctrl']}",
        f"set band = {controls['band']}",
        "set fresh = 1",
        *(common_lines(holds) + flip_lines(vdd, holds) if flips is None
          else [f"set flip{pair} = \"{flip:.6e}\"" for pair, flip in zip(("i", "q"), flips)] + ["echo flip $flipi $flipq"]),
    ]

    # TRANSFER: the averaged difference at two codes, each run moving vctrl towards 3.2 GHz
    for number, code in enumerate(TRANSFER_CODES):
        lines += [f"set codei = {code}", f"set codeq = {code}", *trim_sources(vdd),
                  f"echo run transfer {code} {code} $vctrl $band", tran.format(trial_span), *ran_lines(),
                  *average_lines(AVERAGE_START, AVERAGE_CYCLES), *limits,
                  f"set di{code} = \"$&di\"", f"set dq{code} = \"$&dq\"",
                  *frequency_lines(number, vdd), "destroy all"]

    # SEARCH ON THE TRANSFER LINE
    lines += search_lines()

    # FINAL AND CHECK RUNS
    lines += ["set settled = 0", "set unchecked = 1"]
    for round_ in range(ROUNDS):
        lines += ["if $settled = 0", "set settled = 1",
                  *trim_sources(vdd), "echo run final $triali $trialq $vctrl $band", tran.format(window[1] + MAX_STEP), *ran_lines(),
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {env['dir'] / 'quad.txt'} v(ip) v(in) v(qp) v(qn)",
                  *average_lines(window[0], MEASURE_CYCLES), *limits,
                  "set finali = \"$&di\"", "set finalq = \"$&dq\"", "destroy all",
                  "if $unchecked = 1",
                  *trim_sources(vdd, 1), "echo run check $triali $trialq $vctrl $band", tran.format(check_span), *ran_lines(),
                  *average_lines(CHECK_START, AVERAGE_CYCLES), *limits,
                  "set checki = \"$&di\"", "set checkq = \"$&dq\"", "destroy all", "end",
                  "set unchecked = 0",
                  "echo round $codei $codeq $finali $finalq $checki $checkq",
                  *check_lines("i"), *check_lines("q"), "end"]
    lines += ["echo trim $codei $codeq $vctrl $band $settled", ".endc", ".end"]
    return "\n".join(lines) + "\n", window


# RESULTS

def read_flips(text):
    """The flip points that a deck printed, or None."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["flip"] and len(words) == 3:
            return [float(word) for word in words[1:]]
    return None


def sweep_flips(text):
    """The flip points of a deck that stopped later, where its sweep ran without an error.

    Where the common-mode operating point fails with KLU, the sweep runs on and reads 0 V
    (samples 3 and 17 at slow), so such flip points are not used. ngspice writes its
    messages unbuffered, ahead of echoes printed before them, so a failure in the first
    transfer run can also set the flip points aside, and the sweep then runs again.
    """
    sweep = text.split("\nrun ")[0]
    return None if "Error" in sweep else read_flips(sweep)


def read_log(text):
    """The runs, rounds and final codes that the deck printed."""
    found = {"run": [], "average": [], "round": [], "search": None, "trim": None, "flip": read_flips(text)}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["run"] and len(words) == 6:
            found["run"].append(words[1:])
        elif words[:1] == ["average"] and len(words) == 8:
            found["average"].append([float(word) for word in words[1:]])
        elif words[:1] == ["round"] and len(words) == 7:
            found["round"].append([float(word) for word in words[1:]])
        elif words[:1] == ["search"] and len(words) == 5:
            found["search"] = [float(word) for word in words[1:]]
        elif words[:1] == ["trim"] and len(words) == 6:
            found["trim"] = (round(float(words[1])), round(float(words[2])), float(words[3]),
                             round(float(words[4])), round(float(words[5])))
    if found["flip"] is None:
        raise BenchError("the comparator sweep printed no flip point; see quad.log")
    if max(abs(flip) for flip in found["flip"]) > SWEEP:
        raise BenchError(f"a comparator did not flip within {1e3 * SWEEP:g} mV of balance; see quad.log")
    if found["search"] is None or found["trim"] is None or not found["round"]:
        raise BenchError("the trim search printed no final codes; see quad.log")
    kinds = [run[0] for run in found["run"]]
    if (len(found["average"]) != len(found["run"]) or kinds[:len(TRANSFER_CODES)] != ["transfer"] * len(TRANSFER_CODES)
            or kinds.count("final") != len(found["round"]) or not 1 <= kinds.count("check") <= len(found["round"])):
        raise BenchError("a run of the trim search printed no averages; see quad.log")
    if any(average[4] <= 0 for average in found["average"]):
        raise BenchError("a run of the trim search measured no period; see quad.log")
    if min(found["search"][2:]) <= 0:
        raise BenchError("the averaged difference does not rise with the trim code; see quad.log")
    if not found["trim"][4]:
        raise BenchError(f"the decisions at the final codes and one above still disagreed after {ROUNDS} rounds")
    return found


def figures(env, text, window):
    found = read_log(text)
    flip_i, flip_q = found["flip"]
    log(f"comparator flip points: I {flip_i * 1e3:+.3f} mV, Q {flip_q * 1e3:+.3f} mV")
    for (kind, code_i, code_q, vctrl, band), (*_, period, decide_i, decide_q) in zip(found["run"], found["average"]):
        log(f"{kind} run: codes {code_i} and {code_q}, band {band}, vctrl {float(vctrl):.4f} V, "
            f"{1e-9 / period:.4f} GHz, I {1e3 * decide_i:+.3f} mV, Q {1e3 * decide_q:+.3f} mV from the flip point")
    code_i, code_q, slope_i, slope_q = found["search"]
    log(f"search on the transfer line: codes {code_i:.0f} and {code_q:.0f}, "
        f"{1e3 * slope_i:.3f} and {1e3 * slope_q:.3f} mV a code")

    data = measure.read_wrdata(env["dir"] / "quad.txt")
    t = data["time"]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 50 * MEASURE_CYCLES:
        raise BenchError(f"only {np.count_nonzero(inside)} points in the measurement window")
    if np.diff(t[inside]).max() > MAX_STEP * 1.001:
        raise BenchError("a step in the measurement window is longer than the step limit")
    t, ip, i_n, qp, qn = (t[inside], *(data[f"v({name})"][inside] for name in ("ip", "in", "qp", "qn")))
    rising, falling = measure.iq_spacing(t, ip, i_n, qp, qn)
    duty_i, duty_q = measure.duty_cycle(t, ip, i_n), measure.duty_cycle(t, qp, qn)
    i_rise = measure.crossings(t, ip - i_n, 0.0, "rise")
    trim_i, trim_q, vctrl, band, _ = found["trim"]
    log(f"I to Q {rising:+.3f} deg on rising and {falling:+.3f} deg on falling edges, "
        f"duty I {100 * duty_i:.3f} %, Q {100 * duty_q:.3f} %")
    return {
        "iq_error_deg": abs(measure.worst_magnitude([rising, falling])),
        "iq_rising_deg": rising,
        "iq_falling_deg": falling,
        "duty_error_pct": measure.worst_duty_error([duty_i, duty_q]),
        "duty_i_pct": 100 * duty_i,
        "duty_q_pct": 100 * duty_q,
        "f_ghz": (i_rise.size - 1) / (i_rise[-1] - i_rise[0]) / 1e9,
        "vctrl": vctrl,
        "band": band,
        "trim_i": trim_i,
        "trim_q": trim_q,
        "trim_end_code": int(bool({trim_i, trim_q} & {0, 2 ** CODE_BITS - 1})),
        "trim_rounds": len(found["round"]),
        "runs": len(found["run"]),
    }


def main():
    env = corner()
    cells = corner_cells(env, CELLS)
    missing = set(AVERAGED.values()) - set(netlist.internal_nets(cells, "vp_duty"))
    if missing:
        raise BenchError(f"vp_duty has no averaging node {', '.join(sorted(missing))}")
    (env["dir"] / "cells.sp").write_text(cells)
    model = netlist.keep_instances(loop.top_text(), "volute_pll", KEEP, "volute_quad")
    (env["dir"] / "volute_quad.sp").write_text(model)
    nodes = ["0" if port == "vss" else port for port in loop.top_ports()]
    devices = netlist.flatten(cells + model, "volute_quad", "x1", nodes)

    band, vctrl = PRESET.get(env["name"], PRESET["tt"])
    controls = {"band": band, "vctrl": vctrl, "bias": bias_start(env, cells, "x1")}
    text, window = deck(env, controls, devices)
    try:
        text = run_ngspice(env, "quad", text)
        results = {"sparse_solver": 0}
    except BenchError as error:
        # KLU fails the operating point of some mismatch samples at slow that ngspice's own
        # sparse solver solves; the whole search is then run again with that solver, from
        # the first deck's flip points where its sweep ran without an error
        failed = (env["dir"] / "quad.log").read_text(errors="replace")
        if not any(marker in failed for marker in OP_FAILED):
            raise
        log(f"{error}; the operating point failed with KLU, so the search runs again with the sparse solver")
        (env["dir"] / "quad.log").rename(env["dir"] / "quad_klu.log")
        text, window = deck(env, controls, devices, solver="sparse", flips=sweep_flips(failed))
        text = run_ngspice(env, "quad", text)
        results = {"sparse_solver": 1}
    results.update(figures(env, text, window))
    results["vce_max"], results["lv_max"] = read_limits(text, runs=results["runs"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, netlist.NetlistError) as error:
        print(f"quadrature bench: {error}", file=sys.stderr)
        sys.exit(1)
