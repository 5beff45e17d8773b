#!/usr/bin/env python3
"""Quadrature and duty cycle of the output buffer at 3.2 GHz, after the duty trim search."""

import argparse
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
from volute.bench import BenchError, bias_start, corner, limit_lines, read_limits, run_ngspice  # noqa: E402

TARGET = 3.2e9
PERIOD = 1 / TARGET
KEEP = ["xbias", "xvi", "xring", "xdiv4", "xdummy", "xobuf", "xduty"]
CELLS = ["vp_bias", "vp_vi", "vp_ring", "vp_div4", "vp_obuf", "vp_duty"]
CODE_BITS = 6
# The loop bench's oscillator part with the buffer failed its operating point at slow in a
# mismatch sample, while these two converged.
PARTS = [("ring", ["xbias", "xvi", "xring", "xdiv4", "xdummy"]),
         ("detector", ["xbias", "xvi", "xring", "xobuf", "xduty"])]
TRIM_NET = re.compile(r"x1\.xobuf\.(vtn|pdr|edr|trimb[iq]\d|g[pn][iq]\d|s[pn][iq]|m[iq][pn])$")
AVERAGED = {"ip": "aip", "in": "ain", "qp": "aqp", "qn": "aqn"}   # output and its averaging node in vp_duty

# Band and vctrl to start from, the schematic ring's presets for 3.2 GHz (doc/notes/loop-bench.md).
# The bench moves vctrl, and the band by one where vctrl would leave the window, by its own
# measurements, so the extracted ring starts from them as well.
PRESET = {"tt": (8, 0.70), "slow": (4, 0.73), "fast": (12, 0.54)}
KVCO_OVER_F = 0.25          # per volt, first correction only
BAND_STEP = 0.04            # frequency step of one band near mid-window (doc/notes/ring-bank.md)
WINDOW = (0.30, 0.85)
CORRECTIONS = 3             # trials whose period moves vctrl

# TIME STEPS
MAX_STEP = 6e-12            # 52 steps a cycle; 12 ps stopped tt with 'Timestep too small'

# TRIALS
AVERAGE_START = 1.0e-9      # each period's output means hold within 0.05 mV from 1.1 ns at tt
AVERAGE_CYCLES = 3
MEASURE_CYCLES = 8
SWEEP = 4e-3                # comparator input range searched for the flip point, each side of balance
SWEEP_STEP = 0.1e-3         # a twentieth of a trim step


def log(text):
    print(text, file=sys.stderr)


def start_state(env, bias, band, vctrl):
    """Every node of the deck, from the operating points of its ring and detector parts, each
    alone with vctrl forced, as the loop bench starts vp_top, and each output pair's common mode."""
    controls = {"kick": True, "bias": bias, "band": band, "icp": loop.PUMP_CODE, "reset": []}
    state, parts = loop.deck_state(env, "start", controls, vctrl, PARTS)
    nodes = parts["detector"]
    return state, {pair: (nodes[f"{pair}p"] + nodes[f"{pair}n"]) / 2 for pair in ("i", "q")}


# NUTMEG STEPS
# Vectors belong to the plot of the last run, so state across runs is kept in variables.

def code_sources(code, bus, vdd, width=CODE_BITS):
    """Lines that set the sources of a control bus to the value of variable code."""
    return [f"let level = {vdd}*(floor(${code}/{2 ** k}) - 2*floor(${code}/{2 ** (k + 1)}))\n"
            f"alter v{bus}{k} dc = $&level" for k in range(width)]


def flip_lines(vdd):
    """Flip point of each comparator of vp_duty, from a DC sweep of its averaged input.

    The averaging nodes are tied through 100 Ohm to the common mode of their output pair
    in the start state, and the sweep moves the p side against the n side. dutyi and dutyq
    cross vdd/2 where the comparator decides. A sweep reaches balance by continuation,
    which an operating point held near balance does not at slow.
    """
    lines = [f"alter rpre{output} = 100" for output in AVERAGED]
    lines += [f"dc vsweep {-SWEEP:.4e} {SWEEP:.4e} {SWEEP_STEP:.4e}"]
    for pair in ("i", "q"):
        lines += [f"let flip{pair} = 1", f"meas dc flip{pair} when v(duty{pair})={vdd / 2} cross=1",
                  f"set flip{pair} = \"$&flip{pair}\""]
    lines += ["echo flip $flipi $flipq"]
    lines += [f"alter rpre{output} = 1e12" for output in AVERAGED]
    return lines + ["destroy all"]


def average_lines(start, cycles):
    """Each output's mean over whole periods of its own pair, and the period of I.

    Each window starts and ends where its pair crosses, at mid-swing, because meas avg
    does not weigh the part steps at the window's ends. Over I's crossings the Q means
    were 1.8 mV off at tt, where Q is at full swing.
    """
    lines = []
    for pair in ("i", "q"):
        lines += [f"let ta{pair} = 0", f"let tb{pair} = 0",
                  f"meas tran ta{pair} when v({pair}p)=v({pair}n) cross=1 td={start:.5e}",
                  f"meas tran tb{pair} when v({pair}p)=v({pair}n) cross={2 * cycles + 1} td={start:.5e}"]
        for side in ("p", "n"):
            lines += [f"let mean{pair}{side} = 0",
                      f"meas tran mean{pair}{side} avg v({pair}{side}) from=$&ta{pair} to=$&tb{pair}"]
    lines += [f"let per = (tbi - tai)/{cycles}"]
    return lines + ["echo average $&meanip $&meanin $&meanqp $&meanqn $&per"]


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


def decision_lines(bit, vdd, settled):
    """The trial's decision, and the next trial's code.

    settled compares the trial's averaged difference with the comparator's flip point;
    otherwise dutyi and dutyq are read at the end of the trial.
    """
    if settled:
        lines = ["let di = meanip - meanin - ($flipi)", "let dq = meanqp - meanqn - ($flipq)"]
        high = 0
    else:
        lines = ["let di = v(dutyi)[length(v(dutyi)) - 1]", "let dq = v(dutyq)[length(v(dutyq)) - 1]"]
        high = vdd / 2
    lines += ["let codei = $codei", "let codeq = $codeq", f"echo decision {bit} $codei $codeq $&di $&dq",
              # A duty above 50 % sets the comparator output, which clears the trial bit
              f"if di > {high}", f"let codei = codei - {2 ** bit}", "end",
              f"if dq > {high}", f"let codeq = codeq - {2 ** bit}", "end"]
    if bit:
        lines += [f"let codei = codei + {2 ** (bit - 1)}", f"let codeq = codeq + {2 ** (bit - 1)}"]
    return lines + ["set codei = \"$&codei\"", "set codeq = \"$&codeq\""]


# DECK

def deck(env, controls, devices, wait=None):
    """The deck of the whole search, and the measurement window of its last run.

    Each trial is a run of its own from the operating point at its code, so that the trim
    sinks and their reference start settled, as after the logic's 160 ns a step. Without
    wait, the trial's averaged difference over whole periods, once the ring and buffer run
    at full swing, is compared with the flip point, which is where the detector's own
    average and comparator settle. With wait, each trial runs that long and the comparator
    outputs are read as they stand.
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

    limits = limit_lines(devices)
    saved = {"ip", "in", "qp", "qn", "dutyi", "dutyq"}
    saved |= set(re.findall(r"v\(([^)]+)\)", "\n".join(limits)))
    saved = sorted(saved - {"0"})

    trial_span = wait or AVERAGE_START + (AVERAGE_CYCLES + 1.2) * PERIOD
    window = (AVERAGE_START, AVERAGE_START + (MEASURE_CYCLES + 1.2) * PERIOD)
    lines = [
        f"quadrature and duty at {env['name']}",
        f".include {env['header']}",
        f".include {env['dir'] / 'cells.sp'}",
        f".include {env['dir'] / 'volute_quad.sp'}",
        "",
        "* The bandgap's operating point needs a shunt path to converge. At slow the operating",
        "* point converges only by source stepping, and only with a gmin of 1e-11 S, as in the vco bench.",
        ".option rshunt=1e9 klu method=trap gmin=1e-11",
        "",
        "* SUPPLIES AND CONTROLS",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        *sources,
        f"vforce x1.vctrl 0 dc {controls['vctrl']}",
        "",
        "x1 " + " ".join(nodes) + " volute_quad",
        "",
        "* OUTPUT LOADS",
        "cip ip 0 100f",
        "cin in 0 100f",
        "cqp qp 0 100f",
        "cqn qn 0 100f",
        "",
        "* SINK STAND-INS",
        "rloadcp vdd x1.ibcp 20k",
        "rloadvm vdd x1.ibvm 40k",
        "",
        "* COMPARATOR SWEEP",
        "vsweep sweep 0 dc 0",
        f"vcmi cmi 0 dc {controls['common']['i']:.6g}",
        f"vcmq cmq 0 dc {controls['common']['q']:.6g}",
        "epreip preip cmi sweep 0 1",
        "eprein prein 0 cmi 0 1",
        "epreqp preqp cmq sweep 0 1",
        "epreqn preqn 0 cmq 0 1",
        *[f"rpre{output} pre{output} x1.xduty.{node} 1e12" for output, node in AVERAGED.items()],
        "",
        "* START",
        # The ring's DC point is balanced, so 20 uA on one collector unbalances it and is
        # released at the start. Steps are kept short while it first reaches full swing.
        "ikick x1.c0p 0 pwl(0 20u 100p 0)",
        *loop.start_clock(),
        # Newton from the bias core alone fails at slow and fast with this many blocks, so
        # every node starts from its part's operating point, held by .ic in each trial's
        # operating point. The trim sinks and their reference are left free, because each
        # trial must start with them settled at its own code.
        *[f".nodeset v({node})={value:.6g}" for node, value in controls["state"].items()],
        *[f".ic v({node})={value:.6g}" for node, value in controls["state"].items() if not TRIM_NET.match(node)],
        "",
        *[".save " + " ".join(f"v({net})" for net in saved[k:k + 20]) for k in range(0, len(saved), 20)],
        ".control",
        "set num_threads=1",
        "set codei = 32",
        "set codeq = 32",
        f"set vctrl = {controls['vctrl']}",
        f"set band = {controls['band']}",
        "set fresh = 1",
        *(flip_lines(vdd) if wait is None else []),
    ]

    # SEARCH: one run a trial, from bit 5
    for number, bit in enumerate(range(CODE_BITS - 1, -1, -1)):
        lines += [*code_sources("codei", "trimi", vdd), *code_sources("codeq", "trimq", vdd),
                  f"tran {MAX_STEP:.3e} {trial_span:.5e} 0 {MAX_STEP:.3e}",
                  *average_lines(trial_span - (AVERAGE_CYCLES + 1.2) * PERIOD, AVERAGE_CYCLES),
                  *limits,
                  *decision_lines(bit, vdd, wait is None),
                  *(frequency_lines(number, vdd) if number < CORRECTIONS else []),
                  "destroy all"]

    # FINAL CODE
    lines += [*code_sources("codei", "trimi", vdd), *code_sources("codeq", "trimq", vdd),
              "echo trim $codei $codeq $vctrl $band",
              f"tran {MAX_STEP:.3e} {window[1] + 0.1e-9:.5e} 0 {MAX_STEP:.3e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {env['dir'] / 'quad.txt'} v(ip) v(in) v(qp) v(qn)",
              *limits, ".endc", ".end"]
    return "\n".join(lines) + "\n", window


# RESULTS

def figures(env, text, window, settled):
    found = {"average": [], "decision": [], "trim": None, "flip": None}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["average"] and len(words) == 6:
            found["average"].append([float(word) for word in words[1:]])
        elif words[:1] == ["decision"] and len(words) == 6:
            found["decision"].append([float(word) for word in words[1:]])
        elif words[:1] == ["flip"] and len(words) == 3:
            found["flip"] = [float(word) for word in words[1:]]
        elif words[:1] == ["trim"] and len(words) == 5:
            found["trim"] = (round(float(words[1])), round(float(words[2])), float(words[3]), round(float(words[4])))
    if len(found["decision"]) != CODE_BITS or len(found["average"]) != CODE_BITS or found["trim"] is None:
        raise BenchError("the trim search printed too few trials; see quad.log")
    if settled and found["flip"] is None:
        raise BenchError("the comparator sweep printed no flip point; see quad.log")
    if settled:
        flip_i, flip_q = found["flip"]
        log(f"comparator flip points: I {flip_i * 1e3:+.3f} mV, Q {flip_q * 1e3:+.3f} mV")
    for (bit, code_i, code_q, decide_i, decide_q), (ip, i_n, qp, qn, period) in zip(found["decision"], found["average"]):
        if period <= 0:
            raise BenchError(f"the trial of bit {bit:.0f} measured no period; see quad.log")
        log(f"bit {bit:.0f}: codes {code_i:.0f} and {code_q:.0f}, I {1e3 * (ip - i_n):+.3f} mV, "
            f"Q {1e3 * (qp - qn):+.3f} mV, decided on {decide_i:+.4g} and {decide_q:+.4g}, {1e-9 / period:.4f} GHz")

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
    trim_i, trim_q, vctrl, band = found["trim"]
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
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wait", type=float, help="ns a trial, with the comparator outputs read at its end")
    arguments = parser.parse_args()
    env = corner()
    cells = env["netlist"].read_text()
    present = netlist.parse_subcircuits(cells)
    missing = [cell for cell in CELLS if cell not in present]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing from {env['netlist']}")
    missing = set(AVERAGED.values()) - set(netlist.internal_nets(cells, "vp_duty"))
    if missing:
        raise BenchError(f"vp_duty has no averaging node {', '.join(sorted(missing))}")
    (env["dir"] / "cells.sp").write_text(cells)
    model = netlist.keep_instances(loop.top_text(), "volute_pll", KEEP, "volute_quad")
    (env["dir"] / "volute_quad.sp").write_text(model)
    nodes = ["0" if port == "vss" else port for port in loop.top_ports()]
    devices = netlist.flatten(cells + model, "volute_quad", "x1", nodes)

    band, vctrl = PRESET.get(env["name"], PRESET["tt"])
    bias = bias_start(env, cells, "x1")
    state, common = start_state(env, bias, band, vctrl)
    controls = {"band": band, "vctrl": vctrl, "state": {**state, **bias}, "common": common}
    wait = arguments.wait * 1e-9 if arguments.wait else None
    text, window = deck(env, controls, devices, wait)
    text = run_ngspice(env, "quad", text)
    results = figures(env, text, window, wait is None)
    results["vce_max"], results["lv_max"] = read_limits(text, runs=CODE_BITS + 1)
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
