"""Shared parts of the command benches: corner environment, ngspice runs, device limits."""

import os
import resource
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


def corner_cells(env, needed):
    """The text of the corner's netlist, which must define every subcircuit in needed."""
    cells = env["netlist"].read_text()
    present = netlist.parse_subcircuits(cells)
    missing = [cell for cell in needed if cell not in present]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing from {env['netlist']}")
    return cells


def bits(name, value, width, vdd):
    """DC sources for a control bus, bit 0 first."""
    return [f"v{name}{k} {name}{k} 0 dc {vdd if (value >> k) & 1 else 0}" for k in range(width)]


def run_ngspice(env, name, deck):
    """Runs one deck in the corner's folder and returns its log; any failure raises."""
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    started = time.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    for marker in ("Error", "ERROR", "Timestep too small", "aborted"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' on {name}; see {log}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime
    print(f"{name}: {time.monotonic() - started:.0f} s, CPU {seconds:.0f} s{solver_counts(text)}", file=sys.stderr)
    return text


def solver_counts(text):
    """The last solver counts that a deck's rusage lines printed, which do not move with the machine's load."""
    counts = {}
    for line in text.splitlines():
        for key, label in (("Total iterations", "iterations"), ("Transient timepoints", "time points")):
            if line.startswith(key):
                counts[label] = line.split("=")[-1].strip()
    return "".join(f", {value} {label}" for label, value in counts.items())


# DEVICE LIMITS

def limit_lines(devices, require=("npn", "lv"), final=False):
    """Nutmeg lines that print the worst npn13G2 Vce and sg13_lv terminal voltage after a run,
    each with the device that sets it; over the whole run, or at its last point if final."""
    expressions = netlist.limit_expressions(devices)
    for kind in require:
        if not expressions[kind]:
            raise BenchError(f"no {kind} device found to bound")
    lines = ["let vce = 0", "let lv = 0", "set vcedev = none", "set lvdev = none"]
    for kind, worst in (("npn", "vce"), ("lv", "lv")):
        for path, expression in expressions[kind]:
            pick = f"let y = {expression}\nlet x = y[length(y) - 1]" if final else f"let x = vecmax({expression})"
            lines += [pick, f"if x > {worst}", f"let {worst} = x", f"set {worst}dev = {path}", "end"]
    lines.append("echo limits $&vce $&lv $vcedev $lvdev")
    return lines


def read_limits(text, runs=1):
    """(vce_max, lv_max) over the runs of a log written with limit_lines, each run printing one
    line; the devices go to stderr."""
    found = [line.split() for line in text.splitlines() if line.startswith("limits ")]
    if len(found) != runs or any(len(words) != 5 for words in found):
        raise BenchError(f"{len(found)} of {runs} runs printed device limits")
    vce = max(found, key=lambda words: float(words[1]))
    lv = max(found, key=lambda words: float(words[2]))
    print(f"worst Vce {vce[1]} V at {vce[3]}, worst sg13_lv {lv[2]} V at {lv[4]}", file=sys.stderr)
    return float(vce[1]), float(lv[2])


# BIAS OPERATING POINT

BIAS_PORTS = "vcc vdd vss pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi".split()

# The bandgap core and its amplifier have a second, zero-current solution, and Newton
# from 0 V reaches neither reliably in a large deck. Only these nodes are held, because
# the rest of vp_bias depends on its loads and a held load node jumps when it is released.
BIAS_CORE = "pgate core_a core_b core_r amp_mirror amp_out amp_sa amp_sb amp_tail vbg kick enable".split()


def bias_start(env, cells, path, ports=()):
    """Voltages of the bias core of vp_bias at instance path, from a supply ramp of the block alone.

    ports adds the named outputs of vp_bias (vmid), as path.port.
    """
    probes = [f"xbias.{net}" for net in BIAS_CORE] + list(ports)
    missing = set(BIAS_CORE) - set(netlist.internal_nets(cells, "vp_bias"))
    if missing:
        raise BenchError(f"vp_bias has no net {', '.join(sorted(missing))}")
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
    return {f"{path}.{probe}": value for probe, value in values.items()}


def read_operating_point(path):
    """Node voltages of the first point of an ASCII raw file, by node name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    variables = [line.split() for line in lines[names + 1:names + 1 + count]]
    numbers = [line.split()[-1] for line in lines[values + 1:values + 1 + count]]
    if len(numbers) != count or any(len(words) != 3 for words in variables):
        raise BenchError(f"{path} holds no complete point")
    nodes = {}
    for (_, name, kind), number in zip(variables, numbers):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            nodes[name[2:-1]] = float(number)
    return nodes
