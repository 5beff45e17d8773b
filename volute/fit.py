"""Block measurements at one corner and the fit of the real-number model's parameters."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from volute import netlist, params
from volute import measure as waveform
from volute.bench import ROOT, BenchError, bias_start
from volute.loop import RESET_CODE

F_REF = 100e6
RATIOS = (24, 28, 32)
WINDOW = (0.30, 0.85)
MONITOR = (0.45, 0.70)          # vp_vmon trip points as designed, not measured here
BANDS = params.BANDS
PUMP_CODES = params.PUMP_CODES
PUMP_CODE = RESET_CODE          # register reset value, applied by the sequencer
CTR_CENTRE = 32
CTR_TRIAL = 40
KVCO_SPAN = 0.1                 # V above vmid for the second Kvco point
FIT_BANDS = (0, 1, 2, 4, 8, 16, 31)
SEARCH_ROUNDS = 3
F_FASTEST = 6e9               # bound for the first run's time step


def log(text):
    print(text, file=sys.stderr)


# BAND TABLE

def band_row(band):
    return [1.0] + [(band >> k) & 1 for k in range(5)] + [(band / (BANDS - 1)) ** 2]


def band_table(measured):
    """Frequencies of all 32 bands at vmid from the measured ones.

    The period is fitted by least squares as linear in the five bank bits, which a binary
    capacitor bank gives, plus a term in the square of the band number for the ring's delay
    growing faster than its load. Measured bands keep their measured value.
    Returns (frequencies, fitted band numbers).
    """
    width = len(band_row(0))
    if len(measured) < width or any(not 0 <= band < BANDS for band in measured):
        raise BenchError(f"a band table needs at least {width} measured bands in 0 to 31, got {sorted(measured)}")
    rows = sorted(measured)
    design = np.array([band_row(band) for band in rows])
    if np.linalg.matrix_rank(design) < width:
        raise BenchError(f"bands {rows} do not set every bank bit apart")
    weights, *_ = np.linalg.lstsq(design, np.array([1 / measured[band] for band in rows]), rcond=None)
    table, fitted = [], []
    for band in range(BANDS):
        if band in measured:
            table.append(float(measured[band]))
        else:
            period = float(weights @ np.array(band_row(band)))
            if period <= 0:
                raise BenchError(f"the bank fit gives band {band} a period of {period:.3g} s")
            table.append(1 / period)
            fitted.append(band)
    return table, fitted


def kvco_table(measured):
    """Kvco/f of every band, linear in the band number between measured bands."""
    if 0 not in measured or BANDS - 1 not in measured:
        raise BenchError("Kvco/f must be measured in both end bands")
    rows = sorted(measured)
    values = np.interp(np.arange(BANDS), rows, [measured[band] for band in rows])
    return [float(value) for value in values], [band for band in range(BANDS) if band not in measured]


def kvco_over_f(f_low, f_high, v_low, v_high):
    """Slope of ln f against vctrl, 1/V."""
    if min(f_low, f_high) <= 0 or v_high == v_low:
        raise BenchError("Kvco/f needs two positive frequencies at two voltages")
    return float(np.log(f_high / f_low) / (v_high - v_low))


def search_path(f_mid, target):
    """Bands that the five-step search tries at vmid, and the band it ends on.

    The search keeps the slowest band still above the target.
    """
    code, path = 0, []
    for bit in (16, 8, 4, 2, 1):
        trial = code + bit
        path.append(trial)
        if f_mid[trial] > target:
            code = trial
    return path, code


def chosen_band(f_mid, kvco, target, vmid):
    """The band that the search ends on, or its slower neighbour if that one leaves vctrl nearer vmid."""
    _, code = search_path(f_mid, target)
    choices = []
    for band in (code, code + 1):
        if band < BANDS:
            vctrl = vmid + np.log(target / f_mid[band]) / kvco[band]
            choices.append((abs(vctrl - vmid), band, float(vctrl)))
    _, band, vctrl = min(choices)
    return band, vctrl


# FILTER

def filter_fit(frequency, admittance):
    """R, C1 and C2 of the filter from its small-signal admittance at vctrl.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in A = C1 + C2, B = R C1 C2 and
    tau = R C1, so one least-squares solve gives all three.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if s.size < 3 or s.size != y.size:
        raise BenchError("the filter fit needs at least three admittance points")
    # Each point is weighted by 1/|Y| and each column scaled to unit norm, because the
    # columns differ by many decades.
    weight = 1 / np.abs(y)
    columns = np.column_stack([s, s**2, -s * y]) * weight[:, None]
    system = np.vstack([columns.real, columns.imag])
    scale = np.linalg.norm(system, axis=0)
    target = np.concatenate([(y * weight).real, (y * weight).imag])
    solution, *_ = np.linalg.lstsq(system / scale, target, rcond=None)
    total, product, tau = (float(value) for value in solution / scale)
    if tau <= 0 or product <= 0 or total <= 0:
        raise BenchError("the filter admittance does not fit a resistor in series with C1, beside C2")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise BenchError("the filter fit gives no zero capacitor")
    return tau / c1, c1, c2


# DIVIDER CHAIN

def last_before(edges, times, limit):
    """For each time, the latest edge before it; the gap must be below limit."""
    edges = np.sort(np.asarray(edges, dtype=float))
    found = []
    for t in np.asarray(times, dtype=float):
        index = np.searchsorted(edges, t) - 1
        if index < 0 or t - edges[index] >= limit:
            raise BenchError(f"no edge within {limit:.3g} s before {t:.4g} s")
        found.append(edges[index])
    return np.array(found)


def chain_delay(clock_rise, div4_edges, clk_edges, fb_rise, f_ring):
    """Mean delay from the ring tap's rising edge to the rising feedback edge that it makes.

    The stages are followed back one by one, each to the latest input edge before its output
    edge, because the whole chain is slower than one ring period.
    """
    if len(fb_rise) == 0:
        raise BenchError("the divider chain made no feedback edge")
    clk = last_before(clk_edges, fb_rise, 2 / f_ring)
    div4 = last_before(div4_edges, clk, 2 / f_ring)
    tap = last_before(clock_rise, div4, 1 / f_ring)
    return float(np.mean(np.asarray(fb_rise) - tap))


# NGSPICE

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


COST_LINES = ["let simend = time[length(time)-1]", "echo simulated $&simend", "rusage tranpoints"]


def run(env, name, lines):
    """Runs one deck in the corner's folder and returns its log.

    A failed meas prints 'Error: measure'; the decks test every measure themselves, so only
    other errors stop the bench.
    """
    if any(line.startswith("tran ") for line in lines):
        end = lines.index(".endc")
        lines = lines[:end] + COST_LINES + lines[end:]
    path = Path(env["dir"]) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    started, cpu_started = time.monotonic(), cpu_seconds()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(env["dir"]) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {name}.log")
    for line in text.splitlines():
        if re.search(r"Timestep too small|aborted|simulation\(s\) aborted", line, re.IGNORECASE):
            raise BenchError(f"ngspice stopped on {name}: {line.strip()}")
        if "Error" in line and "measure" not in line:
            raise BenchError(f"ngspice reported '{line.strip()}' on {name}")
    log(f"{name}: {time.monotonic() - started:.1f} s, CPU {cpu_seconds() - cpu_started:.1f} s{simulated(text)}")
    return text


def simulated(text):
    """Simulated time and time points of a transient deck, as its cost apart from the machine's load."""
    span = echoed(text, "simulated")
    points = re.findall(r"Transient timepoints\s*=\s*(\d+)", text)
    if len(span) != 1 or len(points) != 1:
        return ""
    return f", {float(span[0][0]) * 1e9:.2f} ns simulated in {points[0]} time points"


def echoed(text, tag):
    return [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]


class Cells:
    """Port lists of the corner's netlist, so that decks connect blocks by port name."""

    def __init__(self, env):
        self.header = env["header"]
        self.netlist = env["netlist"]
        self.subcircuits = netlist.parse_subcircuits(Path(env["netlist"]).read_text())
        self.vmid = None

    def start_bias(self, env):
        """vmid of vp_bias from a supply ramp of the block alone."""
        text = Path(env["netlist"]).read_text()
        (Path(env["dir"]) / "cells.sp").write_text(text)
        self.vmid = bias_start(env, text, "top", ports=("vmid",))["top.vmid"]

    def standin(self, env, pump=False):
        """Bench stand-in for vp_bias in the CML and pump decks, as in the vco bench.

        With vp_bias in the ring, phase detector or divider deck the operating point ends in
        NaN at slow and at fast, with .nodeset lines from its own supply ramp too. The bias
        makes every current a bandgap voltage over rppd, so the stand-in follows the corner's
        sheet resistance and the rppd temperature coefficient, and vmid is the block's own.
        """
        delta = float(os.environ.get("SIGNOFF_TEMP", "27")) - 27
        scale = f"260/rsh_rppd/{1 + 170e-6 * delta + 0.4e-6 * delta ** 2:.5f}"
        return [f"ibn vcc vbn {{0.5m*{scale}}}",
                "xqbn vbn vbn ebn 0 npn13G2 Nx=1",
                "xrbn ebn 0 0 rppd w=3u l=0.89u",
                f"vmid vmid 0 {self.vmid:.6g}",
                f"ibvi ibvi 0 {{100u*{scale}}}",
                *([f"iibcp ibcp 0 {{10u*{scale}}}"] if pump else [])]

    def instance(self, cell, name, connections, spare=None):
        """An instance line of cell; ports named in spare may be absent from the block."""
        if cell not in self.subcircuits:
            raise BenchError(f"{cell} is not in the corner's netlist")
        ports = self.subcircuits[cell][0]
        extra = set(connections) - set(ports) - set(spare or {})
        missing = [port for port in ports if port not in connections and port not in (spare or {})]
        if extra or missing:
            raise BenchError(f"{name}: {cell} has ports {' '.join(ports)}; "
                             f"unknown {sorted(extra)}, unconnected {missing}")
        nodes = [connections[port] if port in connections else spare[port] for port in ports]
        return f"{name} {' '.join(nodes)} {cell}"

    def includes(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", ""]


def wire_loads(nets):
    """The wire estimates that vp_top puts on these nets, as bench capacitors."""
    lines = []
    for line in (ROOT / "analog" / "vp_top.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 5 and words[3] == "cparasitic" and words[1] in nets:
            lines.append(f"c{words[0][1:]} {words[1]} 0 {words[4].split('=')[1]}")
    return lines


def bits(name, value, width, high):
    return [f"v{name}{k} {name}{k} 0 dc {high if (value >> k) & 1 else 0}" for k in range(width)]


# RING

RING_TMAX_LIMIT = 5e-12        # vp_div4 fails to converge at 8 ps steps
STEPS_PER_CYCLE = 50
START_CYCLES = 2
SETTLE_CYCLES = 1.0            # after a band step, and at least BAND_SETTLE
BAND_SETTLE = 0.6e-9           # as in benches/vco.py, set on the first drawing's band lines
RETRIES = 6


def ring_deck(cells, env, title, vctrl, points, f_fastest, f_first):
    """The ring with its V-to-I, bias, output buffer and divider loads, stepped through points.

    One transient from a kick, stopped after each (band, ctr) point to step the bank and resumed.
    vctrl is a voltage, or None to tie it to the bias block's vmid. Every point of a run has
    one centring code, because the DAC's filter would hold a code changed within the run.
    """
    if len({ctr for _, ctr in points}) != 1:
        raise BenchError("the points of one ring run must share their centring code")
    vdd = env["vdd"]
    ring_nets = "c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n".split()
    lines = cells.includes(title) + [
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        *cells.standin(env),
        f"vctrl vctrl 0 dc {cells.vmid if vctrl is None else vctrl:.6g}",
        *bits("ctr", points[0][1], 6, vdd),
    ]
    for k in range(5):
        lines += [f"vband{k} drive{k} 0 dc 0", f"xrband{k} drive{k} band{k} 0 rppd w=1u l=3.6u",
                  f"cwband{k} band{k} 0 10f"]
    lines += [
        cells.instance("vp_vi", "xvi", dict(vcc="vcc", vdd="vdd", vss="0", vctrl="vctrl", vmid="vmid",
                                            ibvi="ibvi", sp="sp", sn="sn",
                                            **{f"ctr{k}": f"ctr{k}" for k in range(6)})),
        cells.instance("vp_ring", "xring", dict(vcc="vcc", vdd="vdd", vss="0", vbn="vbn", sp="sp", sn="sn",
                                                **{f"band{k}": f"band{k}" for k in range(5)},
                                                **{net: net for net in ring_nets})),
        "",
        "* LOADS",
        cells.instance("vp_obuf", "xobuf", dict(vcc="vcc", vdd="vdd", vss="0", vbn="vbn", cip="c0p", cin="c0n",
                                                cqp="c2p", cqn="c2n", ref="0", qen="vdd", byp="0", ip="ip",
                                                **{f"trim{side}{k}": ("vdd" if k == 5 else "0")
                                                   for side in "iq" for k in range(6)},
                                                **{"in": "in"}, qp="qp", qn="qn")),
        "cip ip 0 100f", "cin in 0 100f", "cqp qp 0 100f", "cqn qn 0 100f",
        cells.instance("vp_div4", "xdiv4", dict(vcc="vcc", vss="0", vbn="vbn", ckp="e1p", ckn="e1n",
                                                outp="div4p", outn="div4n")),
        cells.instance("vp_div4", "xdummy", dict(vcc="vcc", vss="0", vbn="vbn", ckp="e3p", ckn="e3n",
                                                 outp="dummyp", outn="dummyn")),
        cells.instance("vp_c2c", "xc2c", dict(vcc="vcc", vdd="vdd", vss="0", vbn="vbn", inp="div4p",
                                              inn="div4n", out="clk")),
        "",
        "* WIRES",
        *wire_loads(set(ring_nets) | {"sp", "sn", "vbn", "vmid", "vctrl", "ibvi", "div4p", "div4n", "clk",
                                      "ip", "in", "qp", "qn"}),
        "",
        "* A current kick starts the ring, because its balanced operating point would hold.",
        "ikick c0p 0 pulse(0 0.5m 10p 50p 50p 50p 1)",
        ".options method=trap klu",
        "",
        ".control",
        "set num_threads=1",
        "save c0p c0n vmid e1p",
        f"let tmax = {min(1 / (f_fastest * STEPS_PER_CYCLE), RING_TMAX_LIMIT):.4e}",
        "set tmax = \"$&tmax\"",
        f"let period = {1 / f_first:.4e}",
        "set period = \"$&period\"",
    ]
    previous = None
    for band, ctr in points:
        settle = f"max({SETTLE_CYCLES}*$period, {BAND_SETTLE:.3e})"
        if previous is None:
            lines += [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(5)]
        else:
            lines += [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(5)
                      if ((band ^ previous[0]) >> bit) & 1]
        if previous is None:
            lines += [f"let ts = {START_CYCLES}*$period",
                      "let te = ts + 1.1*$period",
                      "stop when time > $&te",
                      "tran $tmax 400n 0 $tmax",
                      "let vm = v(vmid)[length(v(vmid))-1]",
                      "echo midpoint $&vm"]
        else:
            lines += ["let tn = time[length(time)-1]",
                      f"let ts = tn + {settle}",
                      "let te = ts + 1.1*$period",
                      "delete all",
                      "stop when time > $&te",
                      "resume"]
        # A missed measure keeps its old value, so each starts from zero and the run goes on
        # by part periods until both crossings are in. A whole period is measured, because a band
        # step leaves an offset that decays over nanoseconds and makes alternate half periods
        # unequal.
        lines += ["let done = 0",
                  "let tries = 0",
                  "while done eq 0",
                  "let ta = 0",
                  "let tb = 0",
                  "meas tran ta when v(c0p)=v(c0n) cross=1 td=$&ts",
                  "meas tran tb when v(c0p)=v(c0n) cross=3 td=$&ts",
                  "if tb > ts",
                  "let done = 1",
                  "else",
                  "let tries = tries + 1",
                  f"if tries > {RETRIES}",
                  "let done = 2",
                  "else",
                  "let te = time[length(time)-1] + 0.25*$period",
                  "delete all",
                  "stop when time > $&te",
                  "resume",
                  "end",
                  "end",
                  "end",
                  "let per = tb - ta",
                  "set period = \"$&per\"",
                  f"echo ringpoint {band} {ctr} $&done $&per"]
        if previous is None:
            lines += ["let hi = 0", "let lo = 0",
                      "meas tran hi max v(e1p) from=$&ta to=$&tb",
                      "meas tran lo min v(e1p) from=$&ta to=$&tb",
                      "echo taplevel $&hi $&lo"]
        previous = (band, ctr)
    lines += [".endc", ".end"]
    return lines


def ring_run(cells, env, name, vctrl, points, f_fastest, f_first):
    """Frequencies at (band, ctr) points at one vctrl, the bias block's vmid and the tap's high and low level."""
    tmax = min(1 / (f_fastest * STEPS_PER_CYCLE), RING_TMAX_LIMIT)
    text = run(env, name, ring_deck(cells, env, f"ring {name}", vctrl, points, f_fastest, f_first))
    found = {}
    for words in echoed(text, "ringpoint"):
        band, ctr, done, period = int(words[0]), int(words[1]), float(words[2]), float(words[3])
        if done != 1 or period <= 0:
            raise BenchError(f"{name}: band {band} gave no full cycle; see {name}.log")
        if period < STEPS_PER_CYCLE * tmax * 0.999:
            raise BenchError(f"{name}: band {band} ran with fewer than {STEPS_PER_CYCLE} steps a cycle")
        found[(band, ctr)] = 1 / period
    vmid, tap = echoed(text, "midpoint"), echoed(text, "taplevel")
    if set(found) != set(points) or len(vmid) != 1 or len(tap) != 1:
        raise BenchError(f"{name}: {len(found)} of {len(points)} points measured; see {name}.log")
    return found, float(vmid[0][0]), (float(tap[0][0]), float(tap[0][1]))


# PUMP AND PHASE DETECTOR

SLOT = 0.2e-6
AVERAGE = 50e-9
RAMP = 10e-6
PUMP_START = 12e-6            # the bias block's ramp settles by then
PFD_START = 2e-9
PFD_CYCLES = 1                  # with edges together, then as many with ref leading
PFD_SPACING = 5e-9              # between the bench's clock edges, half a reference period
PFD_LEAD = 2e-9
PFD_TMAX = 10e-12
EDGE = 100e-12


def held_pwl(levels, start, slot):
    """Holds levels[i] through slot i from start, levels[0] before, with 1 ns steps between."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        at = start + index * slot
        points += [(at, points[-1][1]), (at + 1e-9, level)]
    return "pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in points) + ")"


def clock_pwl(first, count, high, low, delays=(), spacing=1 / F_REF):
    """Rising edges at first plus k spacings (plus delays[k] where given), high for half a spacing.

    Every edge takes 100 ps.
    """
    points = [(0.0, low)]
    for k in range(count):
        rise = first + k * spacing + (delays[k] if k < len(delays) else 0.0)
        fall = rise + 0.5 * spacing
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    return "pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in points) + ")"


def bias_line(cells, name, ibcp="ibcp"):
    return cells.instance("vp_bias", name, dict(vcc="vcc", vdd="vdd", vss="0", pd="0", vbn="vbn", vmid="vmid",
                                                vlo="vlo", vhi="vhi", ibcp=ibcp, ibvm="vdd", ibdt="vdd",
                                                ibvi="ibvi"))


def pump_line(cells, up, down, code):
    nodes = dict(vdd="vdd", vss="0", up=up[0], upb=up[1], dn=down[0], dnb=down[1], hold="0", vmid="vmid",
                 ibcp="ibcp", vctrl="out")
    return cells.instance("vp_cp", "xcp", {**nodes, **{f"icp{k}": code[k] for k in range(4)}},
                          spare={"freeze": "0"})


def supplies(env):
    return ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]


def pump_run(cells, env, vctrl):
    """Up and down current of every code with UP or DN held on and the output held at vctrl."""
    vdd = env["vdd"]
    slots = [(code, side) for code in range(PUMP_CODES) for side in ("up", "dn")]
    stop = PUMP_START + len(slots) * SLOT

    def levels(function):
        return [vdd if function(code, side) else 0 for code, side in slots]

    # The supplies ramp from 0 V as in the bias block's own ramp, because the plain operating
    # point of vp_bias ends in NaN at slow at some vctrl.
    lines = cells.includes(f"pump currents at vctrl = {vctrl:.3f} V") + [
        f"vcc vcc 0 pwl(0 0 {RAMP:.3e} {env['vcc']})",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        bias_line(cells, "xbias"),
        "rvi vcc ibvi 10k",
        *[f"vicp{k} icp{k} 0 {held_pwl(levels(lambda code, side: (code >> k) & 1), PUMP_START, SLOT)}"
          for k in range(4)],
        f"vup up 0 {held_pwl(levels(lambda code, side: side == 'up'), PUMP_START, SLOT)}",
        f"vupb upb 0 {held_pwl(levels(lambda code, side: side != 'up'), PUMP_START, SLOT)}",
        f"vdn dn 0 {held_pwl(levels(lambda code, side: side == 'dn'), PUMP_START, SLOT)}",
        f"vdnb dnb 0 {held_pwl(levels(lambda code, side: side != 'dn'), PUMP_START, SLOT)}",
        pump_line(cells, ("up", "upb"), ("dn", "dnb"), [f"icp{k}" for k in range(4)]),
        f"vout out 0 dc {vctrl}",
        *wire_loads({"vmid", "ibcp"}),
        "",
        ".control",
        "set num_threads=1",
        "save i(vout)",
        f"tran 1n {stop:.6e} 0 20n uic",
    ]
    for index, (code, side) in enumerate(slots):
        end = PUMP_START + (index + 1) * SLOT
        lines += ["let i = 0",
                  f"meas tran i avg i(vout) from={end - AVERAGE:.6e} to={end:.6e}",
                  f"echo pumpcurrent {code} {side} $&i"]
    lines += [".endc", ".end"]
    text = run(env, "pump", lines)

    currents = {(int(code), side): float(value) for code, side, value in echoed(text, "pumpcurrent")}
    if len(currents) != 2 * PUMP_CODES:
        raise BenchError("the pump run printed too few currents; see pump.log")
    # ngspice counts a source's current from its positive node through it, so UP, which drives
    # current into the output, reads positive
    icp = [(currents[(code, "up")], -currents[(code, "dn")]) for code in range(PUMP_CODES)]
    if any(up <= 0 or down <= 0 for up, down in icp):
        raise BenchError(f"a pump current has the wrong sign or is zero: {icp}; see pump.log")
    return icp


def pfd_run(cells, env, vctrl):
    """Reset pulse width with ref and fb together, and the delay from a leading ref edge to
    half of the pump's UP current."""
    vdd = env["vdd"]
    half = vdd / 2
    cycles = 2 * PFD_CYCLES
    lead = PFD_START + PFD_CYCLES * PFD_SPACING
    stop = lead + PFD_LEAD
    code = [vdd if (PUMP_CODE >> k) & 1 else 0 for k in range(4)]
    lags = [0.0] * PFD_CYCLES + [PFD_LEAD] * PFD_CYCLES
    # fb comes through an inverter, so its source has the opposite sense
    lines = cells.includes(f"phase detector and pump at vctrl = {vctrl:.3f} V") + supplies(env) + [
        *cells.standin(env, pump=True),
        f"vrefsource refsource 0 {clock_pwl(PFD_START, cycles, vdd, 0, spacing=PFD_SPACING)}",
        "rref refsource ref 50",
        f"vfbsource fbsource 0 {clock_pwl(PFD_START, cycles, 0, vdd, lags, PFD_SPACING)}",
        "rfb fbsource fbin 50",
        "xfn fb fbin 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xfp fb fbin vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "* hold resets the PFD until just before the first edges, because its operating point may leave UP set.",
        f"vhold hold 0 pwl(0 {vdd} {PFD_START - 1e-9:.4e} {vdd} {PFD_START - 0.9e-9:.4e} 0)",
        cells.instance("vp_pfd", "xpfd", dict(vdd="vdd", vss="0", ref="ref", fb="fb", hold="hold", up="up",
                                              upb="upb", dn="dn", dnb="dnb"),
                       spare={"freeze": "0", "wide": "wide", "refout": "refout"}),
        *[f"vcode{k} code{k} 0 dc {level}" for k, level in enumerate(code)],
        pump_line(cells, ("up", "upb"), ("dn", "dnb"), [f"code{k}" for k in range(4)]),
        f"vout out 0 dc {vctrl}",
        *wire_loads({"ref", "fb", "up", "upb", "dn", "dnb", "vmid", "ibcp"}),
        "",
        ".control",
        "set num_threads=1",
        "save i(vout) v(ref) v(up)",
        f"tran 1p {stop:.6e} 0 {PFD_TMAX:.3e}",
        "let w = 0",
        f"meas tran w trig v(up) val={half} rise=1 td={PFD_START - 1e-9:.6e} "
        f"targ v(up) val={half} fall=1 td={PFD_START - 1e-9:.6e}",
        "let tr = 0",
        "let ti = 0",
        f"meas tran tr when v(ref)={half} rise=1 td={lead - 1e-9:.6e}",
        # The pump's current first swings the wrong way by charge injection, so the delay is
        # taken to the first rising crossing of half the current that UP settles to.
        "let ion = 0",
        f"meas tran ion avg i(vout) from={lead + PFD_LEAD - 0.5e-9:.6e} to={lead + PFD_LEAD - 0.1e-9:.6e}",
        "let ihalf = ion/2",
        f"meas tran ti when i(vout)=$&ihalf rise=1 td={lead - 0.1e-9:.6e}",
        "echo pfdtimes $&w $&tr $&ti",
        ".endc",
        ".end",
    ]
    text = run(env, "pfd", lines)
    found = echoed(text, "pfdtimes")
    if len(found) != 1:
        raise BenchError("the phase detector run printed no times; see pfd.log")
    width, t_ref, t_current = (float(word) for word in found[0])
    delay = t_current - t_ref
    if not 0 < width < 1e-9 or not 0 < delay < 1.5e-9:
        raise BenchError(f"phase detector: reset pulse {width:.3g} s, delay {delay:.3g} s; see pfd.log")
    return width, delay


# FILTER

FILTER_POINTS = 10             # a decade, 10 kHz to 100 MHz


def filter_run(cells, env, vctrl):
    lines = cells.includes(f"filter admittance at vctrl = {vctrl:.3f} V") + [
        f"vctrl vctrl 0 dc {vctrl} ac 1",
        cells.instance("vp_lpf", "xlpf", dict(vctrl="vctrl", vss="0")),
        ".control",
        "set num_threads=1",
        f"ac dec {FILTER_POINTS} 10k 100meg",
        "let y = -i(vctrl)",
        "let count = length(y)",
        "let k = 0",
        "while k < count",
        "let f = real(frequency[k])",
        "let yr = real(y[k])",
        "let yi = imag(y[k])",
        "echo admittance $&f $&yr $&yi",
        "let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    text = run(env, "filter", lines)
    rows = np.array([[float(word) for word in words] for words in echoed(text, "admittance")])
    if rows.shape[0] < 3 * FILTER_POINTS:
        raise BenchError("the filter run printed too few points; see filter.log")
    r, c1, c2 = filter_fit(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    model = 2j * np.pi * rows[:, 0]
    model = model * c2 + model * c1 / (1 + model * r * c1)
    residual = float(np.max(np.abs(model / (rows[:, 1] + 1j * rows[:, 2]) - 1)))
    log(f"filter: R {r:.4g} Ohm, C1 {c1:.4g} F, C2 {c2:.4g} F, largest misfit {residual:.2%}")
    if residual > 0.02:
        raise BenchError(f"the filter admittance leaves R, C1 and C2 by {residual:.1%}; see filter.log")
    return r, c1, c2


# DIVIDER CHAIN

TAP_SOURCE = 100                # Ohm, about the tap follower's output resistance
CHAIN_SETTLE_CYCLES = 8         # ring cycles before the chain's first counted edge
CHAIN_TMAX = 5e-12
CHAIN_CHUNKS = 14


def divider_run(cells, env, f_ring, tap_levels, ratio=32):
    """Delay from the tap's rising edge through vp_div4, vp_c2c and vp_tspc to fb.

    A differential sine at the tap's measured levels drives the chain through the
    follower's resistance.
    """
    vdd = env["vdd"]
    high, low = tap_levels
    middle, amplitude = (high + low) / 2, (high - low) / 2
    div0, div1 = {24: (0, 0), 28: (1, 0), 32: (0, 1)}[ratio]
    # The counter powers up in any state, so the run goes on a nanosecond at a time until the
    # first rising fb edge after the settling, at most one feedback period.
    settle = CHAIN_SETTLE_CYCLES / f_ring
    stop = (ratio + CHAIN_SETTLE_CYCLES + 4) / f_ring
    lines = cells.includes(f"divider chain delay at {f_ring / 1e9:.3f} GHz") + [
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        *cells.standin(env),
        f"vtapp tapp 0 sin({middle:.4f} {amplitude:.4f} {f_ring:.6e} 0 0 0)",
        f"vtapn tapn 0 sin({middle:.4f} {amplitude:.4f} {f_ring:.6e} 0 0 180)",
        f"rtapp tapp e1p {TAP_SOURCE}",
        f"rtapn tapn e1n {TAP_SOURCE}",
        cells.instance("vp_div4", "xdiv4", dict(vcc="vcc", vss="0", vbn="vbn", ckp="e1p", ckn="e1n",
                                                outp="div4p", outn="div4n")),
        cells.instance("vp_c2c", "xc2c", dict(vcc="vcc", vdd="vdd", vss="0", vbn="vbn", inp="div4p",
                                              inn="div4n", out="clk")),
        f"vdiv0 div0 0 dc {vdd * div0}",
        f"vdiv1 div1 0 dc {vdd * div1}",
        cells.instance("vp_tspc", "xtspc", dict(vdd="vdd", vss="0", clk="clk", div0="div0", div1="div1", fb="fb")),
        # fb is loaded by an inverter of the PFD's input size. The PFD itself, with ref held
        # low, either fails its operating point (hold low) or slows the run fourfold (hold high).
        "xln fbl fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
        "xlp fbl fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        *wire_loads({"e1p", "e1n", "div4p", "div4n", "clk", "fb", "vbn"}),
        "* Without a shunt path the operating point fails in gmin and source stepping.",
        ".options method=trap rshunt=1e9",
        "",
        ".control",
        "set num_threads=1",
        "save e1p e1n div4p div4n clk fb",
        f"stop when time > {settle + 1e-9:.4e}",
        f"tran 1p {stop:.6e} 0 {CHAIN_TMAX:.3e}",
        "let tf = 0",
        "let tries = 0",
        f"while tries < {CHAIN_CHUNKS}",
        "let tf = 0",
        f"meas tran tf when v(fb)={vdd / 2} rise=1 td={settle:.4e}",
        f"if tf > {settle:.4e}",
        f"let tries = {CHAIN_CHUNKS}",
        "else",
        "let tries = tries + 1",
        "let te = time[length(time)-1] + 1n",
        "delete all",
        "stop when time > $&te",
        "resume",
        "end",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {Path(env['dir']) / 'chain.txt'} v(e1p) v(e1n) v(div4p) v(div4n) v(clk) v(fb)",
        ".endc",
        ".end",
    ]
    run(env, "chain", lines)
    return chain_from_file(Path(env["dir"]) / "chain.txt", f_ring, vdd)


def chain_from_file(path, f_ring, vdd):
    data = waveform.read_wrdata(path)
    t = data["time"]
    tap = waveform.crossings(t, data["v(e1p)"] - data["v(e1n)"], 0.0, "rise")
    div4 = np.concatenate([waveform.crossings(t, data["v(div4p)"] - data["v(div4n)"], 0.0, edge)
                           for edge in ("rise", "fall")])
    clk = np.concatenate([waveform.crossings(t, data["v(clk)"], vdd / 2, edge) for edge in ("rise", "fall")])
    fb = waveform.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > CHAIN_SETTLE_CYCLES / f_ring]
    return chain_delay(tap, div4, clk, fb, f_ring)


# MEASUREMENT

class Part:
    """CPU seconds of one part, this process and its ngspice runs together."""

    def __init__(self, timings, name):
        self.timings, self.name = timings, name

    def __enter__(self):
        own = resource.getrusage(resource.RUSAGE_SELF)
        self.start = cpu_seconds() + own.ru_utime + own.ru_stime
        return self

    def __exit__(self, *exception):
        own = resource.getrusage(resource.RUSAGE_SELF)
        self.timings[self.name] = self.timings.get(self.name, 0.0) + cpu_seconds() + own.ru_utime + own.ru_stime - self.start
        return False


def searched_bands(table):
    """The band that the search ends on and its slower neighbour, for every ratio."""
    wanted = set()
    for n in RATIOS:
        _, code = search_path(table, n * F_REF)
        wanted |= {band for band in (code, code + 1) if band < BANDS}
    return wanted


def ring_points(cells, env):
    """Band table at vmid, Kvco/f and the centring step from three ring runs.

    The bit bands are measured first and fitted, then the bands that the searches end on
    and their neighbours, and last those bands and the end bands at vmid + KVCO_SPAN.
    """
    first, vmid, tap = ring_run(cells, env, "ring_mid", None, [(band, CTR_CENTRE) for band in FIT_BANDS],
                                F_FASTEST, 4e9)
    measured = {band: f for (band, _), f in first.items()}
    trial = None
    for round in range(1, SEARCH_ROUNDS + 1):
        table, _ = band_table(measured)
        missing = sorted(searched_bands(table) - set(measured))
        if not missing:
            break
        points = [(band, CTR_CENTRE) for band in missing]
        if trial is None:
            _, trial = search_path(table, 32 * F_REF)
            points = [point for point in points if point[0] != trial] + [(trial, CTR_CENTRE)]
        found, _, _ = ring_run(cells, env, f"ring_mid{round}", None, points,
                               1.05 * max(table[band] for band, _ in points), table[points[0][0]])
        measured.update({band: f for (band, ctr), f in found.items() if ctr == CTR_CENTRE})
    else:
        table, _ = band_table(measured)
        if searched_bands(table) - set(measured):
            raise BenchError(f"the band searches still end on unmeasured bands after {SEARCH_ROUNDS} rounds")
    # The centring DAC's output is filtered over tens of microseconds, so a code changed within a
    # run has not moved the ring yet. The trial code gets a run of its own, whose operating point
    # holds the filter at that code, near 3.2 GHz where the search ends.
    if trial is None or trial not in measured:
        trial = 0
    found, _, _ = ring_run(cells, env, "ring_ctr", None, [(trial, CTR_TRIAL)], 1.1 * measured[trial],
                           measured[trial])
    ctr_step = (found[(trial, CTR_TRIAL)] / measured[trial] - 1) / (CTR_TRIAL - CTR_CENTRE)
    f_mid, fitted = band_table(measured)

    # Kvco/f is measured in the chosen bands, picked here by frequency alone because the
    # neighbours' Kvco/f differ by a few percent at most
    chosen = {n: chosen_band(f_mid, [1.0] * BANDS, n * F_REF, vmid)[0] for n in RATIOS}
    slopes = sorted(set(chosen.values()) | {0, BANDS - 1})
    high, _, _ = ring_run(cells, env, "ring_high", vmid + KVCO_SPAN, [(band, CTR_CENTRE) for band in slopes],
                          1.1 * max(f_mid), 1.02 * f_mid[slopes[0]])
    kvco, interpolated = kvco_table({band: kvco_over_f(f_mid[band], high[(band, CTR_CENTRE)], vmid,
                                                       vmid + KVCO_SPAN) for band in slopes})
    return {"f_mid": f_mid, "fitted": fitted, "measured": sorted(measured), "kvco": kvco, "slopes": slopes,
            "chosen": chosen,
            "interpolated": interpolated, "vmid": vmid, "tap": tap, "ctr_step": ctr_step}


def measure(env, timings=None):
    """Every block at the corner, fitted into the model's parameters.

    env is what volute.bench.corner() returns, and params.write() turns the result into the
    parameter file. timings, if given, collects the CPU seconds of each part.
    """
    timings = {} if timings is None else timings
    cells = Cells(env)
    with Part(timings, "bias start"):
        cells.start_bias(env)

    with Part(timings, "ring"):
        ring = ring_points(cells, env)
    f_mid, kvco, vmid = ring["f_mid"], ring["kvco"], ring["vmid"]
    chosen = {n: (band, vmid + float(np.log(n * F_REF / f_mid[band])) / kvco[band])
              for n, band in ring["chosen"].items()}
    band32, vctrl32 = chosen[32]

    with Part(timings, "pump"):
        icp = pump_run(cells, env, vctrl32)
    with Part(timings, "phase detector"):
        pfd_reset, delay_pfd = pfd_run(cells, env, vctrl32)
    with Part(timings, "filter"):
        lpf = filter_run(cells, env, vctrl32)
    with Part(timings, "divider"):
        delay_div = divider_run(cells, env, 32 * F_REF, ring["tap"])

    def listed(bands):
        return " ".join(str(band) for band in bands) if bands else "none"

    comments = (
        f"band frequencies measured at vmid in bands {listed(ring['measured'])}",
        f"band frequencies fitted (period linear in the bank bits plus a band-squared term) in bands "
        f"{listed(ring['fitted'])}",
        f"Kvco/f measured from vmid to vmid + {KVCO_SPAN} V in bands {listed(ring['slopes'])}",
        f"Kvco/f interpolated in band number in bands {listed(ring['interpolated'])}",
        f"ctr_step from ctr {CTR_TRIAL} in a run of its own against ctr {CTR_CENTRE}, with the DAC filter settled",
        "pump currents at vctrl = {:.3f} V (the N = 32 lock point), with vp_bias".format(vctrl32),
        "ring, phase detector and divider on the vco bench's stand-in of vp_bias",
        "window and monitor as designed, vmid from the bias block",
        "searched bands: " + ", ".join(f"N = {n} band {chosen[n][0]} at {chosen[n][1]:.3f} V" for n in RATIOS),
    )
    return params.Parameters(
        f_ref=F_REF, window=WINDOW, vmid=vmid, monitor=MONITOR,
        bands=tuple((f_mid[band], kvco[band]) for band in range(BANDS)), ctr_step=ring["ctr_step"],
        icp=tuple(icp), filter=lpf, pfd_reset=pfd_reset, delay_pfd=delay_pfd, delay_div=delay_div,
        comments=comments)
