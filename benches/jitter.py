#!/usr/bin/env python3
"""Random-jitter estimate at 3.2 GHz: impulse sensitivity of the ring, .noise of every source, loop shaping."""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import quad  # noqa: E402
from volute import jitter, measure, netlist, params  # noqa: E402
from volute.bench import BenchError, bias_start, corner, corner_cells, run_ngspice  # noqa: E402
from volute.loop import Loop, RESET_CODE, bandwidth  # noqa: E402

N = 32
TARGET = N * 100e6
KEEP = ["xbias", "xvi", "xring", "xdiv4", "xdummy", "xobuf"]
CELLS = ["vp_bias", "vp_pfd", "vp_cp", "vp_lpf", "vp_vi", "vp_ring", "vp_div4", "vp_c2c", "vp_obuf"]
WINDOW = (0.30, 0.85)
TRIM_CODE = 32
START_SPAN = 0.3e-9         # short steps while the ring first reaches full swing

# FREQUENCY RUNS
FREQUENCY_STEP = 6e-12      # 52 steps a cycle, as the quadrature bench
FREQUENCY_START = 0.6e-9    # the ring at full swing
FREQUENCY_CYCLES = 2
KVCO_STEP = 0.04            # V above the start point
VBN_PULL = 1e-3             # A drawn from vbn, which its buffer holds within a few mV

# IMPULSE SENSITIVITY RUN
ISF_STEPS = 200             # time steps a cycle
ISF_START = 1.2e-9          # first kick, after the start and two cycles of reference
PHASES = 16                 # kick phases over a cycle
REPEATS = 4                 # phases kicked again at twice the charge, for linearity
KICK_SPACING = 11 / 16      # cycles, with 11 prime to 16, so the single kicks reach every sixteenth
REPEAT_START = 7 / 8        # cycles after the last single kick, which puts the repeats on sixteenths 3, 7, 11, 15
REPEAT_SPACING = 3 / 4      # cycles
ISF_TAIL = 1.0              # cycles after the last kick
KICK_SETTLE = 0.4           # cycles after a kick that the phase fit leaves out
KICK_CHARGE = 2e-15         # C, about 5 % of the collector node's charge swing
KICK_WIDTH = 4e-12
HARMONICS = 6
SNAPSHOTS = 1               # ring states held for .noise, over an eighth of a cycle
ISF_GRID = 360

# NOISE RUNS
NOISE_SWEEP = "dec 4 1k 1g"
RING_SWEEP = "dec 1 10k 100meg"
EDGE_SWEEP = "dec 4 1meg 100g"  # switching nodes, over their whole bandwidth
REF_EDGE = 1.0e-9
EDGES_AFTER = 0.8e-9        # past REF_EDGE; the converter's first rising edge comes by 1.55 ns
WHITE_AT = 100e6
FLICKER_AT = 10e3
SENSE = 1.0                 # Ohm, noiseless, between a held node and its source
# KLU breaks .noise. Every operating point of the noise decks fails direct Newton and converges by
# gmin or source stepping. The converter's needs more than 100 iterations a step, and noopiter skips
# the direct attempt that would take 500 of them. The held ring's converges with the default limit.
NOISE_OPTIONS = "sparse"
BLOCKS_OPTIONS = "sparse itl1=500 noopiter"
BAND = (10e3, 50e6)


def log(text):
    print(text, file=sys.stderr)


# DECKS

def simulate(env, name, deck):
    """Runs a deck with its solver counts printed at the end, which run_ngspice logs."""
    head, tail = deck.rsplit(".endc", 1)
    return run_ngspice(env, name, head + "rusage totiter tranpoints\n.endc" + tail)


def stand_ins(keep):
    """The loop bench's stand-ins for the consumers of bias sinks outside the deck, noiseless,
    because the consumers' own noise is not that of the stand-in."""
    return [f"{load} noisy=0" for block, load in loop.SINK_LOADS.items() if block not in keep]


def top_deck(env, title, keep, controls, body, options="klu", cells="cells.sp"):
    """A deck around x1, a copy of volute_pll that holds the blocks in keep, vctrl forced."""
    name = "volute_" + "_".join(block[1:] for block in keep)
    model = netlist.keep_instances(loop.top_text(), "volute_pll", keep, name)
    model_file = env["dir"] / f"{name}.sp"
    model_file.write_text(model)
    vdd = env["vdd"]
    levels = {**loop.input_levels({"band": controls["band"], "icp": RESET_CODE}, vdd), "freeze": 0, "ref": 0}
    levels.update({f"trim{side}{k}": vdd * ((TRIM_CODE >> k) & 1) for side in "iq" for k in range(6)})
    sources = []
    for port in loop.top_ports():
        if port in loop.SUPPLIES or port in loop.OUTPUTS:
            continue
        if port not in levels:
            raise BenchError(f"port {port} of volute_pll has no source in the jitter bench")
        sources.append(f"v{port} {port} 0 dc {levels[port]}")
    lines = [
        title,
        f".include {env['header']}",
        f".include {env['dir'] / cells}",
        f".include {model_file}",
        "",
        "* The bandgap's operating point needs a shunt path to converge",
        f".option rshunt=1e9 method=trap gmin=1e-11 {options}",
        "",
        "* SUPPLIES AND CONTROLS",
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        *sources,
        f"vforce x1.vctrl 0 dc {controls['vctrl']:.6f} ac 1",
        "",
        "x1 " + " ".join(loop.top_nodes()) + f" {name}",
        "",
        *loop.OUTPUT_LOADS,
        "",
        "* SINK STAND-INS",
        *stand_ins(keep),
        "",
        *body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_lines(controls):
    """The ring's start kick and short steps over its first swing, and the bias core from its ramp."""
    return ["* START",
            "ikick x1.c0p 0 pwl(0 0 1p 20u 100p 0)",
            *loop.start_clock(START_SPAN),
            *[f".ic v({node})={value:.6g}" for node, value in controls["bias"].items()]]


# FREQUENCY, GAIN AND VBN SENSITIVITY

def period_lines(tag):
    """Period of stage 0 over FREQUENCY_CYCLES from FREQUENCY_START, and the mean of vbn over them.
    A failed meas keeps its old value, so each starts from -1."""
    start = f"{FREQUENCY_START:.4e}"
    return ["let ta = -1", "let tb = -1", "let vbnmean = -1",
            f"meas tran ta when v(x1.c0p)=v(x1.c0n) rise=1 td={start}",
            f"meas tran tb when v(x1.c0p)=v(x1.c0n) rise={FREQUENCY_CYCLES + 1} td={start}",
            "if tb > ta", "meas tran vbnmean avg v(x1.vbn) from=$&ta to=$&tb", "end",
            f"let per = (tb - ta)/{FREQUENCY_CYCLES}",
            f"echo period {tag} $&per $&vbnmean"]


def frequency_runs(env, controls):
    """Frequency at the start vctrl, at KVCO_STEP above it, and with VBN_PULL drawn from vbn."""
    stop = FREQUENCY_START + (FREQUENCY_CYCLES + 1.2) / TARGET * 1.1
    tran = f"tran {FREQUENCY_STEP:.3e} {stop:.4e} 0 {FREQUENCY_STEP:.3e}"
    body = [*start_lines(controls),
            "ivbn x1.vbn 0 dc 0",
            ".save v(x1.c0p) v(x1.c0n) v(x1.vbn)",
            ".control",
            "set num_threads=1",
            tran, *period_lines("base"), "destroy all",
            f"alter vforce dc = {controls['vctrl'] + KVCO_STEP:.6f}",
            tran, *period_lines("kvco"), "destroy all",
            f"alter vforce dc = {controls['vctrl']:.6f}",
            f"alter ivbn dc = {VBN_PULL:.3e}",
            tran, *period_lines("vbn"),
            ".endc"]
    deck = top_deck(env, f"jitter frequency runs at {env['name']}", KEEP, controls, body)
    text = simulate(env, "frequency", deck)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["period"] and len(words) == 4:
            found[words[1]] = (float(words[2]), float(words[3]))
    if set(found) != {"base", "kvco", "vbn"} or min(period for period, _ in found.values()) <= 0:
        raise BenchError("a frequency run measured no period; see frequency.log")
    if min(vbn for _, vbn in found.values()) <= 0:
        raise BenchError("a frequency run measured no vbn; see frequency.log")
    (base, vbn0), (kvco, _), (pulled, vbn1) = found["base"], found["kvco"], found["vbn"]
    result = {"f_start": 1 / base, "kvco_over_f": np.log(base / kvco) / KVCO_STEP,
              "df_dvbn": (1 / pulled - 1 / base) / (vbn1 - vbn0), "vbn": vbn0, "vbn_shift": vbn1 - vbn0}
    if result["kvco_over_f"] <= 0:
        raise BenchError(f"the frequency fell with vctrl ({1e-9 / base:.4f} to {1e-9 / kvco:.4f} GHz)")
    if abs(result["vbn_shift"]) < 1e-4:
        raise BenchError(f"drawing {VBN_PULL * 1e6:.0f} uA from vbn moved it by only "
                         f"{result['vbn_shift'] * 1e3:.3f} mV")
    log(f"frequency: {result['f_start'] / 1e9:.4f} GHz at band {controls['band']} and {controls['vctrl']:.4f} V, "
        f"Kvco/f {result['kvco_over_f']:.4f} /V, {result['df_dvbn'] / 1e9:.3f} GHz/V on vbn "
        f"(vbn {vbn0:.4f} V moved {result['vbn_shift'] * 1e3:.2f} mV)")
    return result


# IMPULSE SENSITIVITY

RING_NODES = [f"c{k}{side}" for k in range(4) for side in "pn"]
SLEW_NODES = ["xdiv4.s1p", "xdiv4.s1n"]


def kick_plan(period):
    """(time, charge) of every kick. PHASES kicks fall once on every sixteenth of the cycle, and
    REPEATS more at twice the charge step through it again a quarter cycle apart.

    Every gap is shorter than a cycle and leaves two or three crossings after KICK_SETTLE.
    """
    gaps = [KICK_SPACING] * (PHASES - 1) + [REPEAT_START] + [REPEAT_SPACING] * (REPEATS - 1)
    times = ISF_START + period * np.concatenate([[0.0], np.cumsum(gaps)])
    return [(float(time), 2 * KICK_CHARGE if k >= PHASES else KICK_CHARGE) for k, time in enumerate(times)]


def kick_source(plan):
    points = ["0 0"]
    for time, charge in plan:
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    lines = [f"* Each kick pushes its charge into c0p as a triangle {KICK_WIDTH * 1e12:.0f} ps wide",
             "ikicks 0 x1.c0p pwl(" + " ".join(points[:6])]
    lines += ["+ " + " ".join(points[k:k + 6]) for k in range(6, len(points), 6)]
    lines[-1] += ")"
    return lines


def isf_run(env, controls, period):
    """One transient of the ring and its loads with every kick of the plan, written to isf.txt."""
    plan = kick_plan(period)
    step = period / ISF_STEPS
    stop = plan[-1][0] + ISF_TAIL * period
    saved = [f"x1.{node}" for node in RING_NODES + SLEW_NODES]
    body = [*start_lines(controls), *kick_source(plan),
            ".save " + " ".join(f"v({node})" for node in saved),
            ".control",
            "set num_threads=1",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {env['dir'] / 'isf.txt'} " + " ".join(f"v({node})" for node in saved),
            ".endc"]
    simulate(env, "isf", top_deck(env, f"ring impulse sensitivity at {env['name']}", KEEP, controls, body))
    return plan, step


def isf_figures(env, plan, step, period):
    """Sensitivity of every kick, its Fourier series, the linearity of the double kicks and the
    crossings, which the held states are taken from."""
    data = measure.read_wrdata(env["dir"] / "isf.txt")
    t = data["time"]
    if np.diff(t).max() > step * 1.001:
        raise BenchError("a step of the kick run is longer than its limit")
    every = []
    for k in range(4):
        difference = data[f"v(x1.c{k}p)"] - data[f"v(x1.c{k}n)"]
        for edge in ("rise", "fall"):
            edges = measure.crossings(t, difference, 0.0, edge)
            every.append(edges[edges > ISF_START - 2.5 * period])
    crossings = [edges[edges > ISF_START - 1.2 * period] for edges in every]
    kicks = np.array([time + KICK_WIDTH / 2 for time, _ in plan])
    charges = np.array([charge for _, charge in plan])
    reference = every[0]
    before = reference[reference < plan[0][0]]
    if before.size < 2:
        raise BenchError("the ring crossed fewer than twice before the first kick; see isf.log")
    measured = float(np.mean(np.diff(before)))
    steps, residual = jitter.kick_steps(crossings, kicks, measured, KICK_SETTLE * measured)
    phases = jitter.kick_phases(kicks, reference, measured)
    isf = jitter.sensitivity(steps, charges, measured)
    single = charges == KICK_CHARGE
    coefficients = jitter.fourier_fit(phases[single], isf[single], HARMONICS)
    scale = float(np.sqrt(jitter.cycle_mean(phases[single], isf[single] ** 2)))
    linearity = jitter.linearity_error(jitter.fourier_value(coefficients, phases[~single]), isf[~single], scale)
    for phase, value, charge in sorted(zip(phases, isf, charges)):
        log(f"isf: {np.degrees(phase):6.1f} deg  {value * 1e-15:+.5f} rad/fC  ({charge * 1e15:.1f} fC)")
    log(f"isf: fit residual {residual * 1e15:.2f} fs, rms {scale * 1e-15:.5f} rad/fC, linearity {linearity:.2%}")
    return {"t": t, "data": data, "crossings": every, "period": measured, "phases": phases, "isf": isf,
            "coefficients": coefficients, "isf_rms": scale, "linearity": linearity, "residual": residual}


# NOISE OF THE HELD RING

def snapshots(figures):
    """Ring node levels at SNAPSHOTS instants over an eighth of a cycle before the first kick, and the
    phase of each node's own waveform there; then one instant where stage 1 crosses, for vp_div4."""
    t, data, period = figures["t"], figures["data"], figures["period"]
    rise = figures["crossings"][0]
    first = ISF_START - 1.5 * period
    anchor = rise[np.searchsorted(rise, first)]
    states = []
    for s in range(SNAPSHOTS):
        time = anchor + s * period / (8 * SNAPSHOTS)
        levels = {node: float(np.interp(time, t, data[f"v(x1.{node})"])) for node in RING_NODES}
        phases = {}
        for k in range(4):
            for side, edges in (("p", figures["crossings"][2 * k]), ("n", figures["crossings"][2 * k + 1])):
                last = edges[edges <= time]
                if last.size == 0:
                    raise BenchError(f"no crossing of stage {k} before the snapshot at {time * 1e9:.3f} ns")
                phases[f"c{k}{side}"] = 2 * np.pi * ((time - last[-1]) / period % 1.0)
        states.append({"time": time, "levels": levels, "phases": phases})
    stage1 = figures["crossings"][2]
    crossing = stage1[np.searchsorted(stage1, anchor)]
    divider = {node: float(np.interp(crossing, t, data[f"v(x1.{node})"])) for node in RING_NODES}
    return states, divider


def bias_holds(bias):
    """The bias core held at its ramp state through inductors, which are open at the noise frequencies.

    A DC analysis takes no .ic, and from a held operating point released before the noise runs the
    core's operating point fell through gmin and source stepping. A source through 1 kH holds its DC
    level and leaves the core's own noise in place above a few kHz (63 MOhm at 10 kHz).
    """
    return [f"vbiashold{k} biashold{k} 0 dc {value:.6g}\nlbiashold{k} biashold{k} {node} 1k"
            for k, (node, value) in enumerate(bias.items())]


def held_levels(levels):
    return [f"alter vheld{node} dc = {levels[node]:.6f}" for node in RING_NODES]


def cold_cells(text):
    """The cells with self-heating off in every npn13G2.

    With self-heating on, the operating point of the held ring ended in NaN from VBIC's
    temperature limiting and fell through gmin and source stepping, as the balanced ring did not.
    Only the .noise decks use this copy.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x" and any(word.lower() == "npn13g2" for word in words):
            line += " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def noise_command(output, sweep=NOISE_SWEEP):
    return f"noise {output} vforce {sweep} 1"


def write_spectra(env, name):
    """The spectral plot of the last noise run, written as ASCII raw, then every plot dropped."""
    return ["setplot previous", f"write {env['dir'] / (name + '.raw')}", "destroy all"]


def held_noise(env, controls, states, divider):
    """.noise of the ring's loads, V-to-I and bias with the ring's collectors held at each state.

    Every collector is held through a noiseless SENSE, so that the noise current into a node is the
    voltage across its sense resistor. The V-to-I's output and vbn are read in the first state, and
    vp_div4's first stage where stage 1 crosses, which balances its clock pair.
    """
    first = states[0]["levels"]
    holds = ["* RING HELD",
             *[f"vheld{node} held{node} 0 dc {first[node]:.6f}\nrsense{node} held{node} x1.{node} {SENSE} noisy=0"
               for node in RING_NODES],
             *bias_holds(controls["bias"])]

    body = [*holds, ".control", "set num_threads=1", "set filetype=ascii"]
    for s, state in enumerate(states):
        body += held_levels(state["levels"])
        for node in RING_NODES:
            body += [noise_command(f"v(x1.{node},held{node})", RING_SWEEP), *write_spectra(env, f"ring_{s}_{node}")]
        if s == 0:
            body += [noise_command("v(x1.sp,x1.sn)"), *write_spectra(env, "vi")]
            body += [noise_command("v(x1.vbn)"), *write_spectra(env, "vbn")]
    body += held_levels(divider)
    body += [noise_command("v(x1.xdiv4.s1p,x1.xdiv4.s1n)", EDGE_SWEEP), *write_spectra(env, "divider")]
    body += [".endc"]
    simulate(env, "noise", top_deck(env, f"held ring noise at {env['name']}", KEEP, controls, body,
                                    NOISE_OPTIONS, "cells_cold.sp"))


# PUMP, FILTER, PFD RECEIVER AND CONVERTER

DIVIDER_LOAD = "rppd w=1u l=1.67u"   # vp_div4's output load, which drives vp_c2c
C2C_RATE = TARGET / 4


def blocks_circuit(env, start, vlock):
    """Pump, filter, PFD and CML-to-CMOS converter on one bias block, each with its next stage's load.

    The pump's output is held at the lock vctrl through a noiseless SENSE. The filter's vctrl has
    its wire load and a 1 TOhm noiseless path to the lock vctrl, as the pump leaves it between
    pulses. The PFD's reference input comes through 50 Ohm with 100 ps edges, and freeze holds the
    PFD in reset, which leaves its receiver free and its flip-flops out of the operating point. The
    converter's inputs come through vp_div4's own load resistors.
    """
    vdd, vcc = env["vdd"], env["vcc"]
    period = 1 / C2C_RATE
    width = f"25p 25p {period / 2 - 25e-12:.4e} {period:.4e}"
    return [
        "vvcc vcc 0 dc {vcc}",
        "vvdd vdd 0 dc {vdd}",
        "",
        "* BIAS",
        "xbias vcc vdd 0 0 vbn vmid vlo vhi ibcp ibvm ibdt ibvi vp_bias",
        "rloadvm vdd ibvm 40k noisy=0",
        "rloaddt vdd ibdt 40k noisy=0",
        "rloadvi vcc ibvi 10k noisy=0",
        *start,
        "",
        "* PUMP",
        *[f"vicp{k} icp{k} 0 dc {vdd * ((RESET_CODE >> k) & 1)}" for k in range(4)],
        "vhold hold 0 dc 0",
        "vup up 0 dc 0",
        f"vupb upb 0 dc {vdd}",
        "vdn dn 0 dc 0",
        f"vdnb dnb 0 dc {vdd}",
        "xcp vdd 0 up upb dn dnb hold icp0 icp1 icp2 icp3 vmid ibcp pumpout vp_cp",
        f"vpump pumpheld 0 dc {vlock:.6f} ac 1",
        f"rpump pumpheld pumpout {SENSE} noisy=0",
        "",
        "* FILTER",
        "xlpf filt 0 vp_lpf",
        "cwfilt filt 0 25f",
        f"vfilt filtheld 0 dc {vlock:.6f} ac 1",
        "rfilt filtheld filt 1e12 noisy=0",
        "",
        "* PFD",
        f"vref refsource 0 dc 0 ac 1 pwl(0 0 {REF_EDGE - 50e-12:.4e} 0 {REF_EDGE + 50e-12:.4e} {vdd})",
        "rref refsource ref 50",
        "cwref ref 0 10f",
        "xpfd vdd 0 ref fb 0 vdd pup pupb pdn pdnb pwide prefout vp_pfd",
        "vfb fb 0 dc 0",
        "cwrefout prefout 0 25f",
        "",
        "* CONVERTER",
        f"vclkp clkp 0 dc {vcc - 0.125:.4f} ac 1 pulse({vcc:.4f} {vcc - 0.25:.4f} 0.2n {width})",
        f"vclkn clkn 0 dc {vcc - 0.125:.4f} pulse({vcc - 0.25:.4f} {vcc:.4f} 0.2n {width})",
        f"xrclkp clkp inp 0 {DIVIDER_LOAD}",
        f"xrclkn clkn inn 0 {DIVIDER_LOAD}",
        "cwinp inp 0 10f",
        "cwinn inn 0 10f",
        "xc2c vcc vdd 0 vbn inp inn clk vp_c2c",
        "cwclk clk 0 10f",
        "",
    ]


def blocks_noise(env, controls, vlock):
    """Slews of the PFD receiver and the converter's first inverter in a transient, then .noise of
    the pump with both switches on and both off, of the filter, and of the receiver and converter
    at their switching points. A DC sweep sets the PFD's input there, while the converter's first
    inverters sit there through their own AC coupling.

    The transient starts the bias core from its ramp by .ic. Through the inductors of the noise
    deck, the transient at slow stopped at 40 fs with 'timestep too small' at the core's enable node.
    """
    vdd = env["vdd"]
    bias = {node.replace("x1.", "", 1): value for node, value in controls["bias"].items()}
    lines = [f"PFD and converter slews at {env['name']}",
             f".include {env['header']}",
             f".include {env['dir'] / 'cells.sp'}",
             ".option rshunt=1e9 method=trap gmin=1e-11 klu",
             *blocks_circuit(env, [f".ic v({node})={value:.6g}" for node, value in bias.items()], vlock),
             ".control",
             "set num_threads=1",
             f"tran 1p {REF_EDGE + EDGES_AFTER:.4e} 0 2p",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {env['dir'] / 'blocks.txt'} v(xpfd.refa) v(xc2c.a1)",
             ".endc",
             ".end"]
    simulate(env, "edges", "\n".join(lines) + "\n")

    lines = [f"pump, filter, PFD and converter noise at {env['name']}",
             f".include {env['header']}",
             f".include {env['dir'] / 'cells_cold.sp'}",
             f".option rshunt=1e9 method=trap gmin=1e-11 {BLOCKS_OPTIONS}",
             *blocks_circuit(env, bias_holds(bias), vlock),
             ".control",
             "set num_threads=1",
             "set filetype=ascii",
             f"dc vref 0 {vdd:.4f} 0.005",
             "let trip = -1",
             f"meas dc trip when v(xpfd.refa)={vdd / 2:.4f} cross=1",
             "echo switching $&trip",
             "alter vref dc = $&trip",
             "destroy all",
             f"alter vup dc = {vdd}", "alter vupb dc = 0", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
             "noise v(pumpout,pumpheld) vpump " + NOISE_SWEEP + " 1", *write_spectra(env, "pump_on"),
             "alter vup dc = 0", f"alter vupb dc = {vdd}", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
             "noise v(pumpout,pumpheld) vpump " + NOISE_SWEEP + " 1", *write_spectra(env, "pump_off"),
             "noise v(filt) vfilt " + NOISE_SWEEP + " 1", *write_spectra(env, "filter"),
             "noise v(xpfd.refa) vref " + EDGE_SWEEP + " 1", *write_spectra(env, "receiver"),
             "noise v(xc2c.a1) vclkp " + EDGE_SWEEP + " 1", *write_spectra(env, "converter"),
             ".endc",
             ".end"]
    text = simulate(env, "blocks", "\n".join(lines) + "\n")
    trip = [float(line.split()[1]) for line in text.splitlines()
            if line.startswith("switching ") and len(line.split()) == 2]
    if len(trip) != 1 or not 0 < trip[0] < vdd:
        raise BenchError("the PFD receiver's switching point was not found; see blocks.log")
    return trip[0]


# BUDGET

GROUPS = {"stand-in": ("rloadcp", "rloadvm", "rloaddt", "rloadvi"), "reference": ("rref",),
          "driver": ("xrclkp", "xrclkn"), "vi": ("xvi",), "bias": ("xbias",), "pump": ("xcp",), "filter": ("xlpf",),
          "pfd": ("xpfd",), "converter": ("xc2c",), "divider": ("xdiv4",), "ring": ("x1",)}


def spectra(env, name):
    """Frequencies, the total output density and each group's, from one noise file."""
    vectors = jitter.read_spectra(env["dir"] / f"{name}.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{name}.raw holds no noise spectrum")
    groups = jitter.group_densities(jitter.device_densities(vectors), GROUPS)
    return vectors["frequency"], vectors, groups


def at(f, density, frequency):
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(np.maximum(density, 1e-300)))))


def ring_samples(env, states):
    """Phase, white density and flicker coefficient of the ring group's current into every held
    collector in every state."""
    phases, white, flicker = [], [], []
    for s, state in enumerate(states):
        for node in RING_NODES:
            f, _, groups = spectra(env, f"ring_{s}_{node}")
            density = np.asarray(groups["ring"]) / SENSE ** 2
            floor = at(f, density, WHITE_AT)
            phases.append(state["phases"][node])
            white.append(floor)
            flicker.append(max(at(f, density, FLICKER_AT) - floor, 0.0) * FLICKER_AT)
    return np.array(phases), np.array(white), np.array(flicker)


def vctrl_referred(env, name, group):
    """A group's noise at the V-to-I output, referred to vctrl by the run's own gain."""
    f, vectors, groups = spectra(env, name)
    gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    return f, np.asarray(groups[group]) / gain


def edge_sigma(env, name, group, slew):
    f, _, groups = spectra(env, name)
    return float(np.sqrt(jitter.integrated_density(f, np.asarray(groups[group])))) / slew


def budget(env, figures, frequency, parameters):
    """Phase noise of every source at the output, shaped by the loop, and its jitter over the band."""
    f0 = 1 / figures["period"]
    kvco = frequency["kvco_over_f"] * f0
    up, down = parameters.icp[RESET_CODE]
    r, c1, c2 = parameters.filter
    delay = 0.5 / parameters.f_ref + parameters.delay_pfd + parameters.delay_div
    model = Loop((up + down) / 2, r, c1, c2, kvco, N, parameters.f_ref, delay)
    grid = jitter.band_grid(BAND)
    ring_side, pfd_side = jitter.ring_shaping(model, grid), jitter.reference_shaping(model, grid)
    sources = {}

    phases, white, flicker = ring_samples(env, figures["states"])
    cycle = 2 * np.pi * np.arange(ISF_GRID) / ISF_GRID
    isf = jitter.fourier_value(figures["coefficients"], cycle)
    sources["ring"] = ring_side * jitter.ring_phase_noise(grid, isf, phases, white, flicker, len(RING_NODES))
    white_only = ring_side * jitter.ring_phase_noise(grid, isf, phases, white, 0 * flicker, len(RING_NODES))
    log(f"ring: white noise alone {jitter.rms_jitter(grid, white_only, f0, BAND) * 1e12:.3f} ps rms (estimate), "
        f"node noise {np.sqrt(white.min()) * 1e12:.1f} to {np.sqrt(white.max()) * 1e12:.1f} pA/rtHz")

    f, vi = vctrl_referred(env, "vi", "vi")
    sources["vi"] = ring_side * jitter.vctrl_noise_to_phase(grid, jitter.log_interpolate(f, vi, grid), kvco)
    f, bias_vi = vctrl_referred(env, "vi", "bias")
    bias_parts = {"vmid and ibvi": ring_side * jitter.vctrl_noise_to_phase(
        grid, jitter.log_interpolate(f, bias_vi, grid), kvco)}
    f, _, groups = spectra(env, "vbn")
    bias_parts["vbn"] = ring_side * jitter.vctrl_noise_to_phase(
        grid, jitter.log_interpolate(f, groups["bias"], grid), frequency["df_dvbn"])

    f, _, groups = spectra(env, "filter")
    sources["resistor"] = ring_side * jitter.vctrl_noise_to_phase(
        grid, jitter.log_interpolate(f, groups["filter"], grid), kvco)

    width = parameters.pfd_reset
    f, _, on = spectra(env, "pump_on")
    _, _, off = spectra(env, "pump_off")
    pump = {}
    for group in ("pump", "bias"):
        current = jitter.pump_duty_average(on[group], off[group], width, parameters.f_ref) / SENSE ** 2
        timing = jitter.current_noise_to_time(jitter.log_interpolate(f, current, grid), model.icp, parameters.f_ref)
        pump[group] = pfd_side * jitter.time_to_phase(timing, f0)
    sources["pump"] = pump["pump"]
    bias_parts["ibcp"] = pump["bias"]
    sources["bias"] = sum(bias_parts.values())
    for name, density in bias_parts.items():
        log(f"bias through {name}: {jitter.rms_jitter(grid, density, f0, BAND) * 1e12:.3f} ps rms (estimate)")

    edges = figures["edges"]
    sigma = {"divider": edge_sigma(env, "divider", "divider", edges["divider"]),
             "converter": edge_sigma(env, "converter", "converter", edges["converter"]),
             "receiver": edge_sigma(env, "receiver", "pfd", edges["receiver"])}
    per_edge = np.sqrt(2 * sigma["divider"] ** 2 + sigma["converter"] ** 2 + 2 * sigma["receiver"] ** 2)
    for name, value in sigma.items():
        log(f"edge jitter of the {name}: {value * 1e15:.1f} fs rms")
    sources["pfd_divider"] = pfd_side * jitter.time_to_phase(jitter.edge_jitter_to_time(per_edge, parameters.f_ref), f0)

    offset = np.argmin(np.abs(grid - 1e6))
    log("L at 1 MHz, closed loop (estimate): " + ", ".join(
        f"{name} {jitter.ssb_dbc(density[offset]):.1f}" for name, density in sources.items()) + " dBc/Hz")
    figures_out = {f"rj_{name}_ps": jitter.rms_jitter(grid, density, f0, BAND) * 1e12
                   for name, density in sources.items()}
    figures_out["rj_ps"] = jitter.total(figures_out.values())
    return grid, sources, figures_out, model


# EDGES

def edge_slews(figures, env):
    """Slew at the switching points: vp_div4's first stage from the kick run, the PFD receiver and
    the converter's first inverter from the blocks' transient."""
    t, data = figures["t"], figures["data"]
    divider = data["v(x1.xdiv4.s1p)"] - data["v(x1.xdiv4.s1n)"]
    start = t > ISF_START
    edges = measure.crossings(t[start], divider[start], 0.0, "rise")
    slews = {"divider": jitter.slew_at_crossings(t[start], divider[start], edges)}
    blocks = measure.read_wrdata(env["dir"] / "blocks.txt")
    level = env["vdd"] / 2
    for name, vector, edge, after in (("receiver", "v(xpfd.refa)", "fall", REF_EDGE - 0.2e-9),
                                      ("converter", "v(xc2c.a1)", "rise", 0.6e-9)):
        late = blocks["time"] > after
        found = measure.crossings(blocks["time"][late], blocks[vector][late], level, edge)
        if found.size == 0:
            raise BenchError(f"{vector} never switched in the edges' transient; see edges.log")
        slews[name] = jitter.slew_at_crossings(blocks["time"][late], blocks[vector][late], found)
    for name, value in slews.items():
        log(f"slew of the {name} at its switching point: {value * 1e-12 * 1e3:.2f} mV/ps")
    return slews


# REPORT

def write_spectra_csv(env, grid, sources):
    rows = range(0, grid.size, 10)
    with open(env["dir"] / "phase_noise_estimate.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz", *[f"{name}_dbc_hz" for name in sources], "total_dbc_hz"])
        whole = sum(sources.values())
        for k in rows:
            writer.writerow([f"{grid[k]:.6g}", *[f"{jitter.ssb_dbc(density[k]):.3f}" for density in sources.values()],
                             f"{jitter.ssb_dbc(whole[k]):.3f}"])


def start_point(env):
    """Band and vctrl to start from, the extracted ring's points at 3.2 GHz in the quadrature runs."""
    return quad.PRESET.get(env["name"], quad.PRESET["tt"])


def main():
    env = corner()
    cells = corner_cells(env, CELLS)
    (env["dir"] / "cells.sp").write_text(cells)
    (env["dir"] / "cells_cold.sp").write_text(cold_cells(cells))
    parameter_file = ROOT / "tests" / "cases" / f"model_{env['name']}.params"
    parameters = params.read(parameter_file)
    log(f"loop: filter, pump currents and delays from {parameter_file.relative_to(ROOT)} "
        f"({parameters.comments[1] if len(parameters.comments) > 1 else 'no origin recorded'})")

    band, vctrl = start_point(env)
    controls = {"band": band, "vctrl": vctrl, "bias": bias_start(env, cells, "x1")}
    frequency = frequency_runs(env, controls)
    correction = np.log(TARGET / frequency["f_start"]) / frequency["kvco_over_f"]
    if abs(correction) > 1e-3:
        controls["vctrl"] += correction
        log(f"frequency: vctrl moved by {correction * 1e3:+.1f} mV to {controls['vctrl']:.4f} V for 3.2 GHz")
    if not WINDOW[0] <= controls["vctrl"] <= WINDOW[1]:
        raise BenchError(f"3.2 GHz needs vctrl {controls['vctrl']:.3f} V in band {band}, outside the window")

    plan, step = isf_run(env, controls, 1 / TARGET)
    figures = isf_figures(env, plan, step, 1 / TARGET)
    if abs(1 / (figures["period"] * TARGET) - 1) > 0.005:
        raise BenchError(f"the kick run ran at {1e-9 / figures['period']:.4f} GHz, not within 0.5 % of 3.2 GHz")
    states, divider = snapshots(figures)
    figures["states"] = states
    held_noise(env, controls, states, divider)
    blocks_noise(env, controls, controls["vctrl"])
    figures["edges"] = edge_slews(figures, env)

    grid, sources, results, model = budget(env, figures, frequency, parameters)
    write_spectra_csv(env, grid, sources)
    log(f"loop: Kvco {model.kvco / 1e6:.1f} MHz/V, pump {model.icp * 1e6:.2f} uA, "
        f"bandwidth {bandwidth(model) / 1e6:.2f} MHz")
    log("every rj figure below is an estimate from .noise at held bias points and the ring's impulse "
        "sensitivity, on the extracted ring and the other blocks' schematics")
    results.update({
        "f_ghz": 1e-9 / figures["period"],
        "vctrl": controls["vctrl"],
        "kvco_over_f": frequency["kvco_over_f"],
        "isf_rms_rad_per_fc": figures["isf_rms"] * 1e-15,
        "isf_linearity_pct": 100 * figures["linearity"],
        "isf_fit_residual_fs": figures["residual"] * 1e15,
    })
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, jitter.BudgetError, measure.WaveformError, netlist.NetlistError, params.ParameterError,
            ValueError) as error:
        print(f"jitter bench: {error}", file=sys.stderr)
        sys.exit(1)
