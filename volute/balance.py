#!/usr/bin/env python3
"""Zero-charge offset of the phase detector and pump with vctrl held at one voltage."""

import argparse
import re
import resource
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from volute import measure, netlist  # noqa: E402
from volute.loop import RESET_CODE  # noqa: E402
from volute.bench import BenchError, bits, corner, limit_lines, read_limits, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10e-9
FIRST_EDGE = 3e-9
SETTLE_CYCLES = 2
SWEEP_CYCLES = 21
SWEEP_START = -70e-12
SWEEP_STEP = 5e-12
GAIN_SPAN = 15e-12
REFERENCE_EDGE = 100e-12
DRIVE_EDGE = 50e-12
PUMP_CODE = RESET_CODE
SELECTOR_LOAD = 20e-15    # stand-in for the output buffer's reference selectors

# vctrl at lock in the loop bench runs (doc/notes/loop-bench.md), for --locked
LOCKED_VCTRL = {"tt": 0.71, "slow": 0.73, "fast": 0.55}

# fb drivers: the output stage (None for the counter's own) and the total load on fb
# (None for the fb wire estimate of vp_top)
DRIVERS = {
    "counter": (None, None),
    "inv4x": (("xdn {out} {in} {vss} {vss} sg13_lv_nmos w=2u l=0.13u",
               "xdp {out} {in} {vdd} {vdd} sg13_lv_pmos w=4u l=0.13u"), None),
    "load30f": (None, 30e-15),
}


# TOP-LEVEL FACTS

def wire_loads(top_text):
    """Wire estimates of vp_top, net name to farads."""
    loads = {}
    for words in netlist.parse_subcircuits(top_text).get("volute_pll", ([], []))[1]:
        if len(words) >= 4 and words[3].lower() == "cparasitic":
            match = re.fullmatch(r"c=([0-9.]+)f", words[4].lower()) if len(words) > 4 else None
            if match is None:
                raise BenchError(f"wire estimate {words[0]} has no capacitance in fF")
            loads[words[1].lower()] = float(match.group(1)) * 1e-15
    for net in ("ref", "fb", "up", "upb", "dn", "dnb"):
        if net not in loads:
            raise BenchError(f"vp_top has no wire estimate on {net}")
    return loads


def counter_stage(cells_text):
    """The devices of vp_tspc that drive fb, as lines with the fields {in}, {out}, {vdd} and {vss}."""
    subcircuits = netlist.parse_subcircuits(cells_text)
    if "vp_tspc" not in subcircuits:
        raise BenchError("the cells file holds no vp_tspc")
    lines = []
    for words in subcircuits["vp_tspc"][1]:
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) == 5 and nodes[0].lower() == "fb" and nodes[4].lower().startswith("sg13_lv"):
            gate, source, bulk = (node.lower() for node in nodes[1:4])
            if source not in ("vdd", "vss") or bulk != source:
                raise BenchError(f"fb driver {words[0]} of vp_tspc is not an inverter device")
            sizes = " ".join(word for word in words[1:] if "=" in word)
            rail = f"{{{source}}}"
            lines.append((gate, f"{words[0]} {{out}} {{in}} {rail} {rail} {nodes[4]} {sizes}"))
    gates = {gate for gate, _ in lines}
    kinds = {line.split()[5] for _, line in lines}
    if len(gates) != 1 or kinds != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise BenchError("vp_tspc's fb is not driven by one inverter")
    return tuple(line for _, line in lines)


# DECK

def port_map(cells_text, name):
    subcircuits = netlist.parse_subcircuits(cells_text)
    if name not in subcircuits:
        raise BenchError(f"the cells file holds no {name}")
    return subcircuits[name][0]


def pfd_nets(k, pfd_ports):
    """The nets of chain k on the phase detector's ports, in port order."""
    nets = {"vdd": "vdd", "vss": "vss", "ref": f"ref{k}", "fb": f"fb{k}", "hold": "0", "freeze": "freeze",
            "up": f"up{k}", "upb": f"upb{k}", "dn": f"dn{k}", "dnb": f"dnb{k}", "wide": f"wide{k}",
            "refout": f"refout{k}"}
    if "freeze" not in pfd_ports:
        nets["hold"] = "freeze"
    unknown = [port for port in pfd_ports if port not in nets]
    if unknown:
        raise BenchError(f"vp_pfd has ports the balance deck does not know: {' '.join(unknown)}")
    return [nets[port] for port in pfd_ports]


def pump_nets(k):
    return ["vdd", "vss", f"up{k}", f"upb{k}", f"dn{k}", f"dnb{k}", "0", "icp0", "icp1", "icp2", "icp3",
            "vmid", f"ibcp{k}", f"pump{k}"]


def chain(index, driver_lines, extra_load, loads, pfd_ports, vdd):
    """One reference source, fb driver, phase detector and pump onto the held vctrl."""
    k = index
    half = PERIOD / 2
    driver = [line.format(**{"in": f"fi{k}", "out": f"fb{k}", "vdd": "vdd", "vss": "vss"}) for line in driver_lines]
    return [
        f"* CHAIN {k}",
        f"vrs{k} rs{k} 0 pulse(0 {vdd} {FIRST_EDGE - REFERENCE_EDGE / 2:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE}"
        f" {half - REFERENCE_EDGE:.6e} {PERIOD})",
        f"rrs{k} rs{k} ref{k} 50",
        f"cwref{k} ref{k} 0 {loads['ref']:.4g}",
        # the driver's input falls when fb rises, and its period is longer by one sweep step
        f"vfs{k} fs{k} 0 pulse({vdd} 0 {{start{k}}} {DRIVE_EDGE} {DRIVE_EDGE}"
        f" {half - DRIVE_EDGE:.6e} {PERIOD + SWEEP_STEP:.6e})",
        f"rfs{k} fs{k} fi{k} 50",
        *[" ".join([words[0] + str(k)] + words[1:]) for words in (line.split() for line in driver)],
        f"cwfb{k} fb{k} 0 {loads['fb'] + extra_load:.4g}",
        f"xpfd{k} " + " ".join(pfd_nets(k, pfd_ports)) + " vp_pfd",
        *[f"cw{net}{k} {net}{k} 0 {loads[net]:.4g}" for net in ("up", "upb", "dn", "dnb")],
        f"cwrefout{k} refout{k} 0 {loads.get('refout', 0) + SELECTOR_LOAD:.4g}" if "refout" in pfd_ports else "",
        f"cwide{k} wide{k} 0 5f" if "wide" in pfd_ports else "",
        f"ib{k} ibcp{k} 0 dc 10u",
        f"xcp{k} " + " ".join(pump_nets(k)) + " vp_cp",
        f"vq{k} pump{k} vctrl 0",
        "",
    ]


def balance_deck(env, cells_path, vctrl, drivers, code=PUMP_CODE, outputs=False, sweep=(SWEEP_START, SWEEP_CYCLES)):
    """The held-vctrl deck, one chain for each driver, and the file its run writes.

    sweep is the driver offset of the first measured cycle and the number of cycles. With
    outputs, the run also writes the pump's gate signals and prints the worst sg13_lv
    terminal voltage of every phase detector and pump.
    """
    sweep_start, sweep_cycles = sweep
    cells_text = Path(cells_path).read_text()
    loads = wire_loads((ROOT / "analog" / "vp_top.sp").read_text())
    pfd_ports = port_map(cells_text, "vp_pfd")
    stage = counter_stage(cells_text)
    vdd = env["vdd"]
    chains = []
    for k, name in enumerate(drivers, start=1):
        if name not in DRIVERS:
            raise BenchError(f"no fb driver named {name}")
        driver, total = DRIVERS[name]
        extra = 0.0 if total is None else total - loads["fb"]
        chains += chain(k, driver or stage, extra, loads, pfd_ports, vdd)

    # A first edge of each chain aligns its driver, so that the sweep starts at SWEEP_START at the pins
    count = len(drivers)
    align = []
    for k in range(1, count + 1):
        align += [
            f"meas tran tr{k} when v(ref{k})={vdd / 2} rise=1",
            f"meas tran tf{k} when v(fb{k})={vdd / 2} rise=1",
            f"let start = {FIRST_EDGE - DRIVE_EDGE / 2:.6e} - (tf{k} - tr{k}) + {sweep_start:.6e}",
            f"alterparam start{k} = $&start",
        ]
    stop = FIRST_EDGE + (SETTLE_CYCLES + sweep_cycles) * PERIOD
    data = Path(env["dir"]) / "balance.txt"
    probes = " ".join(f"v(ref{k}) v(fb{k}) i(vq{k})" for k in range(1, count + 1))
    limits = []
    if outputs:
        probes += " " + " ".join(f"v(upb{k}) v(dn{k})" for k in range(1, count + 1))
        limits = limit_lines(chain_devices(cells_text, pfd_ports, count), require=("lv",))
    lines = [
        "phase detector and pump balance at held vctrl",
        f".include {env['header']}",
        f".include {cells_path}",
        ".option reltol=1e-4",
        *[f".param start{k}={FIRST_EDGE - DRIVE_EDGE / 2:.6e}" for k in range(1, count + 1)],
        "",
        "* SUPPLY, CODES AND BIAS STAND-IN",
        f"vvdd vdd 0 dc {vdd}",
        "vvss vss 0 dc 0",
        *bits("icp", code, 4, vdd),
        # the phase detector starts in reset, as the sequencer leaves it
        f"vfreeze freeze 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        "vvmid vmids 0 dc 0.575",
        "rvmid vmids vmid 10k",
        f"vvctrl vctrl 0 dc {vctrl}",
        "",
        *chains,
        ".control",
        "set num_threads=1",
        "",
        "* DRIVER ALIGNMENT",
        f"tran 1p {FIRST_EDGE + 1e-9:.6e} 0 20p",
        *align,
        "reset",
        "",
        "* SWEEP",
        f"tran 1p {stop:.6e} 0 20p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {probes}",
        *limits,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", data


def chain_devices(cells_text, pfd_ports, count):
    """Kit devices of every chain's phase detector and pump, for the terminal limits."""
    devices = []
    for k in range(1, count + 1):
        devices += netlist.flatten(cells_text, "vp_pfd", f"xpfd{k}", pfd_nets(k, pfd_ports))
        devices += netlist.flatten(cells_text, "vp_cp", f"xcp{k}", pump_nets(k))
    return devices


# MEASUREMENT

def cycle_charges(t, ref, fb, current, vdd):
    """Pin offset (fb less ref) and net pump charge of each reference cycle after the settling.

    The charge of a cycle is integrated from half a period before its reference edge to half a
    period after it, where the pump is idle.
    """
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    ref_edges = ref_edges[SETTLE_CYCLES:]
    ref_edges = ref_edges[ref_edges + PERIOD / 2 <= t[-1]]
    if ref_edges.size < 3:
        raise BenchError(f"only {ref_edges.size} reference cycles to measure")
    offsets = measure.edge_offsets(ref_edges, fb_edges)
    charges = []
    for edge in ref_edges:
        inside = (t >= edge - PERIOD / 2) & (t <= edge + PERIOD / 2)
        span_t = np.concatenate([[edge - PERIOD / 2], t[inside], [edge + PERIOD / 2]])
        span_i = np.interp(span_t, t, current)
        charges.append(np.trapezoid(span_i, span_t))
    return offsets, np.array(charges)


def zero_charge(offsets, charges, current):
    """The offset at which the net charge a cycle crosses zero, between the two cycles around it.

    Near the crossing the charge must rise with the offset at a slope between half and four
    times the pump current, because otherwise the pulses did not overlap or the run did not
    settle.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.shape != charges.shape:
        raise BenchError("too few cycles for a zero-charge offset")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    above = np.nonzero(charges > 0)[0]
    if above.size == 0 or above[0] == 0 or np.any(charges[above[0]:] <= 0):
        raise BenchError("the net charge does not cross zero once within the sweep")
    k = above[0]
    zero = offsets[k - 1] - charges[k - 1] * (offsets[k] - offsets[k - 1]) / (charges[k] - charges[k - 1])
    near = np.abs(offsets - zero) <= GAIN_SPAN
    if np.count_nonzero(near) < 3:
        raise BenchError("too few cycles near the zero-charge offset")
    gain = np.polyfit(offsets[near], charges[near], 1)[0]
    if not current / 2 < gain < current * 4:
        raise BenchError(f"charge gain {gain * 1e6:.1f} uA against a pump current of {current * 1e6:.0f} uA")
    return float(zero), float(gain)


def pulse_widths(t, ref, fb, upb, dn, vdd, zero):
    """Widths of the pump's UP pulse (upb low) and DN pulse (dn high) at half the supply,
    interpolated at the zero-charge offset."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")[SETTLE_CYCLES:]
    ref_edges = ref_edges[ref_edges + PERIOD / 2 <= t[-1]]
    offsets = measure.edge_offsets(ref_edges, measure.crossings(t, fb, vdd / 2, "rise"))
    widths = []
    for signal, edge in ((upb, "fall"), (dn, "rise")):
        starts = measure.crossings(t, signal, vdd / 2, edge)
        ends = measure.crossings(t, signal, vdd / 2, "rise" if edge == "fall" else "fall")
        cycle = []
        for reference in ref_edges:
            start = starts[(starts > reference - PERIOD / 2) & (starts < reference + PERIOD / 2)]
            if start.size != 1:
                raise BenchError("a pump pulse is missing or doubled in a cycle")
            end = ends[ends > start[0]]
            if end.size == 0:
                raise BenchError("a pump pulse does not end")
            cycle.append(end[0] - start[0])
        order = np.argsort(offsets)
        widths.append(float(np.interp(zero, offsets[order], np.array(cycle)[order])))
    return tuple(widths)


def pump_current(code):
    return 40e-6 + 6e-6 * code


def offsets_from_file(path, count, vdd, code=PUMP_CODE):
    """Zero-charge offset and charge gain of each chain from the sweep's waveform file."""
    data = measure.read_wrdata(path)
    columns = [(f"v(ref{k})", f"v(fb{k})", f"i(vq{k})") for k in range(1, count + 1)]
    missing = [name for names in columns for name in names if name not in data]
    if missing:
        raise BenchError(f"{path} has no {' '.join(missing)}")
    result = []
    for names in columns:
        offsets, charges = cycle_charges(data["time"], *(data[name] for name in names), vdd)
        result.append(zero_charge(offsets, charges, pump_current(code)))
    return result


# RUN

def zero_charge_offsets(env, cells_path, vctrl, drivers=("counter",), code=PUMP_CODE,
                        sweep=(SWEEP_START, SWEEP_CYCLES)):
    """Zero-charge offset (s, fb later than ref is positive) and charge gain (A) of each fb driver."""
    deck, data = balance_deck(env, cells_path, vctrl, drivers, code, sweep=sweep)
    run_ngspice(env, "balance", deck)
    return dict(zip(drivers, offsets_from_file(data, len(drivers), env["vdd"], code)))


def balance_figures(env, cells_path, vctrl, drivers, code=PUMP_CODE):
    """Zero-charge offset, charge gain and UP and DN widths at the zero for each driver, and the
    worst sg13_lv terminal voltage of the phase detectors and pumps."""
    deck, data = balance_deck(env, cells_path, vctrl, drivers, code, outputs=True)
    text = run_ngspice(env, "balance", deck)
    _, lv_max = read_limits(text)
    results = offsets_from_file(data, len(drivers), env["vdd"], code)
    waves = measure.read_wrdata(data)
    figures = {}
    for k, (name, (zero, gain)) in enumerate(zip(drivers, results), start=1):
        widths = pulse_widths(waves["time"], waves[f"v(ref{k})"], waves[f"v(fb{k})"], waves[f"v(upb{k})"],
                              waves[f"v(dn{k})"], env["vdd"], zero)
        figures[name] = (zero, gain) + widths
    return figures, lv_max


def zero_charge_offset(env, cells_path, vctrl, code=PUMP_CODE, sweep=(SWEEP_START, SWEEP_CYCLES)):
    """Zero-charge offset with fb from a copy of the counter's output stage and its load."""
    return zero_charge_offsets(env, cells_path, vctrl, ("counter",), code, sweep)["counter"][0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vctrl", type=float, default=0.48, help="held vctrl, V")
    parser.add_argument("--drivers", default=",".join(DRIVERS), help="fb drivers, comma-separated")
    parser.add_argument("--locked", action="store_true", help="hold vctrl at the corner's lock point")
    parser.add_argument("--code", type=int, default=PUMP_CODE, help="pump code")
    arguments = parser.parse_args()
    env = corner()
    vctrl = arguments.vctrl
    if arguments.locked:
        if env["name"] not in LOCKED_VCTRL:
            raise BenchError(f"no lock point known for corner {env['name']}")
        vctrl = LOCKED_VCTRL[env["name"]]
    cells = env["dir"] / "cells.sp"
    cells.write_text(env["netlist"].read_text())
    figures, lv_max = balance_figures(env, cells, vctrl, tuple(arguments.drivers.split(",")), arguments.code)
    print(f"vctrl_v = {vctrl:.6g}")
    for driver, (offset, gain, up_width, dn_width) in figures.items():
        print(f"balance_{driver}_ps = {offset * 1e12:.6g}")
        print(f"gain_{driver}_ua = {gain * 1e6:.6g}")
        print(f"up_width_{driver}_ps = {up_width * 1e12:.6g}")
        print(f"dn_width_{driver}_ps = {dn_width * 1e12:.6g}")
    offsets = [offset for offset, *_ in figures.values()]
    print(f"balance_spread_ps = {(max(offsets) - min(offsets)) * 1e12:.6g}")
    print(f"lv_max = {lv_max:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"balance_cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError) as error:
        print(f"balance bench: {error}", file=sys.stderr)
        sys.exit(1)
