"""Shared parts of the command benches: corner environment, ngspice runs, device limits."""

import os
import subprocess
import sys
import time
from pathlib import Path

from volute import netlist

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def corner():
    """The corner that signoff hands a command bench."""
    try:
        env = {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcc": float(os.environ["SIGNOFF_VCC"]),
            "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None
    if not env["netlist"].is_file() or not env["header"].is_file():
        raise BenchError("the corner's header or netlist file is missing")
    return env


def bits(name, value, width, vdd):
    """DC sources for a control bus, bit 0 first."""
    return [f"v{name}{k} {name}{k} 0 dc {vdd if (value >> k) & 1 else 0}" for k in range(width)]


def run_ngspice(env, name, deck):
    """Runs one deck in the corner's folder and returns its log; any failure raises."""
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    for marker in ("Error", "ERROR", "Timestep too small", "aborted"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' on {name}; see {log}")
    print(f"{name}: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return text


# DEVICE LIMITS

def limit_lines(devices, require=("npn", "lv")):
    """Nutmeg lines that print the worst npn13G2 Vce and sg13_lv terminal voltage after a run,
    each with the device that sets it."""
    expressions = netlist.limit_expressions(devices)
    for kind in require:
        if not expressions[kind]:
            raise BenchError(f"no {kind} device found to bound")
    lines = ["let vce = 0", "let lv = 0", "set vcedev = none", "set lvdev = none"]
    for kind, worst in (("npn", "vce"), ("lv", "lv")):
        for path, expression in expressions[kind]:
            lines += [f"let x = vecmax({expression})", f"if x > {worst}", f"let {worst} = x",
                      f"set {worst}dev = {path}", "end"]
    lines.append("echo limits $&vce $&lv $vcedev $lvdev")
    return lines


def read_limits(text):
    """(vce_max, lv_max) from a log written with limit_lines; the devices go to stderr."""
    found = [line.split() for line in text.splitlines() if line.startswith("limits ")]
    if len(found) != 1 or len(found[0]) != 5:
        raise BenchError("the run printed no device limits")
    print(f"worst Vce {found[0][1]} V at {found[0][3]}, worst sg13_lv {found[0][2]} V at {found[0][4]}",
          file=sys.stderr)
    return float(found[0][1]), float(found[0][2])


# BIAS OPERATING POINT

BIAS_PORTS = "vcc vdd vss pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi".split()


def bias_start(env, cells, path):
    """Node voltages of vp_bias at instance path, from a supply ramp of the block alone.

    A plain operating point of a large deck with the bandgap in it does not always converge,
    so the decks start the bias from the state that its own ramp reaches, by .nodeset or .ic.
    """
    inside = netlist.internal_nets(cells, "vp_bias")
    probes = ["vbn", "vmid", "vlo", "vhi"] + [f"xbias.{net}" for net in inside]
    deck = "\n".join([
        "bias operating point by supply ramp",
        f".include {env['header']}",
        f".include {env['dir'] / 'cells.sp'}",
        "vvcc vcc 0 pwl(0 0 10u {vcc})",
        "vvdd vdd 0 pwl(0 0 10u {vdd})",
        "vpd pd 0 dc 0",
        "* sinks return through stand-ins of their consumers",
        "rcp vdd ibcp 20k",
        "rvm vdd ibvm 40k",
        "rdt vdd ibdt 40k",
        "rvi vcc ibvi 10k",
        "xbias vcc vdd 0 pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi vp_bias",
        ".control",
        "set num_threads=1",
        "tran 20n 25u uic",
        *[f"let last = v({probe})[length(v({probe})) - 1]\necho node {probe} $&last" for probe in probes],
        ".endc",
        ".end",
    ]) + "\n"
    text = run_ngspice(env, "bias_op", deck)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "node":
            values[words[1]] = float(words[2])
    if len(values) != len(probes):
        raise BenchError("the bias ramp printed too few nodes; see bias_op.log")
    nodes = {}
    for probe, value in values.items():
        net = probe.split(".", 1)[1] if probe.startswith("xbias.") else probe
        prefix = f"{path}.xbias" if probe.startswith("xbias.") else path
        nodes[f"{prefix}.{net}"] = value
    return nodes
