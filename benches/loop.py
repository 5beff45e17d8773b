#!/usr/bin/env python3
"""Transistor loop run: preset band and vctrl, then lock of vp_top from a reference step."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from volute import loop as loopmodel  # noqa: E402
from volute import measure, netlist  # noqa: E402
from volute.bench import (BenchError, bias_start, bits, corner, limit_lines, read_limits,  # noqa: E402
                          read_operating_point, run_ngspice)

F_REF = 100e6
N = 32
TARGET = N * F_REF
DIVIDE_BITS = {24: (0, 0), 28: (1, 0), 32: (0, 1)}   # (div0, div1)
STEP = 0.2e-9
SETTLE = 1.0e-6
WINDOW = 0.3e-6
LOCK_BAND = 5e-12
MAX_STEP = 6e-12      # 50 steps a cycle at 3.3 GHz
SLICE = 20e-9
HOLD_RELEASE = 2e-9
CHECK_CYCLES = 10
FILTER = dict(r=10e3, c1=28e-12, c2=0.9e-12)

BLOCKS = ["vp_bias", "vp_pfd", "vp_cp", "vp_lpf", "vp_vmon", "vp_vi", "vp_ring",
          "vp_div4", "vp_c2c", "vp_tspc", "vp_obuf", "vp_duty"]


# ENVIRONMENT

def cells_text(env, standins):
    text = env["netlist"].read_text()
    if standins:
        text = netlist.strip_subcircuits(text, standins)
        text += "".join((ROOT / "benches" / "standins" / f"{name}.sp").read_text() for name in standins)
    return text


# DECK

def top_text():
    return (ROOT / "analog" / "vp_top.sp").read_text()


def top_nodes():
    """The nets on x1, one for each port of volute_pll in its order, vss on ground."""
    subcircuits = netlist.parse_subcircuits(top_text())
    if "volute_pll" not in subcircuits:
        raise BenchError("analog/vp_top.sp holds no volute_pll")
    return ["0" if port == "vss" else port for port in subcircuits["volute_pll"][0]]


# Consumers of the bias sinks, and the stand-in that loads a sink in a deck without its consumer
SINK_LOADS = {"xcp": "rloadcp vdd x1.ibcp 20k", "xvmon": "rloadvm vdd x1.ibvm 40k",
              "xduty": "rloaddt vdd x1.ibdt 40k", "xvi": "rloadvi vcc x1.ibvi 10k"}

# Parts of vp_top whose operating points, each alone, start the whole deck. Each part
# contributes the nodes of its own blocks, and the first part every other node it holds.
START_PARTS = [
    ("oscillator", ["xbias", "xvi", "xring", "xdiv4", "xdummy", "xc2c", "xtspc", "xobuf"]),
    ("detector", ["xbias", "xvi", "xring", "xobuf", "xduty"]),
    ("pump", ["xbias", "xpfd", "xcp", "xlpf", "xvmon"]),
]
START_NETS = {"detector": ["x1.ibdt"], "pump": ["x1.ibcp", "x1.ibvm", "x1.up", "x1.upb", "x1.dn", "x1.dnb"]}


def instances(model):
    return {line.split()[0].lower() for line in model.splitlines() if line[:1].lower() == "x"}


def top_deck(env, model, name, controls, reference, body):
    """A deck around x1, an instance of name (vp_top or a part of it) whose text is model."""
    vdd = env["vdd"]
    div0, div1 = DIVIDE_BITS[N]
    model_file = env["dir"] / f"{name}.sp"
    model_file.write_text(model)
    present = instances(model)
    lines = [
        "volute_pll loop",
        f".include {env['header']}",
        f".include {env['dir'] / 'cells.sp'}",
        f".include {model_file}",
        "",
        "* The bandgap's operating point needs a shunt path to converge. Trapezoidal steps, gear",
        "* at the default tolerance and gear with KLU at the default gmin each stopped the deck",
        "* with 'timestep too small' at an npn13G2 of vp_bias.",
        ".option rshunt=1e9 klu method=gear reltol=1e-4 gmin=1e-10",
        "",
        "* SUPPLIES AND CONTROLS",
        *(["vvcc vcc 0 dc {vcc}", "vvdd vdd 0 dc {vdd}"] if not controls.get("ramp") else
          [f"vvcc vcc 0 pwl(0 0 {controls['ramp']} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {controls['ramp']} {{vdd}})"]),
        *bits("band", controls["band"], 5, vdd),
        *bits("ctr", 32, 6, vdd),
        *bits("icp", controls["icp"], 4, vdd),
        f"vdiv0 div0 0 dc {vdd * div0}",
        f"vdiv1 div1 0 dc {vdd * div1}",
        *bits("trimi", 32, 6, vdd),
        *bits("trimq", 32, 6, vdd),
        f"vqen qen 0 dc {vdd}",
        "vbyp byp 0 dc 0",
        "vfreeze freeze 0 dc 0" if "freeze" in top_nodes() else "",
        (f"vpd pd 0 pwl(0 0 {controls['ramp']} {vdd})" if controls.get("ramp") else f"vpd pd 0 dc {vdd}")
        if controls.get("pd") else "vpd pd 0 dc 0",
        # A hold pulse resets the phase detector before the loop closes, as the sequencer
        # does. It starts after the operating point, which converges more easily without it.
        f"vhold hold 0 pwl(0 0 0.1n 0 0.2n {vdd} {HOLD_RELEASE} {vdd} {HOLD_RELEASE + 0.1e-9} 0)",
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vrefsource refsource 0 {reference}",
        "rref refsource ref 50",
        "",
        "x1 " + " ".join(top_nodes()) + f" {name}",
        "",
        "* OUTPUT LOADS",
        "cip ip 0 100f",
        "cin in 0 100f",
        "cqp qp 0 100f",
        "cqn qn 0 100f",
        "",
        # A bias sink whose consumer is not in the deck saturates, and a saturated sink
        # stopped the first time step with 'timestep too small'.
        "* SINK STAND-INS",
        *[load for block, load in SINK_LOADS.items() if "xbias" in present and block not in present],
        "",
        # The ring's DC point is balanced, so 20 uA on one collector unbalances it and is
        # released at the start. A 0.5 mA pulse stopped the fast corner with 'timestep too small'.
        "ikick x1.c0p 0 pwl(0 20u 100p 0)" if controls["kick"] and "xring" in present else "",
        "",
        "* START",
        *[f".ic v({node})={value:.6g}" for node, value in {**controls.get("state", {}), **controls["bias"]}.items()],
        *body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_pwl(first_edge, stop, vdd, edge=100e-12):
    """Reference rising edges at first_edge and every period after it, 100 ps edges."""
    points = ["0 0"]
    for k in range(int((stop - first_edge) * F_REF) + 1):
        rise = first_edge + k / F_REF
        fall = rise + 0.5 / F_REF
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {vdd}",
                   f"{fall - edge / 2:.6e} {vdd}", f"{fall + edge / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def part_state(env, name, controls, vctrl, part, keep):
    """Node voltages of one part of vp_top in its operating point, vctrl forced."""
    model = netlist.keep_instances(top_text(), "volute_pll", keep, f"volute_{part}")
    path = env["dir"] / f"{name}_{part}.raw"
    body = [
        f"vforce x1.vctrl 0 dc {vctrl}",
        # The feedback input has no driver in the pump part
        "rstartfb fb 0 10k" if "xtspc" not in keep else "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 2p 20p 0 6p",
        f"write {path}",
        ".endc",
    ]
    run_ngspice(env, f"{name}_{part}", top_deck(env, model, f"volute_{part}", controls, "dc 0", body))
    return read_operating_point(path)


def deck_state(env, name, controls, vctrl):
    """Every node of vp_top, from the operating points of its parts."""
    state, covered = {}, set()
    for part, keep in START_PARTS:
        nodes = part_state(env, name, controls, vctrl, part, keep)
        own = tuple(f"x1.{block}." for block in keep if block not in covered) if covered else ("x1.",)
        state.update({node: value for node, value in nodes.items()
                      if node.startswith(own) or node in START_NETS.get(part, [])})
        covered.update(keep)
    state.pop("x1.vctrl", None)
    return state


def run_deck(env, name, model, model_name, controls, reference, body):
    """Runs a deck from the bias core held at its ramp state.

    With the pump and the detector in the deck as well, Newton from that start does not
    converge at slow and fast. Every node is then held at the operating point of its own
    part of vp_top, so that the deck's operating point is solved device by device.
    """
    present = instances(model)
    if controls["bias"] and {"xring", "xobuf"} <= present and present & {"xcp", "xduty"}:
        vctrl = next((float(line.split("=")[1]) for line in body if line.startswith(".ic v(x1.vctrl)=")), 0.575)
        controls = {**controls, "state": deck_state(env, name, controls, vctrl)}
    return run_ngspice(env, name, top_deck(env, model, model_name, controls, reference, body))


# PRESET: BAND SEARCH AND VCTRL

PRESET_KEEP = ["xbias", "xvi", "xring", "xdiv4", "xdummy", "xc2c", "xtspc", "xobuf"]
KVCO_POINTS = (0.50, 0.65)
POINT_SPAN = 16e-9
POINT_WAIT = 10e-9    # the bias settles from its start state within 8 ns at slow


def preset(env, base):
    """Successive-approximation band search at mid-window, then vctrl for the target.

    Runs the oscillator, its loads and the divider chain of vp_top with vctrl forced.
    """
    vdd = env["vdd"]
    measure_line = ("let tap = v(x1.e1p) - v(x1.e1n)\n"
                    f"meas tran tper trig tap val=0 rise=1 td={POINT_WAIT} targ tap val=0 rise=11 td={POINT_WAIT}")
    band_sources = "\n".join(
        f"let bit{k} = floor(trial/{2**k}) - 2*floor(trial/{2**(k + 1)})\n"
        f"let level = bit{k}*{vdd}\n"
        f"alter vband{k} dc = $&level" for k in range(5))

    def point(tag, vctrl, span=POINT_SPAN, measure=measure_line):
        # A failed meas keeps the value of the last run, so each point starts from -1
        return [band_sources, f"alter vforce dc = {vctrl}", f"tran 2p {span} 0 {MAX_STEP}",
                "let tper = -1", "let tfb = -1", measure,
                "let freq = 10/tper", f"echo {tag} $&trial {vctrl} $&freq"]

    # Vectors belong to the plot of the last run, so state across runs is kept in variables
    body = [
        "vforce x1.vctrl 0 dc 0.575",
        ".control",
        "set num_threads=1",
        "set code = 0",
        "set bit = 16",
        "repeat 5",
        "let trial = $code + $bit",
        *point("point", 0.575),
        f"if freq > {TARGET}",
        "set code = $&trial",
        "end",
        "let half = floor($bit/2)",
        "set bit = $&half",
        "end",
        "let trial = $code",
        *[line for vctrl in KVCO_POINTS for line in point("point", vctrl)],
        "let trial = $code + 1",
        *point("point", 0.575),
        # The next faster band with vctrl at the rail, where the divider must still count
        "let trial = $code - 1",
        "if trial < 0",
        "let trial = 0",
        "end",
        *point("rail", vdd, POINT_WAIT + 20e-9, measure_line
               + f"\nmeas tran tfb trig v(fb) val={vdd / 2} rise=1 td={POINT_WAIT} targ v(fb) val={vdd / 2} rise=2 td={POINT_WAIT}"
               + "\nlet ratio = tfb/(tper/10)\necho ratio $&ratio"),
        ".endc",
    ]
    controls = {**base, "band": 0, "icp": 5}
    model = netlist.keep_instances(top_text(), "volute_pll", PRESET_KEEP, "volute_osc")
    text = run_deck(env, "preset", model, "volute_osc", controls, "dc 0", body)

    points, rail = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            points[(int(float(words[1])), float(words[2]))] = float(words[3])
        elif words[:1] == ["rail"]:
            rail.update(rail_band=int(float(words[1])), rail_f_ghz=float(words[3]) / 1e9)
        elif words[:1] == ["ratio"]:
            rail["rail_count_error"] = abs(float(words[1]) - N)
    if any(f <= 0 for f in points.values()) or rail.get("rail_f_ghz", 1) <= 0:
        raise BenchError("a preset point measured no oscillation; see preset.log")
    code = max((band for (band, vctrl), f in points.items() if vctrl == 0.575 and f > TARGET), default=None)
    if code is None or len(rail) != 3 or any((code, v) not in points for v in KVCO_POINTS):
        raise BenchError("the band search printed too few points; see preset.log")

    # Kvco/f from the found band; pick the band whose vctrl for the target lies nearest mid-window
    volts = np.array(KVCO_POINTS)
    kvco_over_f = float(np.diff(np.log([points[(code, v)] for v in KVCO_POINTS]))[0] / np.diff(volts)[0])
    choices = []
    for band in (code, code + 1):
        if (band, 0.575) in points:
            vctrl = 0.575 + np.log(TARGET / points[(band, 0.575)]) / kvco_over_f
            choices.append((abs(vctrl - 0.575), band, float(vctrl)))
    _, band, vctrl = min(choices)
    return {"band": band, "vctrl": vctrl, "kvco_over_f": kvco_over_f,
            "f_mid": points[(band, 0.575)], **rail}


# SLICE: FIRST FEEDBACK EDGE AND DEVICE LIMITS

def slice_run(env, controls, vctrl, complete=True):
    """The whole transistor deck with the reference held low, for SLICE seconds."""
    model = top_text()
    cells = (env["dir"] / "cells.sp").read_text()
    devices = netlist.flatten(cells + model, "volute_pll", "x1", top_nodes())
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        ".control",
        "set num_threads=1",
        f"tran 2p {SLICE} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'slice.txt'} v(fb) v(x1.vctrl) i(vvcc) i(vvdd)",
        *limit_lines(devices, require=("npn", "lv") if complete else ()),
        ".endc",
    ]
    text = run_deck(env, "slice", model, "volute_pll", controls, "dc 0", body)
    vce_max, lv_max = read_limits(text)
    data = measure.read_wrdata(env["dir"] / "slice.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise")
    edges = edges[edges > HOLD_RELEASE + 1e-9]
    if edges.size == 0:
        raise BenchError("no feedback edge in the slice after the loop closes")
    return {"first_edge": float(edges[0]), "vce_max": vce_max, "lv_max": lv_max}


# WHOLE TRANSISTOR RUN

def full_run(env, controls, vctrl, first_edge):
    """The whole transistor deck from the preset with the reference step, to lock and beyond."""
    stop = first_edge + SETTLE + WINDOW
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        ".save v(ref) v(fb) v(ip) v(in) v(x1.vctrl) i(vvcc) i(vvdd)",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'loop.txt'} v(ref) v(fb) v(ip) v(in) v(x1.vctrl) i(vvcc) i(vvdd)",
        ".endc",
    ]
    reference = reference_pwl(first_edge + STEP, stop, env["vdd"])
    run_deck(env, "loop", top_text(), "volute_pll", controls, reference, body)
    data = measure.read_wrdata(env["dir"] / "loop.txt")
    results = settling(env, data)
    output = measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise")
    output = output[output >= data["time"][-1] - WINDOW]
    if output.size < 100:
        raise BenchError(f"only {output.size} output edges in the window")
    f_out = (output.size - 1) / (output[-1] - output[0])
    results["locked"] = int(results["locked"] and abs(f_out / TARGET - 1) < 1e-4)
    results["spur_dbc"] = measure.spur_dbc(output, F_REF)
    results["power_mw"] = power(env, data, data["time"][-1] - WINDOW) * 1e3
    return results


def settling(env, data):
    """Lock, lock time and static phase error from the reference and feedback edges."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], env["vdd"] / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], env["vdd"] / 2, "rise")
    if ref.size < 20 or fb.size < 20:
        raise BenchError(f"only {ref.size} reference and {fb.size} feedback edges")
    offsets = measure.edge_offsets(ref, fb)
    window_start = t[-1] - WINDOW
    final = float(np.mean(offsets[ref >= window_start]))

    # Lock is held from the first reference edge after which every offset stays in band
    outside = np.nonzero(np.abs(offsets - final) > LOCK_BAND)[0]
    if outside.size == 0:
        settled = ref[0]
    elif outside[-1] + 1 < ref.size:
        settled = ref[outside[-1] + 1]
    else:
        settled = np.inf
    return {
        "locked": int(settled <= window_start),
        "lock_time_ns": (settled - ref[0]) * 1e9 if np.isfinite(settled) else (t[-1] - ref[0]) * 1e9,
        "phase_error_ps": abs(final) * 1e12,
        "phase_error_signed_ps": final * 1e12,
        "sim_span_ns": t[-1] * 1e9,
        "sim_points": t.size,
    }


def power(env, data, start):
    t = data["time"]
    supplies = [(np.full_like(t, env["vcc"]), -data["i(vvcc)"]), (np.full_like(t, env["vdd"]), -data["i(vvdd)"])]
    return measure.average_power(t, supplies, start=start)


# TWO-RUN METHOD

SETTLE_KEEP = ["xbias", "xpfd", "xcp", "xlpf", "xvmon"]
FEEDBACK_START = 5e-9


def settle_run(env, controls, found):
    """Transistor pump and phase detector, with the oscillator and dividers as a fitted model.

    The model runs at the feedback rate, f(vctrl)/N, with f(vctrl) = f_mid exp(k (vctrl - 0.575))
    fitted to the preset's points at this corner, so the run needs no 3.2 GHz steps.
    """
    f_fb = found["f_mid"] / N
    stop = FEEDBACK_START + SETTLE + WINDOW
    phase = 1.5 * np.pi - 2 * np.pi * f_fb * FEEDBACK_START   # first rising feedback edge at FEEDBACK_START
    body = [
        "* OSCILLATOR AND DIVIDERS, FITTED MODEL",
        f"bomega omega 0 v = {f_fb / 1e8:.9g}*exp({found['kvco_over_f']:.6g}*(v(x1.vctrl) - 0.575))",
        "cx x 0 1p",
        "cy y 0 1p",
        "rx x 0 1g",
        "ry y 0 1g",
        f"bx 0 x i = {2 * np.pi:.9f}*1e-4*v(omega)*(-v(y) + 0.2*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))",
        f"by 0 y i = {2 * np.pi:.9f}*1e-4*v(omega)*(v(x) + 0.2*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))",
        f"bfeedback fbdrive 0 v = {env['vdd'] / 2}*(1 + tanh(70*v(x)))",
        "rfeedback fbdrive fb 200",
        f".ic v(x)={np.cos(phase):.9f} v(y)={np.sin(phase):.9f} v(x1.vctrl)={found['vctrl']}",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop} 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'settle.txt'} v(ref) v(fb) v(x1.vctrl)",
        ".endc",
    ]
    model = netlist.keep_instances(top_text(), "volute_pll", SETTLE_KEEP, "volute_pump")
    reference = reference_pwl(FEEDBACK_START + STEP, stop, env["vdd"])
    run_deck(env, "settle", model, "volute_pump", {**controls, "kick": False}, reference, body)
    data = measure.read_wrdata(env["dir"] / "settle.txt")
    results = settling(env, data)

    # Reference spur from the vctrl ripple through the fitted oscillator gain
    t = data["time"]
    window = t >= t[-1] - WINDOW
    ripple = measure.tone_amplitude(t[window], data["v(x1.vctrl)"][window], F_REF)
    beta = found["kvco_over_f"] * TARGET * ripple / F_REF
    results["spur_dbc"] = 20 * np.log10(max(beta, 1e-15) / 2)
    results["ripple_mv"] = ripple * 1e3
    return results


def check_run(env, controls, vctrl, first_edge):
    """Ten reference cycles on the whole transistor deck, started in lock with the reference step.

    The loop must count N output cycles a reference period and correct in the right sense:
    the reference lags, so vctrl must fall and the offset shrink.
    """
    stop = first_edge + STEP + CHECK_CYCLES / F_REF
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        ".save v(ref) v(fb) v(ip) v(in) v(x1.vctrl) i(vvcc) i(vvdd)",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'check.txt'} v(ref) v(fb) v(ip) v(in) v(x1.vctrl) i(vvcc) i(vvdd)",
        ".endc",
    ]
    reference = reference_pwl(first_edge + STEP, stop, env["vdd"])
    run_deck(env, "check", top_text(), "volute_pll", controls, reference, body)
    data = measure.read_wrdata(env["dir"] / "check.txt")
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], env["vdd"] / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], env["vdd"] / 2, "rise")
    output = measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise")
    if fb.size < CHECK_CYCLES:
        raise BenchError(f"only {fb.size} feedback edges in the check run")
    counts = [np.count_nonzero((output >= a) & (output < b)) for a, b in zip(fb[:-1], fb[1:])]
    offsets = measure.edge_offsets(ref, fb)
    vctrl_start = float(np.interp(ref[0], t, data["v(x1.vctrl)"]))
    vctrl_end = float(np.interp(ref[-1], t, data["v(x1.vctrl)"]))
    corrects = vctrl_end < vctrl_start and abs(offsets[-1]) < abs(offsets[0])
    return {
        "check_count_ok": int(all(count == N for count in counts)),
        "check_correction_ok": int(corrects),
        "check_offset_first_ps": offsets[0] * 1e12,
        "check_offset_last_ps": offsets[-1] * 1e12,
        "power_mw": power(env, data, fb[len(fb) // 2]) * 1e3,
        "check_span_ns": t[-1] * 1e9,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="", help="blocks to replace by bench stand-ins, comma-separated, or all")
    parser.add_argument("--full", action="store_true", help="one whole transistor run in place of the two-run method")
    arguments = parser.parse_args()
    standins = BLOCKS if arguments.standin == "all" else [name for name in arguments.standin.split(",") if name]
    unknown = set(standins) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no such block: {', '.join(sorted(unknown))}")

    env = corner()
    (env["dir"] / "cells.sp").write_text(cells_text(env, standins))
    base = {"kick": "vp_ring" not in standins,
            "bias": {} if "vp_bias" in standins else bias_start(env, (env["dir"] / "cells.sp").read_text(), "x1")}

    found = preset(env, base)
    code = loopmodel.choose_pump_code(found["kvco_over_f"], F_REF, **FILTER)
    controls = {**base, "band": found["band"], "icp": code}
    results = {"band": found["band"], "vctrl_preset": found["vctrl"], "kvco_over_f": found["kvco_over_f"],
               "pump_code": code, "rail_band": found["rail_band"], "rail_f_ghz": found["rail_f_ghz"],
               "rail_count_error": found["rail_count_error"]}

    sliced = slice_run(env, controls, found["vctrl"], complete=not standins)
    results.update(vce_max=sliced["vce_max"], lv_max=sliced["lv_max"])

    if arguments.full:
        results.update(full_run(env, controls, found["vctrl"], sliced["first_edge"]))
    else:
        settled = settle_run(env, controls, found)
        checked = check_run(env, controls, found["vctrl"], sliced["first_edge"])
        results.update(settled)
        results.update(checked)
        results["locked"] = int(settled["locked"] and checked["check_count_ok"] and checked["check_correction_ok"])

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, netlist.NetlistError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
