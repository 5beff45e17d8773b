#!/usr/bin/env python3
"""Transistor loop run: preset band and vctrl, then lock of vp_top from a reference step."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from volute import loop as loopmodel  # noqa: E402
from volute import measure, netlist  # noqa: E402

F_REF = 100e6
N = 32
TARGET = N * F_REF
DIVIDE_BITS = {24: (0, 0), 28: (1, 0), 32: (0, 1)}   # (div0, div1)
STEP = 0.2e-9
SETTLE = 1.0e-6
WINDOW = 0.3e-6
LOCK_BAND = 5e-12
MAX_STEP = 5e-12
FILTER = dict(r=10e3, c1=28e-12, c2=0.9e-12)

BLOCKS = ["vp_bias", "vp_pfd", "vp_cp", "vp_lpf", "vp_vmon", "vp_vi", "vp_ring",
          "vp_div4", "vp_c2c", "vp_tspc", "vp_obuf", "vp_duty"]


class BenchError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcc": float(os.environ["SIGNOFF_VCC"]),
            "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def cells_text(env, standins):
    text = env["netlist"].read_text()
    if standins:
        text = netlist.strip_subcircuits(text, standins)
        text += "".join((ROOT / "benches" / "standins" / f"{name}.sp").read_text() for name in standins)
    return text


# DECK

def bits(name, value, width, vdd):
    return [f"v{name}{k} {name}{k} 0 dc {vdd if (value >> k) & 1 else 0}" for k in range(width)]


def top_deck(env, cells, controls, reference, body):
    vdd, vcc = env["vdd"], env["vcc"]
    div0, div1 = DIVIDE_BITS[N]
    lines = [
        "volute_pll loop",
        f".include {env['header']}",
        f".include {env['dir'] / 'cells.sp'}",
        f".include {ROOT / 'analog' / 'vp_top.sp'}",
        "",
        "* SUPPLIES AND CONTROLS",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        *bits("band", controls["band"], 5, vdd),
        *bits("ctr", 32, 6, vdd),
        *bits("icp", controls["icp"], 4, vdd),
        f"vdiv0 div0 0 dc {vdd * div0}",
        f"vdiv1 div1 0 dc {vdd * div1}",
        *bits("trimi", 32, 6, vdd),
        *bits("trimq", 32, 6, vdd),
        f"vqen qen 0 dc {vdd}",
        "vbyp byp 0 dc 0",
        "vpd pd 0 dc 0",
        "vhold hold 0 dc 0",
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vrefsource refsource 0 {reference}",
        "rref refsource ref 50",
        "",
        "x1 vcc vdd 0 ref pd hold " + " ".join(f"band{k}" for k in range(5)) + " "
        + " ".join(f"ctr{k}" for k in range(6)) + " " + " ".join(f"icp{k}" for k in range(4))
        + " div0 div1 " + " ".join(f"trimi{k}" for k in range(6)) + " "
        + " ".join(f"trimq{k}" for k in range(6)) + " qen byp fb low high dutyi dutyq ip in qp qn volute_pll",
        "",
        "* OUTPUT LOADS",
        "cip ip 0 100f",
        "cin in 0 100f",
        "cqp qp 0 100f",
        "cqn qn 0 100f",
        "",
        f".ic v(x1.c0p)={vcc} v(x1.c0n)={vcc - 0.25}",
        *body,
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    (env["dir"] / "cells.sp").write_text(cells)
    return text


def run_ngspice(env, name, deck):
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    for marker in ("Error:", "ERROR", "doAnalyses: TRAN", "Timestep too small"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' on {name}; see {log}")
    print(f"{name}: {seconds:.0f} s", file=sys.stderr)
    return text, seconds


# PRESET: BAND SEARCH AND VCTRL

PRESET_POINTS = (0.50, 0.575, 0.65)


def preset(env, cells):
    """Successive-approximation band search at mid-window, then vctrl for the target."""
    vdd = env["vdd"]
    measure_line = ("let tap = v(x1.e1p) - v(x1.e1n)\n"
                    "  meas tran tper trig tap val=0 rise=8 targ tap val=0 rise=24")
    band_sources = "\n".join(
        f"  let bit{k} = floor(trial/{2**k}) - 2*floor(trial/{2**(k + 1)})\n"
        f"  let level = bit{k}*{vdd}\n"
        f"  alter vband{k} dc = $&level" for k in range(5))
    # Vectors belong to the plot of the last run, so state across runs is kept in variables
    body = [
        "vforce x1.vctrl 0 dc 0.575",
        ".control",
        "set num_threads=1",
        "set code = 0",
        "set bit = 16",
        "repeat 5",
        "  let trial = $code + $bit",
        band_sources,
        "  tran 2p 10n 0 5p",
        "  " + measure_line,
        "  let freq = 16/tper",
        "  echo search $&trial $&freq",
        f"  if freq > {TARGET}",
        "    set code = $&trial",
        "  end",
        "  let half = floor($bit/2)",
        "  set bit = $&half",
        "end",
        "foreach offset 0 1",
        "  let trial = $code + $offset",
        "  if trial < 32",
        band_sources.replace("\n", "\n  "),
        *[line for point in PRESET_POINTS for line in (
            f"    alter vforce dc = {point}",
            "    tran 2p 10n 0 5p",
            "    " + measure_line.replace("\n", "\n  "),
            "    let freq = 16/tper",
            f"    echo point $&trial {point} $&freq",
        )],
        "  end",
        "end",
        ".endc",
    ]
    controls = {"band": 0, "icp": 5}
    text, _ = run_ngspice(env, "preset", top_deck(env, cells, controls, "dc 0", body))

    search, points = [], {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["search"]:
            search.append((int(float(words[1])), float(words[2])))
        elif words[:1] == ["point"]:
            points[(int(float(words[1])), float(words[2]))] = float(words[3])
    if len(search) != 5 or not points:
        raise BenchError("the band search printed too few points; see preset.log")

    # Pick the band whose vctrl for the target lies nearest mid-window
    choices = []
    for band in sorted({band for band, _ in points}):
        volts = np.array(PRESET_POINTS)
        freqs = np.array([points[(band, v)] for v in PRESET_POINTS])
        slope, intercept = np.polyfit(volts, np.log(freqs), 1)
        vctrl = (np.log(TARGET) - intercept) / slope
        choices.append((abs(vctrl - 0.575), band, vctrl, slope, freqs))
    _, band, vctrl, kvco_over_f, freqs = min(choices)
    return {"band": band, "vctrl": float(vctrl), "kvco_over_f": float(kvco_over_f),
            "search": search, "f_mid": float(freqs[1])}


# SLICE AND LOOP RUN

def slice_run(env, cells, controls, vctrl, span, complete=True):
    """Open reference: times the first feedback edges and reads terminal voltages."""
    top = cells_netlist(env, cells)
    devices = netlist.flatten(top, "volute_pll", "x1", top_nodes())
    expressions = netlist.limit_expressions(devices)
    if complete and not (expressions["npn"] and expressions["lv"]):
        raise BenchError("no npn13G2 or sg13_lv device found below volute_pll")
    body = [
        f".ic v(x1.vctrl)={vctrl}",
        ".control",
        "set num_threads=1",
        f"tran 2p {span} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['dir'] / 'slice.txt'} v(fb) v(x1.vctrl)",
        "let vce = 0",
        *[f"let vce = max(vce, vecmax({e}))" for _, e in expressions["npn"]],
        "let lv = 0",
        *[f"let lv = max(lv, vecmax({e}))" for _, e in expressions["lv"]],
        "echo limits $&vce $&lv",
        ".endc",
    ]
    text, seconds = run_ngspice(env, "slice", top_deck(env, cells, controls, "dc 0", body))
    limits = [line.split() for line in text.splitlines() if line.startswith("limits ")]
    if len(limits) != 1:
        raise BenchError("the slice printed no terminal voltages; see slice.log")
    data = measure.read_wrdata(env["dir"] / "slice.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise")
    if edges.size == 0:
        raise BenchError("no feedback edge in the slice")
    return {"first_edge": float(edges[0]), "edges": edges, "vce_max": float(limits[0][1]),
            "lv_max": float(limits[0][2]), "seconds": seconds}


def cells_netlist(env, cells):
    return cells + (ROOT / "analog" / "vp_top.sp").read_text()


def top_nodes():
    ports = ("vcc vdd 0 ref pd hold " + " ".join(f"band{k}" for k in range(5)) + " "
             + " ".join(f"ctr{k}" for k in range(6)) + " " + " ".join(f"icp{k}" for k in range(4))
             + " div0 div1 " + " ".join(f"trimi{k}" for k in range(6)) + " "
             + " ".join(f"trimq{k}" for k in range(6)) + " qen byp fb low high dutyi dutyq ip in qp qn")
    return ports.split()


def reference_pwl(first_edge, stop, vdd, edge=100e-12):
    points = ["0 0"]
    start = first_edge + STEP
    for k in range(int((stop - start) * F_REF) + 1):
        rise = start + k / F_REF
        fall = rise + 0.5 / F_REF
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {vdd}",
                   f"{fall - edge / 2:.6e} {vdd}", f"{fall + edge / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def loop_run(env, cells, controls, vctrl, first_edge):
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
    reference = reference_pwl(first_edge, stop, env["vdd"])
    text, seconds = run_ngspice(env, "loop", top_deck(env, cells, controls, reference, body))
    return measure.read_wrdata(env["dir"] / "loop.txt"), seconds


# FIGURES

def figures(env, data):
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], env["vdd"] / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], env["vdd"] / 2, "rise")
    if ref.size < 20 or fb.size < 20:
        raise BenchError(f"only {ref.size} reference and {fb.size} feedback edges")
    offsets = measure.edge_offsets(ref, fb)
    window_start = t[-1] - WINDOW
    in_window = ref >= window_start
    final = float(np.mean(offsets[in_window]))

    outside = np.nonzero(np.abs(offsets - final) > LOCK_BAND)[0]
    settled_from = ref[outside[-1] + 1] if outside.size and outside[-1] + 1 < ref.size else ref[0]
    if outside.size and outside[-1] + 1 >= ref.size:
        settled_from = np.inf

    output = measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise")
    output = output[output >= window_start]
    if output.size < 100:
        raise BenchError(f"only {output.size} output edges in the window")
    f_out = (output.size - 1) / (output[-1] - output[0])
    locked = settled_from <= window_start and abs(f_out / TARGET - 1) < 1e-4

    power = measure.average_power(t, [(np.full_like(t, env["vcc"]), -data["i(vvcc)"]),
                                      (np.full_like(t, env["vdd"]), -data["i(vvdd)"])],
                                  start=window_start)
    return {
        "locked": int(locked),
        "lock_time_ns": (settled_from - ref[0]) * 1e9 if np.isfinite(settled_from) else 1e4,
        "phase_error_ps": abs(final) * 1e12,
        "phase_error_signed_ps": final * 1e12,
        "spur_dbc": measure.spur_dbc(output, F_REF),
        "power_mw": power * 1e3,
        "f_out_ghz": f_out / 1e9,
        "sim_span_ns": t[-1] * 1e9,
        "sim_points": t.size,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="", help="blocks to replace by bench stand-ins, comma-separated, or all")
    parser.add_argument("--slice-only", action="store_true", help="stop after the timed slice")
    arguments = parser.parse_args()
    standins = BLOCKS if arguments.standin == "all" else [name for name in arguments.standin.split(",") if name]
    unknown = set(standins) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no such block: {', '.join(sorted(unknown))}")

    env = corner()
    cells = cells_text(env, standins)
    found = preset(env, cells)
    code = loopmodel.choose_pump_code(found["kvco_over_f"], F_REF, **FILTER)
    controls = {"band": found["band"], "icp": code}
    print(f"preset: {found}", file=sys.stderr)

    sliced = slice_run(env, cells, controls, found["vctrl"], 25e-9, complete=not standins)
    results = {"band": found["band"], "vctrl_preset": found["vctrl"], "kvco_over_f": found["kvco_over_f"],
               "pump_code": code, "vce_max": sliced["vce_max"], "lv_max": sliced["lv_max"]}
    print(f"slice: 25 ns in {sliced['seconds']:.0f} s, first feedback edge at {sliced['first_edge'] * 1e9:.2f} ns",
          file=sys.stderr)

    if not arguments.slice_only:
        data, _ = loop_run(env, cells, controls, found["vctrl"], sliced["first_edge"])
        results.update(figures(env, data))

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, netlist.NetlistError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
