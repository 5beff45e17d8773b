#!/usr/bin/env python3
"""Transistor loop run: preset band and vctrl, then lock of vp_top from a reference step."""

import argparse
import concurrent.futures
import functools
import importlib.util
import multiprocessing
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from volute import measure, netlist  # noqa: E402
from volute.loop import RESET_CODE  # noqa: E402
from volute.bench import (BenchError, bias_start, corner, limit_lines, read_limits,  # noqa: E402
                          read_operating_point, run_ngspice)

F_REF = 100e6
N = 32
TARGET = N * F_REF
DIVIDE_BITS = {24: (0, 0), 28: (1, 0), 32: (0, 1)}   # (div0, div1)
STEP = 0.2e-9
SETTLE = 1.0e-6
WINDOW = 0.2e-6       # lock window at the end of the settle run
LOCK_BAND = 5e-12
MAX_STEP = 6e-12      # 50 steps a cycle at 3.3 GHz
START_STEP = 6e-12    # breakpoint spacing while the ring starts
START_SPAN = 1e-9
SLICE = 20e-9
PUMP_CODE = RESET_CODE   # the ICP register's reset value, which the sequencer applies
CHECK_CYCLES = 10
SPUR_TREND = 5        # degree of the settling taken out of the check run's spur fit
REFERENCE_EDGE = 100e-12

BLOCKS = ["vp_bias", "vp_pfd", "vp_cp", "vp_lpf", "vp_vmon", "vp_vi", "vp_ring",
          "vp_div4", "vp_c2c", "vp_tspc", "vp_obuf", "vp_duty"]


# ENVIRONMENT

def cells_text(env, standins):
    text = env["netlist"].read_text()
    if standins:
        text = netlist.strip_subcircuits(text, standins)
        text += "".join((ROOT / "benches" / "standins" / f"{name}.sp").read_text() for name in standins)
    return text


# PORTS

SUPPLIES = {"vcc", "vdd", "vss"}
OUTPUTS = {"fb", "wide", "low", "high", "dutyi", "dutyq", "ip", "in", "qp", "qn"}
LOOP_CLOSE = 2e-9


def top_ports():
    """Ports of volute_pll in the order of its .subckt line."""
    subcircuits = netlist.parse_subcircuits(top_text())
    if "volute_pll" not in subcircuits:
        raise BenchError("analog/vp_top.sp holds no subcircuit volute_pll")
    return subcircuits["volute_pll"][0]


def top_nodes():
    return ["0" if port == "vss" else port for port in top_ports()]


def input_levels(controls, vdd):
    """DC level of every control input, codes as in the register map."""
    levels = {"pd": 0, "hold": 0, "qen": vdd, "byp": 0}
    for bus, width, code in (("band", 5, controls["band"]), ("ctr", 6, 32), ("icp", 4, controls["icp"]),
                             ("trimi", 6, 32), ("trimq", 6, 32)):
        levels.update({f"{bus}{k}": vdd * ((code >> k) & 1) for k in range(width)})
    div0, div1 = DIVIDE_BITS[N]
    levels.update(div0=vdd * div0, div1=vdd * div1)
    return levels


def input_sources(controls, vdd):
    """A source on every input port of volute_pll; a port the bench does not know stops it."""
    sources = {port: f"dc {level}" for port, level in input_levels(controls, vdd).items()}
    # freeze holds the PFD in reset through the operating point and is released over 1 ns,
    # because a 100 ps edge on hold stopped the fast deck in vp_bias.
    sources["freeze"] = f"pwl(0 {vdd} {LOOP_CLOSE} {vdd} {LOOP_CLOSE + 1e-9} 0)"
    if controls.get("pd"):
        sources["pd"] = f"pwl(0 0 {controls['ramp']} {vdd})" if controls.get("ramp") else f"dc {vdd}"
    lines = []
    for port in top_ports():
        if port in SUPPLIES or port in OUTPUTS or port == "ref":
            continue
        if port not in sources:
            raise BenchError(f"port {port} of volute_pll has no source in the loop bench")
        lines.append(f"v{port} {port} 0 {sources[port]}")
    return lines


def loop_start():
    """Time after which the PFD acts on feedback edges."""
    return LOOP_CLOSE + 1e-9 if "freeze" in top_ports() else 0.0


# Storage nodes of vp_pfd in the state that its reset leaves, as fractions of vdd
PFD_RESET = {"upn": 1, "dnn": 1, "upx": 0, "dnx": 0, "rst": 0}


def pfd_reset(cells, vdd, standins):
    """.ic lines that start the PFD in reset where no freeze port can hold it there."""
    if "freeze" in top_ports() or "vp_pfd" in standins:
        return []
    missing = set(PFD_RESET) - set(netlist.internal_nets(cells, "vp_pfd"))
    if missing:
        raise BenchError(f"vp_pfd has no node {', '.join(sorted(missing))} to start in reset")
    return [".ic " + " ".join(f"v(x1.xpfd.{net})={level * vdd:.6g}" for net, level in PFD_RESET.items())]


# DECK

@functools.cache
def top_text():
    return (ROOT / "analog" / "vp_top.sp").read_text()


# Consumers of the bias sinks, and the stand-in that loads a sink in a deck without its consumer
# 100 fF on each output pin
OUTPUT_LOADS = ["* OUTPUT LOADS", "cip ip 0 100f", "cin in 0 100f", "cqp qp 0 100f", "cqn qn 0 100f"]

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
        f".option rshunt=1e9 klu method=gear reltol={controls.get('reltol', 1e-4):g} gmin=1e-10",
        "",
        "* SUPPLIES AND CONTROLS",
        *(["vvcc vcc 0 dc {vcc}", "vvdd vdd 0 dc {vdd}"] if not controls.get("ramp") else
          [f"vvcc vcc 0 pwl(0 0 {controls['ramp']} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {controls['ramp']} {{vdd}})"]),
        *input_sources(controls, vdd),
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vrefsource refsource 0 {reference}",
        "rref refsource ref 50",
        "",
        "x1 " + " ".join(top_nodes()) + f" {name}",
        "",
        *OUTPUT_LOADS,
        "",
        # A bias sink whose consumer is not in the deck saturates, and a saturated sink
        # stopped the first time step with 'timestep too small'.
        "* SINK STAND-INS",
        *[load for block, load in SINK_LOADS.items() if "xbias" in present and block not in present],
        "",
        # The ring's DC point is balanced, so 20 uA on one collector unbalances it and is
        # released at the start. A 0.5 mA pulse stopped the fast corner with 'timestep too small'.
        # While the ring first reaches full swing, 6 ps steps stopped the fast deck in its first
        # 0.25 ns, so the steps are kept shorter over the first ns.
        *(["ikick x1.c0p 0 pwl(0 20u 100p 0)", *start_clock()] if controls["kick"] and "xring" in present
          else []),
        "",
        "* START",
        *[f".ic v({node})={value:.6g}" for node, value in {**controls.get("state", {}), **controls["bias"]}.items()],
        *body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_clock(span=None):
    """A source with a breakpoint every START_STEP over the first span (START_SPAN unless
    given) and none after it.

    ngspice cannot change the step limit within a run. It cuts the step to a tenth of the
    breakpoint spacing after each breakpoint, so the steps stay near 1 ps (3 ps at most)
    over the start, and MAX_STEP holds afterwards.
    """
    span = START_SPAN if span is None else span
    times = np.arange(0, span + START_STEP / 2, START_STEP)
    if times.size < 2:
        return []
    points = [f"{time:.4e} {1e-3 * (k % 2):g}" for k, time in enumerate(times)]
    lines = ["vstartclock startclock 0 pwl(" + " ".join(points[:8])]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(8, len(points), 8)]
    lines[-1] += ")"
    return [*lines, "rstartclock startclock 0 1k"]


def reference_pwl(first_edge, stop, vdd, edge=100e-12):
    """Reference rising edges at first_edge and every period after it, 100 ps edges."""
    points = ["0 0"]
    for k in range(int((stop - first_edge) * F_REF) + 1):
        rise = first_edge + k / F_REF
        fall = rise + 0.5 / F_REF
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {vdd}",
                   f"{fall - edge / 2:.6e} {vdd}", f"{fall + edge / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def part_state(env, name, controls, vctrl, part, keep, fb_level=0.0):
    """Node voltages of one part of vp_top in its operating point, vctrl forced.

    A part without the counter holds fb at fb_level, the counter's level in the first part,
    so that the PFD's receiver starts in the state of its input.
    """
    model = netlist.keep_instances(top_text(), "volute_pll", keep, f"volute_{part}")
    path = env["dir"] / f"{name}_{part}.raw"
    body = [
        f"vforce x1.vctrl 0 dc {vctrl}",
        *([f"vstartfb fbstart 0 dc {fb_level:.6g}", "rstartfb fbstart fb 10k"] if "xtspc" not in keep else []),
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 2p 20p 0 6p",
        f"write {path}",
        ".endc",
    ]
    run_ngspice(env, f"{name}_{part}", top_deck(env, model, f"volute_{part}", controls, "dc 0", body))
    return read_operating_point(path)


def deck_state(env, name, controls, vctrl, parts=START_PARTS):
    """Every node of vp_top, from the operating points of its parts, and each part's own nodes."""
    state, covered, fb_level, found = {}, set(), 0.0, {}
    for part, keep in parts:
        nodes = found[part] = part_state(env, name, controls, vctrl, part, keep, fb_level)
        if "xtspc" in keep:
            if "fb" not in nodes:
                raise BenchError(f"the {part} part's operating point holds no fb")
            fb_level = nodes["fb"]
        own = tuple(f"x1.{block}." for block in keep if block not in covered) if covered else ("x1.",)
        state.update({node: value for node, value in nodes.items()
                      if node.startswith(own) or node in START_NETS.get(part, [])})
        covered.update(keep)
    state.pop("x1.vctrl", None)
    return state, found


def run_deck(env, name, model, model_name, controls, reference, body):
    """Runs a deck from the bias core held at its ramp state.

    With the pump and the detector in the deck as well, Newton from that start does not
    converge at slow and fast. Every node is then held at the operating point of its own
    part of vp_top, so that the deck's operating point is solved device by device.
    """
    present = instances(model)
    if controls["bias"] and {"xring", "xobuf"} <= present and present & {"xcp", "xduty"}:
        vctrl = next((float(line.split("=")[1]) for line in body if line.startswith(".ic v(x1.vctrl)=")), 0.575)
        controls = {**controls, "state": deck_state(env, name, controls, vctrl)[0]}
    return run_ngspice(env, name, top_deck(env, model, model_name, controls, reference, body))


# PRESET: BAND SEARCH AND VCTRL

PRESET_KEEP = ["xbias", "xvi", "xring", "xdiv4", "xdummy", "xc2c", "xtspc", "xobuf"]
MID = 0.575
KVCO_POINT = 0.50
# The ring still drifts by 1 to 3e-5 a ns at 8 ns, so vctrl_preset moves by 0.3 mV at most against a 10 ns wait
POINT_WAIT = 8e-9
POINT_SPAN = POINT_WAIT + 4e-9
RAIL_WAIT = 10e-9
RAIL_SPAN = RAIL_WAIT + 20e-9


def band_sources(vdd):
    """Nutmeg lines that set the band inputs to the code held in the vector trial."""
    return "\n".join(
        f"let bit{k} = floor(trial/{2**k}) - 2*floor(trial/{2**(k + 1)})\n"
        f"let level = bit{k}*{vdd}\n"
        f"alter vband{k} dc = $&level" for k in range(5))


def point_lines(tag, vctrl, vdd, wait, span, count=False):
    """One oscillator point: the band in trial, vctrl forced, the ring frequency over ten
    periods after wait, and with count the feedback period in ring periods."""
    measures = ["let tap = v(x1.e1p) - v(x1.e1n)",
                f"meas tran tper trig tap val=0 rise=1 td={wait} targ tap val=0 rise=11 td={wait}"]
    if count:
        measures += [f"meas tran tfb trig v(fb) val={vdd / 2} rise=1 td={wait} targ v(fb) val={vdd / 2} rise=2 td={wait}",
                     "let ratio = tfb/(tper/10)", "echo ratio $&ratio"]
    # A failed meas keeps the value of the last run, so each point starts from -1
    return [band_sources(vdd), f"alter vforce dc = {vctrl}", f"tran 2p {span} 0 {MAX_STEP}",
            "let tper = -1", "let tfb = -1", *measures,
            "let freq = 10/tper", f"echo {tag} $&trial {vctrl} $&freq"]


def oscillator_run(env, name, base, lines):
    """The oscillator part of vp_top with vctrl forced, running the nutmeg lines given."""
    body = [f"vforce x1.vctrl 0 dc {MID}", ".control", "set num_threads=1", *lines, ".endc"]
    controls = {**base, "band": 0, "icp": PUMP_CODE}
    model = netlist.keep_instances(top_text(), "volute_pll", PRESET_KEEP, "volute_osc")
    return run_deck(env, name, model, "volute_osc", controls, "dc 0", body)


def preset(env, base, fitted=None):
    """Band and vctrl for the target, and the band of the rail point.

    Runs the oscillator, its loads and the divider chain of vp_top with vctrl forced. With
    fitted (band, vctrl, kvco_over_f and f_mid from the corner's fit) one point at the fitted
    band and vctrl is run; otherwise a successive-approximation band search at mid-window.
    """
    vdd = env["vdd"]

    def point(tag, vctrl):
        return point_lines(tag, vctrl, vdd, POINT_WAIT, POINT_SPAN)

    # Vectors belong to the plot of the last run, so state across runs is kept in variables
    search = [
        "set code = 0",
        "set bit = 16",
        "repeat 5",
        "let trial = $code + $bit",
        *point("point", MID),
        f"if freq > {TARGET}",
        "set code = $&trial",
        "end",
        "let half = floor($bit/2)",
        "set bit = $&half",
        "end",
        # Band code + 1 was the trial at the lowest zero bit of code, so it is measured already
        "let trial = $code",
        *point("point", KVCO_POINT),
    ]
    lines = search if fitted is None else [f"let trial = {fitted['band']}", *point("point", f"{fitted['vctrl']:.6f}")]
    text = oscillator_run(env, "preset", base, lines)

    points = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            points[(int(float(words[1])), float(words[2]))] = float(words[3])
    if any(f <= 0 for f in points.values()):
        raise BenchError("a preset point measured no oscillation; see preset.log")
    if fitted is not None:
        return {**whole_deck_preset(fitted, points), "rail_band": max(fitted["band"] - 1, 0)}

    code = max((band for (band, vctrl), f in points.items() if vctrl == MID and f > TARGET), default=None)
    if code is None or (code, KVCO_POINT) not in points:
        raise BenchError("the band search printed too few points; see preset.log")

    # Kvco/f of the found band; pick the band whose vctrl for the target lies nearest mid-window
    kvco_over_f = float(np.log(points[(code, MID)] / points[(code, KVCO_POINT)]) / (MID - KVCO_POINT))
    choices = []
    for band in (code, code + 1):
        if (band, MID) in points:
            vctrl = MID + np.log(TARGET / points[(band, MID)]) / kvco_over_f
            choices.append((abs(vctrl - MID), band, float(vctrl)))
    _, band, vctrl = min(choices)
    return {"band": band, "vctrl": vctrl, "kvco_over_f": kvco_over_f, "f_mid": points[(band, MID)], "vmid": MID,
            "rail_band": max(code - 1, 0)}


def rail_point(env, base, band):
    """The count with the next faster band at vctrl = vdd, where the divider must still count.

    No later run needs it, so it runs beside the check run rather than ahead of it.
    """
    vdd = env["vdd"]
    text = oscillator_run(env, "rail", base, [f"let trial = {band}",
                                              *point_lines("rail", vdd, vdd, RAIL_WAIT, RAIL_SPAN, count=True)])
    rail = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["rail"]:
            rail.update(rail_band=int(float(words[1])), rail_f_ghz=float(words[3]) / 1e9)
        elif words[:1] == ["ratio"]:
            rail["rail_count_error"] = abs(float(words[1]) - N)
    if rail.get("rail_f_ghz", 1) <= 0:
        raise BenchError("the rail point measured no oscillation; see rail.log")
    if len(rail) != 3 or rail["rail_band"] != band:
        raise BenchError("the rail point printed no count; see rail.log")
    return rail


def whole_deck_preset(fitted, points):
    """The fitted preset moved onto the ring of the whole deck, from one point at the fitted vctrl.

    The fit's lean ring deck and the oscillator part of vp_top differ by several tenths of a
    percent, which the check run would see as a frequency step of tens of ps a reference cycle.
    """
    f_point = [f for (band, _), f in points.items() if band == fitted["band"]]
    if len(f_point) != 1:
        raise BenchError("the preset printed no point at the fitted band and vctrl; see preset.log")
    k = fitted["kvco_over_f"]
    return {**fitted, "vctrl": fitted["vctrl"] + np.log(TARGET / f_point[0]) / k,
            "f_mid": f_point[0] * np.exp(-k * (fitted["vctrl"] - fitted["vmid"])),
            "vctrl_fit": fitted["vctrl"], "fit_error_pct": 100 * (TARGET / f_point[0] - 1)}


# SLICE: FIRST FEEDBACK EDGE AND DEVICE LIMITS

def slice_run(env, controls, vctrl, complete=True):
    """The whole transistor deck with the reference held low, up to 1 ns after the first
    feedback edge that the PFD acts on, or SLICE seconds at most."""
    model = top_text()
    cells = (env["dir"] / "cells.sp").read_text()
    devices = netlist.flatten(cells + model, "volute_pll", "x1", top_nodes())
    low, high = 0.3 * env["vdd"], 0.7 * env["vdd"]
    start = loop_start()
    stops = first_edge_stops(start, low, high, f"tran 2p {SLICE} 0 {MAX_STEP}")
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        *controls.get("reset", []),
        ".control",
        "set num_threads=1",
        *stops,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'slice.txt'} v(fb) v(x1.vctrl) i(vvcc) i(vvdd)",
        *limit_lines(devices, require=("npn", "lv") if complete else ()),
        ".endc",
    ]
    text = run_deck(env, "slice", model, "volute_pll", controls, "dc 0", body)
    vce_max, lv_max = read_limits(text)
    data = measure.read_wrdata(env["dir"] / "slice.txt")
    return {"first_edge": first_feedback_edge(env, data, start), "slice_span_ns": data["time"][-1] * 1e9,
            "vce_max": vce_max, "lv_max": lv_max}


def first_edge_stops(start, low, high, transient):
    """Nutmeg lines that run transient until 1 ns after the first rising fb edge after start.

    Each stop ends the transient there, and resume carries it on to the next one.
    """
    lines = [f"stop when time > {start}", transient, "delete all"] if start > 0 else []
    lines += [
        f"stop when v(fb) < {low}",
        "resume" if start > 0 else transient,
        "delete all",
        f"stop when v(fb) > {high}",
        "resume",
        "delete all",
        "let edge = time[length(time) - 1]",
        "let finish = edge + 1n",
        "stop when time > $&finish",
        "resume",
    ]
    return lines


def first_feedback_edge(env, data, start):
    low, high = 0.3 * env["vdd"], 0.7 * env["vdd"]
    edges = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise", hysteresis=high - low)
    edges = edges[edges > start]
    if edges.size == 0:
        raise BenchError("no feedback edge after the loop closes")
    return float(edges[0])


# WHOLE TRANSISTOR RUN

def full_run(env, controls, vctrl, first_edge):
    """The whole transistor deck from the preset with the reference step, to lock and beyond."""
    stop = first_edge + SETTLE + WINDOW
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        *controls.get("reset", []),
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


def reference_offsets(env, data):
    """Reference edge times and the feedback offset at each of them."""
    ref = measure.crossings(data["time"], data["v(ref)"], env["vdd"] / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise")
    if ref.size < 20 or fb.size < 20:
        raise BenchError(f"only {ref.size} reference and {fb.size} feedback edges")
    return ref, measure.edge_offsets(ref, fb)


def settling(env, data):
    """Lock, lock time and static phase error from the reference and feedback edges."""
    t = data["time"]
    ref, offsets = reference_offsets(env, data)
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
SETTLE_STEP = 20e-12
SETTLE_RELTOL = 3e-4


def feedback_stage(cells, vdd, standins):
    """The devices of vp_tspc that drive fb, copied with their gates on fbgate.

    The settle run drives fb through them, so the PFD sees the edge and source impedance
    of the counter's own output stage and fb keeps its wire load.
    """
    if "vp_tspc" in standins:
        return [f"bfeedback fbdrive 0 v = {vdd} - v(fbgate)", "rfeedback fbdrive fb 200"]
    ports, instances = netlist.parse_subcircuits(cells)["vp_tspc"]
    local = {"vss": "0", "vdd": "vdd", "fb": "fb"}
    stage, gates = [], set()
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes[-1].lower().startswith("sg13_lv") and nodes[0].lower() == "fb":
            gates.add(nodes[1].lower())
            mapped = [local.get(node.lower(), "fbgate" if node.lower() == nodes[1].lower() else None)
                      for node in nodes[:-1]]
            if None in mapped:
                raise BenchError(f"vp_tspc's fb driver {words[0]} reaches a node other than its gate and supplies")
            sizes = [word for word in words[1:] if "=" in word]
            stage.append(" ".join([f"xcopy{words[0][1:]}", *mapped, nodes[-1], *sizes]))
    if len(gates) != 1 or len(stage) < 2:
        raise BenchError("vp_tspc's fb is not driven by one inverter that the settle run can copy")
    return stage


def settle_run(env, controls, found):
    """Transistor pump and phase detector, with the oscillator and dividers as a fitted model.

    The model runs at the feedback rate, f(vctrl)/N, with f(vctrl) = f_mid exp(k (vctrl - vmid))
    fitted at this corner, so the run needs no 3.2 GHz steps. Its last stage is a copy of the
    counter's output stage. A first short run finds the feedback edge that the reference step
    is placed after, as the slice does for the check run.
    """
    vdd = env["vdd"]
    f_fb = found["f_mid"] / N
    f_start = f_fb * np.exp(found["kvco_over_f"] * (found["vctrl"] - found["vmid"]))
    stop = FEEDBACK_START + SETTLE + WINDOW
    phase = 1.5 * np.pi - 2 * np.pi * f_start * FEEDBACK_START   # x rises through zero at FEEDBACK_START
    deck = [
        "* OSCILLATOR AND DIVIDERS, FITTED MODEL",
        f"bomega omega 0 v = {f_fb / 1e8:.9g}*exp({found['kvco_over_f']:.6g}*(v(x1.vctrl) - {found['vmid']:.6g}))",
        "cx x 0 1p",
        "cy y 0 1p",
        "rx x 0 1g",
        "ry y 0 1g",
        f"bx 0 x i = {2 * np.pi:.9f}*1e-4*v(omega)*(-v(y) + 0.2*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))",
        f"by 0 y i = {2 * np.pi:.9f}*1e-4*v(omega)*(v(x) + 0.2*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))",
        f"bgate fbgate 0 v = {vdd / 2}*(1 - tanh(70*v(x)))",
        "",
        "* COUNTER OUTPUT STAGE",
        *controls.get("feedback", []),
        "",
        f".ic v(x)={np.cos(phase):.9f} v(y)={np.sin(phase):.9f} v(x1.vctrl)={found['vctrl']}",
        *controls.get("reset", []),
        ".control",
        "set num_threads=1",
    ]
    model = netlist.keep_instances(top_text(), "volute_pll", SETTLE_KEEP, "volute_settle")
    # 3e-4 saves a sixth of the run and moved the static phase error by 0.6 ps at tt
    controls = {**controls, "kick": False, "reltol": SETTLE_RELTOL}

    # FIRST FEEDBACK EDGE
    start = max(loop_start(), FEEDBACK_START - 1e-9)
    stops = first_edge_stops(start, 0.3 * vdd, 0.7 * vdd, f"tran 5p {FEEDBACK_START + 5e-9} 0 {SETTLE_STEP}")
    body = [*deck, *stops, "set wr_singlescale", "set wr_vecnames",
            f"wrdata {env['dir'] / 'settle_edge.txt'} v(fb)", ".endc"]
    run_deck(env, "settle_edge", model, "volute_settle", controls, "dc 0", body)
    edge = first_feedback_edge(env, measure.read_wrdata(env["dir"] / "settle_edge.txt"), start)

    # STEP AND SETTLING
    body = [*deck, f"tran 5p {stop} 0 {SETTLE_STEP}", "rusage all", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {env['dir'] / 'settle.txt'} v(ref) v(fb) v(x1.vctrl)", ".endc"]
    run_deck(env, "settle", model, "volute_settle", controls, reference_pwl(edge + STEP, stop, vdd), body)
    data = measure.read_wrdata(env["dir"] / "settle.txt")
    results = settling(env, data)

    # Reference spur from the vctrl ripple through the fitted oscillator gain
    t = data["time"]
    ripple = measure.tone_amplitude(t, data["v(x1.vctrl)"], F_REF, t[-1] - WINDOW, round(WINDOW * F_REF))
    beta = found["kvco_over_f"] * TARGET * ripple / F_REF
    results["spur_dbc"] = 20 * np.log10(max(beta, 1e-15) / 2)
    results["ripple_mv"] = ripple * 1e3
    return results, reference_offsets(env, data)[1]


def check_run(env, controls, vctrl, complete=True):
    """Ten reference cycles on the whole transistor deck, started in lock with the reference step.

    The run holds the reference low until the first feedback edge that the PFD acts on, then
    places the reference 0.2 ns after it. The loop must count N output cycles a reference period
    and correct in the right sense: the reference lags, so vctrl must fall and the offset shrink.
    The device limits are read over the whole run.
    """
    vdd = env["vdd"]
    model = top_text()
    cells = (env["dir"] / "cells.sp").read_text()
    devices = netlist.flatten(cells + model, "volute_pll", "x1", top_nodes())
    limits = limit_lines(devices, require=("npn", "lv") if complete else ())
    signals = ["v(ref)", "v(fb)", "v(ip)", "v(in)", "v(x1.vctrl)", "i(vvcc)", "i(vvdd)"]
    terminals = sorted(set(re.findall(r"v\([^)]+\)", "\n".join(limits))) - set(signals))
    low, high = 0.3 * vdd, 0.7 * vdd
    start = loop_start()
    span = SLICE + STEP + (CHECK_CYCLES + 0.5) / F_REF
    edge = STEP - REFERENCE_EDGE / 2
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        *controls.get("reset", []),
        ".save " + " ".join(signals),
        *[".save " + " ".join(terminals[k:k + 20]) for k in range(0, len(terminals), 20)],
        ".control",
        "set num_threads=1",
        *([f"stop when time > {start}", f"tran 2p {span} 0 {MAX_STEP}", "delete all"] if start > 0 else []),
        f"stop when v(fb) < {low}",
        "resume" if start > 0 else f"tran 2p {span} 0 {MAX_STEP}",
        "delete all",
        f"stop when v(fb) > {high}",
        "resume",
        "delete all",
        # The reference's first edge is placed from the feedback edge just found
        f"meas tran firstedge when v(fb)={vdd / 2} rise=last",
        f"let delay = firstedge + {edge}",
        f"let finish = delay + {REFERENCE_EDGE / 2 + CHECK_CYCLES / F_REF}",
        f"alter @vrefsource[pulse] = [ 0 {vdd} $&delay {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{0.5 / F_REF - REFERENCE_EDGE} {1 / F_REF} ]",
        "stop when time > $&finish",
        "resume",
        "echo first_feedback_edge $&firstedge",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'check.txt'} " + " ".join(signals),
        *limits,
        ".endc",
    ]
    # The pulse's delay is set by alter once the first feedback edge is known
    reference = f"pulse(0 {vdd} 1 {REFERENCE_EDGE} {REFERENCE_EDGE} {0.5 / F_REF - REFERENCE_EDGE} {1 / F_REF})"
    text = run_deck(env, "check", model, "volute_pll", controls, reference, body)
    vce_max, lv_max = read_limits(text)
    echoed = [line.split() for line in text.splitlines() if line.startswith("first_feedback_edge ")]
    if len(echoed) != 1 or len(echoed[0]) != 2:
        raise BenchError("the check run printed no first feedback edge; see check.log")
    first_edge = float(echoed[0][1])

    data = measure.read_wrdata(env["dir"] / "check.txt")
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    # Feedback edges before the first one found come while the ring starts and the PFD is held
    fb = fb[fb > first_edge - 0.5 / F_REF]
    if ref.size == 0 or abs(ref[0] - first_edge - STEP) > 5e-12:
        raise BenchError("the check run's reference does not start 0.2 ns after the first feedback edge")
    output = measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise")
    if fb.size < CHECK_CYCLES:
        raise BenchError(f"only {fb.size} feedback edges in the check run")
    counts = [np.count_nonzero((output >= a) & (output < b)) for a, b in zip(fb[:-1], fb[1:])]
    offsets = measure.edge_offsets(ref, fb)
    vctrl_start = float(np.interp(ref[0], t, data["v(x1.vctrl)"]))
    vctrl_end = float(np.interp(ref[-1], t, data["v(x1.vctrl)"]))
    corrects = vctrl_end < vctrl_start and abs(offsets[-1]) < abs(offsets[0])

    # Reference spur on the whole transistor deck, over the second half of the run, where the
    # pump's pulses have shrunk; the settling still left is taken out by the fit's trend
    tail = output[(output >= ref[-1 - CHECK_CYCLES // 2]) & (output <= ref[-1])]
    return {
        "spur_check_dbc": measure.spur_dbc(tail, F_REF, trend=SPUR_TREND),
        "vce_max": vce_max,
        "lv_max": lv_max,
        "first_edge_ns": first_edge * 1e9,
        "check_count_ok": int(all(count == N for count in counts)),
        "check_correction_ok": int(corrects),
        "check_offset_first_ps": offsets[0] * 1e12,
        "check_offset_last_ps": offsets[-1] * 1e12,
        "power_mw": power(env, data, fb[len(fb) // 2]) * 1e3,
        "check_span_ns": t[-1] * 1e9,
    }


# FIT AND BALANCE

def available(module):
    """Whether the project holds volute/module.py; a missing one is reported, never passed."""
    if importlib.util.find_spec(f"volute.{module}") is None:
        print(f"loop bench: volute/{module}.py is not in the project", file=sys.stderr)
        return False
    return True


def fitted_preset(env):
    """The corner's model parameters from the block measurements of volute/fit.py, written to
    loop.params, and the band and vctrl that they give for the target."""
    from volute import fit, params

    parameters = fit.measure(env)
    header = (f"corner {env['name']}: signoff sim signoff/volute.toml loop --corner {env['name']}",
              "generator benches/loop.py (volute/fit.py)")
    path = params.write(env["dir"] / "loop.params", parameters, header + parameters.comments)
    f_mid = [parameters.f_mid(band) for band in range(params.BANDS)]
    kvco = [parameters.kvco_over_f(band) for band in range(params.BANDS)]
    band, vctrl = fit.chosen_band(f_mid, kvco, TARGET, parameters.vmid)
    return path, {"band": band, "vctrl": vctrl, "kvco_over_f": kvco[band], "f_mid": f_mid[band],
                  "vmid": parameters.vmid}


# Driver offsets of the balance run's first cycle and its cycle count. The sweep spans about
# -40 to +40 ps at the pins, which holds the balance at every corner with 20 ps to spare.
BALANCE_SWEEP = (-50e-12, 17)


def balance_offset(env, vctrl):
    """Zero-charge offset of PFD and pump with vctrl held, fb from the counter's output stage."""
    from volute import balance

    return balance.zero_charge_offset(env, env["dir"] / "cells.sp", vctrl, PUMP_CODE, BALANCE_SWEEP)


# MODEL COMPARISON

SETTLE_EDGES = round(SETTLE * F_REF)
WINDOW_EDGES = round(WINDOW * F_REF)


def model_offsets(env, parameters, band, vctrl):
    """Feedback offset at each reference edge of model/tb_step.sv in Icarus, from the preset."""
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    executable = env["dir"] / "tb_step.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_step", "-o", str(executable), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog could not build tb_step: {compiled.stderr.strip()}")
    arguments = [f"+params={parameters}", f"+band={band}", f"+vctrl={vctrl:.6f}", f"+icp={PUMP_CODE}",
                 f"+n={N}", f"+step={STEP:.6g}", f"+stop={SETTLE + WINDOW + 2 / F_REF:.6g}"]
    run = subprocess.run(["vvp", "-n", str(executable), *arguments], capture_output=True, text=True,
                         cwd=env["dir"])
    (env["dir"] / "tb_step.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"tb_step exited with {run.returncode}; see tb_step.log")
    return read_model_offsets(run.stdout)


def read_model_offsets(text):
    """Offsets from tb_step's 'offset T_REF OFFSET' lines, which must end with 'done'."""
    offsets, done = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["offset"]:
            if len(words) != 3 or done:
                raise BenchError(f"tb_step printed a malformed line: {line.strip()}")
            try:
                offsets.append(float(words[2]))
            except ValueError:
                raise BenchError(f"tb_step printed a malformed line: {line.strip()}") from None
        elif words[:1] == ["done"]:
            done = True
    if not done:
        raise BenchError("tb_step did not finish (no 'done' line)")
    return np.array(offsets)


def step_response(offsets):
    """Offsets less their lock value, in units of the size of the first distance from it.

    The lock value is the mean over WINDOW_EDGES edges after SETTLE_EDGES. The sign is kept,
    so a step applied the wrong way round counts as a difference of 200 %.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < SETTLE_EDGES + WINDOW_EDGES:
        raise BenchError(f"{offsets.size} reference edges, {SETTLE_EDGES + WINDOW_EDGES} needed")
    final = np.mean(offsets[SETTLE_EDGES:SETTLE_EDGES + WINDOW_EDGES])
    distance = offsets[0] - final
    if abs(distance) < 0.1 * STEP:
        raise BenchError(f"the first offset is only {distance * 1e12:.1f} ps from lock")
    return (offsets[:SETTLE_EDGES] - final) / abs(distance)


def step_error_pct(transistor, model):
    """Largest difference of the model's step response from the transistors', in percent."""
    return float(100 * np.max(np.abs(step_response(model) - step_response(transistor))))


# CPU TIME

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(results, name, function, *arguments):
    """Calls function and records the CPU seconds of the runs it started."""
    before = child_cpu()
    value = function(*arguments)
    results[f"cpu_{name}_s"] = child_cpu() - before
    return value


# MAIN

def closed_loop_branch(env, controls, vctrl, complete):
    """The check run on the whole transistor deck, in the bench's own folder."""
    cpu = {}
    checked = timed(cpu, "check", check_run, env, controls, vctrl, complete)
    return checked, cpu


def two_run_branch(env, base, controls, found, parameters, standins):
    """Rail point, settle, balance and model runs, which need only the preset, in a folder of their own."""
    folder = env["dir"] / "settle"
    folder.mkdir(exist_ok=True)
    (folder / "cells.sp").write_text((env["dir"] / "cells.sp").read_text())
    env = {**env, "dir": folder}
    cpu = {}
    results = timed(cpu, "rail", rail_point, env, base, found["rail_band"])
    settled, offsets = timed(cpu, "settle", settle_run, env, controls, found)
    results.update(settled)
    if not standins and available("balance"):
        results["balance_ps"] = timed(cpu, "balance", balance_offset, env, found["vctrl"]) * 1e12
    if parameters is None or not (ROOT / "model" / "tb_step.sv").is_file():
        print("loop bench: no model comparison, because the corner's parameters or model/tb_step.sv "
              "are missing", file=sys.stderr)
    else:
        model = timed(cpu, "model", model_offsets, env, parameters, found["band"], found["vctrl_fit"])
        results["step_error_pct"] = step_error_pct(offsets, model)
    return results, cpu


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
    cells = cells_text(env, standins)
    (env["dir"] / "cells.sp").write_text(cells)
    cpu = {}
    base = {"kick": "vp_ring" not in standins,
            "bias": {} if "vp_bias" in standins else timed(cpu, "bias", bias_start, env, cells, "x1"),
            "reset": pfd_reset(cells, env["vdd"], standins),
            "feedback": feedback_stage(cells, env["vdd"], standins)}

    parameters, fitted = None, None
    if not standins and available("fit"):
        parameters, fitted = timed(cpu, "fit", fitted_preset, env)
    found = timed(cpu, "preset", preset, env, base, fitted)
    controls = {**base, "band": found["band"], "icp": PUMP_CODE}
    results = {"band": found["band"], "vctrl_preset": found["vctrl"], "kvco_over_f": found["kvco_over_f"],
               **{name: found[name] for name in ("vctrl_fit", "fit_error_pct") if name in found},
               "pump_code": PUMP_CODE}

    if arguments.full:
        results.update(timed(cpu, "rail", rail_point, env, base, found["rail_band"]))
        sliced = timed(cpu, "slice", slice_run, env, controls, found["vctrl"], not standins)
        results.update(vce_max=sliced["vce_max"], lv_max=sliced["lv_max"], slice_span_ns=sliced["slice_span_ns"])
        results.update(timed(cpu, "loop", full_run, env, controls, found["vctrl"], sliced["first_edge"]))
    else:
        # The two branches share no file, and each runs one ngspice at a time, so the bench
        # takes two cores from here on and its CPU time is unchanged.
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(max_workers=2, mp_context=context) as pool:
            closed = pool.submit(closed_loop_branch, env, controls, found["vctrl"], not standins)
            two_run = pool.submit(two_run_branch, env, base, controls, found, parameters, standins)
            checked, closed_cpu = closed.result()
            settled, two_run_cpu = two_run.result()
        results.update(settled)
        results.update(checked)
        # The row reads the worse of the settle run's ripple figure and the whole deck's edges
        results["spur_settle_dbc"] = settled["spur_dbc"]
        results["spur_dbc"] = max(settled["spur_dbc"], checked["spur_check_dbc"])
        results["locked"] = int(settled["locked"] and checked["check_count_ok"] and checked["check_correction_ok"])
        cpu.update(closed_cpu)
        cpu.update(two_run_cpu)

    results.update(cpu)
    results["cpu_total_s"] = sum(cpu.values())
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, netlist.NetlistError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
