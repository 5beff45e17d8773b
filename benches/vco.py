#!/usr/bin/env python3
"""Ring oscillator tuning at one corner: every band at the window ends and mid-point."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from volute import netlist as netlists  # noqa: E402

VMID = 0.575
WINDOW = (0.30, 0.85)
KVCO_STEP = 0.05
KVCO_BANDS = (0, 16, 31)
CYCLES = 1                  # cycles measured at each band step
KVCO_CYCLES = 2             # cycles measured at each Kvco point
BAND_SETTLE = 0.6e-9        # after a band step, see below
LSB_SETTLE = 0.3e-9         # after a step that only switches in band bit 0
MID_BANDS = (0, 1, 16, 31)  # measured at mid-window, for the top step, the span and Kvco/f
START_CYCLES = 3            # after the kick that starts each transient
KVCO_SETTLE = 0.5e-9        # after the start cycles of a Kvco point
GROUPS = ((0, 8), (8, 32))  # bands a transient; the time step limit serves the slower ones
STEPS_PER_CYCLE = 50
TMAX_LIMIT = 5e-12          # vp_div4 fails to converge at 8 ps steps
F_FASTEST = 7.0e9           # bound for the probe's time step
RUN_BOUND = 200e-9          # longest transient, against a stop that never comes
RESUME_STEP = 0.1           # periods added while the measured cycles are not yet in
RESUMES = 30


def log(text):
    print(text, file=sys.stderr)


def runs():
    """Transients in order, each a list of (band, vctrl, settle), the point that sets its step, and a margin.

    A settle of None means the wait of band_settle() after a band step and CYCLES measured,
    a time means KVCO_CYCLES measured after it. The reference is an index into the points of earlier runs,
    or None for the probe's fixed bound.

    The drawn band lines carried about 90 fF each in the first drawing (about 35 fF now), and
    through the bench's 1 kOhm driver a switch was fully on about 0.25 ns after its bit
    stepped. At tt a step from band 0 to 9 read 4.04 GHz in the first period and came within
    0.3 % of the settled 3.50 GHz after 0.6 ns.
    """
    plan = [([(0, WINDOW[1], None)], None, 1.0)]
    index = {(0, WINDOW[1]): 0}
    count = 1
    for vctrl in (WINDOW[1], VMID, WINDOW[0]):
        for first, last in GROUPS:
            bands = [b for b in range(first, last) if vctrl != VMID or b in MID_BANDS]
            if vctrl == WINDOW[1] and first == 0:
                reference, margin = 0, 1.0
            elif vctrl == WINDOW[1]:
                reference, margin = index[(first - 1, WINDOW[1])], 1.05
            else:
                reference, margin = index[(first, WINDOW[1])], 1.0
            plan.append(([(b, vctrl, None) for b in bands], reference, margin))
            for b in bands:
                index[(b, vctrl)] = count
                count += 1

    # Each Kvco vctrl starts from its own operating point, so that the thermal state of the
    # split is settled. Both vctrl points step through the bands in the same order and at the
    # same times, so the start-up drift and the band-step transients are common to both.
    for vctrl in (VMID - KVCO_STEP, VMID + KVCO_STEP):
        points = [(band, vctrl, KVCO_SETTLE if position == 0 else BAND_SETTLE)
                  for position, band in enumerate(KVCO_BANDS)]
        plan.append((points, index[(KVCO_BANDS[0], VMID)], 1.05))
        for band in KVCO_BANDS:
            index[(band, vctrl)] = count
            count += 1
    return plan


def band_settle(previous, band):
    """Wait after a step from band previous, shorter where only the smallest capacitor switches in."""
    if previous is not None and previous ^ band == 1 and band & 1:
        return LSB_SETTLE
    return BAND_SETTLE


def report_fmax(freq, vce_max, lv_max, currents):
    log(f"ring: {currents[0] * 1e3:.3f} mA ring, {currents[1] * 1e3:.3f} mA V-to-I from vcc")
    for name, value in {"fmax_ghz": freq[(0, WINDOW[1])] / 1e9, "vce_max": vce_max, "lv_max": lv_max}.items():
        print(f"{name} = {value:.5g}")


def report(freq, vce_max, lv_max, currents, work):
    low, mid, high = WINDOW[0], VMID, WINDOW[1]

    def f(band, vctrl):
        return freq[(band, round(vctrl, 3))]

    overlap = min(min(f(b, high), f(b + 1, high)) - max(f(b, low), f(b + 1, low)) for b in range(31))
    kvco = {b: (f(b, mid + KVCO_STEP) - f(b, mid - KVCO_STEP)) / (2 * KVCO_STEP) / f(b, mid)
            for b in KVCO_BANDS}
    with open(os.path.join(work, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_ghz"])
        for band in range(32):
            for vctrl in (low, mid, high):
                if (band, round(vctrl, 3)) in freq:
                    writer.writerow([band, vctrl, f"{f(band, vctrl) / 1e9:.5f}"])

    log(f"vco: top step {f(0, mid) / f(1, mid) - 1:.2%}, bank span {f(0, mid) / f(31, mid):.3f} at mid-window")
    log(f"vco: {currents[0] * 1e3:.3f} mA ring, {currents[1] * 1e3:.3f} mA V-to-I from vcc")
    figures = {
        "fmin_ghz": f(31, low) / 1e9,
        "fmax_ghz": f(0, high) / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "kvco_first": kvco[0],
        "kvco_mid": kvco[16],
        "kvco_last": kvco[31],
        "f16_mid_ghz": f(16, mid) / 1e9,
        "vce_max": vce_max,
        "lv_max": lv_max,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fmax", action="store_true",
                        help="band 0 at the window's top only, the loads from their schematics")
    fmax_only = parser.parse_args().fmax
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    cells = netlists.parse_subcircuits(text)
    includes = [netlist]

    # The ring's own configuration holds the ring alone, so its V-to-I and loads come from
    # their schematics, which signoff/volute.toml judges. The bias is the stand-in, as in
    # the vco bench.
    if fmax_only:
        for cell in ("vp_vi", "vp_obuf", "vp_div4"):
            if cell not in cells:
                schematic = ROOT / "analog" / f"{cell}.sp"
                includes.append(str(schematic))
                schematic_text = schematic.read_text()
                cells.update(netlists.parse_subcircuits(schematic_text))
                text += "\n" + schematic_text
    for cell in ("vp_ring", "vp_vi"):
        if cell not in cells:
            log(f"vco: {cell} is missing from {netlist}")
            return 2
    real = {cell: cell in cells for cell in ("vp_bias", "vp_obuf", "vp_div4")}
    log("vco: " + ", ".join(f"{cell} {'as drawn' if present else 'stand-in'}" for cell, present in real.items()))

    ring_nodes = ("vcc_ring vdd 0 vbn sp sn band0 band1 band2 band3 band4 "
                  "c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n").split()
    vi_nodes = "vcc_vi vdd 0 vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn".split()

    # BENCH
    deck = [f"vco tuning at {os.environ.get('SIGNOFF_CORNER', 'one corner')}",
            f".include {header}",
            *[f".include {path}" for path in includes],
            "",
            "* SUPPLIES",
            "vcc vcc 0 {vcc}",
            "vdd vdd 0 {vdd}",
            "vmring vcc vcc_ring 0",
            "vmvi vcc vcc_vi 0",
            "",
            "* BIAS"]
    if real["vp_bias"]:
        deck += ["xbias vcc vdd 0 0 vbn vmid vlo vhi vdd vdd vdd ibvi vp_bias"]
    else:
        # The bias block makes every current a bandgap voltage over rppd, so the stand-ins
        # follow the corner's sheet resistance and the rppd temperature coefficient.
        delta = float(os.environ.get("SIGNOFF_TEMP", "27")) - 27
        scale = f"260/rsh_rppd/{1 + 170e-6 * delta + 0.4e-6 * delta ** 2:.5f}"
        deck += [f"ibn vcc vbn {{0.5m*{scale}}}",
                 "xqbn vbn vbn ebn 0 npn13G2 Nx=1",
                 "xrbn ebn 0 0 rppd w=3u l=0.89u",
                 f"vmid vmid 0 {VMID}",
                 f"ibvi ibvi 0 {{100u*{scale}}}"]
    deck += ["", "* CONTROLS", f"vctrl vctrl 0 {WINDOW[1]}"]
    for b in range(5):
        deck += [f"vband{b} drive{b} 0 0",
                 f"xrband{b} drive{b} band{b} 0 rppd w=1u l=3.6u",
                 f"cwband{b} band{b} 0 10f"]
    deck += [f"vctr{k} ctr{k} 0 {'{vdd}' if k == 5 else 0}" for k in range(6)]
    deck += ["",
             "* BLOCKS",
             "xvi " + " ".join(vi_nodes) + " vp_vi",
             "xring " + " ".join(ring_nodes) + " vp_ring",
             "",
             "* LOADS"]
    if real["vp_obuf"]:
        trim = " ".join(["0"] * 5 + ["vdd"])
        deck += [f"xobuf vcc vdd 0 vbn c0p c0n c2p c2n 0 {trim} {trim} vdd 0 ip in qp qn vp_obuf",
                 "cip ip 0 100f", "cin in 0 100f", "cqp qp 0 100f", "cqn qn 0 100f"]
    else:
        for k in (0, 2):
            deck += [f"xob{k}p ob{k}a c{k}p ot{k} 0 npn13G2 Nx=2",
                     f"xob{k}n ob{k}b c{k}n ot{k} 0 npn13G2 Nx=2",
                     f"xrob{k}a vcc ob{k}a 0 rppd w=4u l=0.83u",
                     f"xrob{k}b vcc ob{k}b 0 rppd w=4u l=0.83u",
                     f"cob{k}a ob{k}a 0 100f",
                     f"cob{k}b ob{k}b 0 100f",
                     f"xqob{k} ot{k} vbn sob{k} 0 npn13G2 Nx=8",
                     f"xrsob{k} sob{k} 0 0 rppd w=12u l=0.4u"]
    for k in (1, 3):
        if real["vp_div4"]:
            deck += [f"xdiv{k} vcc 0 vbn e{k}p e{k}n d{k}p d{k}n vp_div4",
                     f"cd{k}p d{k}p 0 20f", f"cd{k}n d{k}n 0 20f"]
        else:
            for m in (0, 1):
                deck += [f"xdv{k}{m}p dv{k}{m}a e{k}p dt{k}{m} 0 npn13G2 Nx=1",
                         f"xdv{k}{m}n dv{k}{m}b e{k}n dt{k}{m} 0 npn13G2 Nx=1",
                         f"xrdv{k}{m}a vcc dv{k}{m}a 0 rppd w=2u l=1.5u",
                         f"xrdv{k}{m}b vcc dv{k}{m}b 0 rppd w=2u l=1.5u",
                         f"xqdt{k}{m} dt{k}{m} vbn dts{k}{m} 0 npn13G2 Nx=2",
                         f"xrdt{k}{m} dts{k}{m} 0 0 rppd w=6u l=0.89u"]
    # The routes from the ring's edge, as in vp_top; the ring's own wiring is extracted
    deck += ["", "* WIRES"]
    for k in (0, 2):
        deck += [f"cwc{k}{side} c{k}{side} 0 15f" for side in "pn"]
    for k in (1, 3):
        deck += [f"cwe{k}{side} e{k}{side} 0 15f" for side in "pn"]
    deck += ["cwsp sp 0 10f", "cwsn sn 0 10f", "cwctrl vctrl 0 10f",
             "",
             "* START",
             "* A current kick starts the ring, because the operating point under .ic fails to converge at fast.",
             "* Its edges are soft, because a 10 ps edge stops vp_obuf on a time step too small at slow.",
             "ikick c0p 0 pulse(0 0.5m 10p 50p 50p 50p 1)",
             "",
             "* At fast, 125 C and low supply the transient operating point at vctrl = 0.625 V ended in",
             "* NaN from the self-heating network under KLU with the default gmin. A gmin of 1e-11 S,",
             "* 10 pA at 1 V, converges there and moved a period at tt by 3.5 ppm.",
             ".options method=trap klu gmin=1e-11",
             "* On the extracted ring the operating point at tt ended in NaN under KLU, as the order of",
             "* its lines decides. 1 pA at 1 V from every node to ground converges it.",
             ".options rshunt=1e12",
             ""]

    # DEVICE LIMITS
    devices = (netlists.flatten(text, "vp_ring", "xring", ring_nodes)
               + netlists.flatten(text, "vp_vi", "xvi", vi_nodes))
    expressions = netlists.limit_expressions(devices)
    saved = {"c0p", "c0n", "vdd"}
    for kind in ("npn", "lv"):
        for _, expression in expressions[kind]:
            saved |= set(re.findall(r"v\(([^)]+)\)", expression))
    limits = ["let vce_max = 0", "let lv_max = 0"]
    limits += [f"let vce_max = max(vce_max, vecmax({expression}))" for _, expression in expressions["npn"]]
    limits += [f"let lv_max = max(lv_max, vecmax({expression}))" for _, expression in expressions["lv"]]
    limits += ["echo limits $&vce_max $&lv_max",
               "let simend = time[length(time)-1]", "echo simulated $&simend", "rusage tranpoints"]

    # RUNS
    # Each run is one transient from the kick, stopped at every point to step band or vctrl
    # and resumed; its time step is a fiftieth of its fastest period, known from an earlier run.
    control = [".control",
               "set num_threads=1",
               "save " + " ".join(sorted(saved)) + " vmring#branch vmvi#branch",
               f"set period = {1 / F_FASTEST:.4e}"]
    points = []
    plan = runs()[:1] if fmax_only else runs()
    for number, (run_points, reference, margin) in enumerate(plan):
        if number:
            control += limits + ["destroy all", "reset"]
        if reference is None:
            control += [f"let tmax = {1 / (F_FASTEST * STEPS_PER_CYCLE):.4e}"]
        else:
            control += [f"let tmax = min($p{reference}/{STEPS_PER_CYCLE * margin:.3f}, {TMAX_LIMIT:.3e})",
                        f"let period = $p{reference}*{max(1.0, 1 / margin):.3f}",
                        "set period = \"$&period\""]
        control += ["set tmax = \"$&tmax\""]
        band = None
        for position, (b, vctrl, settle) in enumerate(run_points):
            cycles = KVCO_CYCLES if settle else CYCLES
            index = len(points)
            points.append((b, vctrl))
            wait = f"{settle or band_settle(band, b):.4e}"
            control += [f"alter vctrl dc={vctrl}"]
            for bit in range(5):
                if band is None or ((b ^ band) >> bit) & 1:
                    level = "$vhigh" if (b >> bit) & 1 else "0"
                    control += [f"alter vband{bit} dc={level}"]
            band = b
            if position == 0:
                control += [f"let ts = {START_CYCLES}*$period" + (f" + {wait}" if settle else ""),
                            f"let te = ts + {cycles + RESUME_STEP}*$period",
                            "delete all",
                            "stop when time > $&te",
                            f"tran $tmax {RUN_BOUND * 1e9:.0f}n 0 $tmax"]
                if number == 0:
                    control += ["let vh = vdd[0]", "set vhigh = \"$&vh\""]
            else:
                # A Kvco point's period is known at mid-window, and the previous band's is far off
                if settle and (b, VMID) in points:
                    control += [f"let period = $p{points.index((b, VMID))}", "set period = \"$&period\""]
                control += ["let tn = time[length(time)-1]",
                            f"let ts = tn + {wait}",
                            f"let te = ts + {cycles + RESUME_STEP}*$period",
                            "delete all",
                            "stop when time > $&te",
                            "resume"]
            control += ["let done = 0",
                        "let tries = 0",
                        "while done eq 0",
                        "let ta = 0",
                        "let tb = 0",
                        "meas tran ta when v(c0p)=v(c0n) cross=1 td=$&ts",
                        f"meas tran tb when v(c0p)=v(c0n) cross={2 * cycles + 1} td=$&ts",
                        "if tb > ts",
                        "let done = 1",
                        "else",
                        "let tries = tries + 1",
                        f"if tries > {RESUMES}",
                        "let done = 2",
                        "else",
                        f"let te = time[length(time)-1] + {RESUME_STEP}*$period",
                        "delete all",
                        "stop when time > $&te",
                        "resume",
                        "end",
                        "end",
                        "end",
                        f"let per = (tb-ta)/{cycles}",
                        "set period = \"$&per\"",
                        f"set p{index} = \"$&per\"",
                        f"echo point {index} $&done $&per $tmax"]
            if index == 0:
                control += ["let iring = mean(vmring#branch)", "let ivi = mean(vmvi#branch)",
                            "echo supply $&iring $&ivi"]
    control += limits + [".endc", ".end"]
    deck += control

    deck_path = os.path.join(work, "vco.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "vco.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        log(f"vco: ngspice exited with {run.returncode}, see vco.log")
        return 1

    # RESULTS
    if "operating point could not be simulated" in run.stdout + run.stderr:
        done = [line.split()[2] == "1" for line in run.stdout.splitlines()
                if line.startswith("point ") and len(line.split()) == 5]
        failed = done.index(False) if False in done else min(len(done), len(points) - 1)
        band, vctrl = points[failed]
        log(f"vco: the operating point failed at band {band} and {vctrl:.3f} V, see vco.log")
        return 1
    freq = {}
    vce_max = lv_max = None
    currents = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["point"] and len(words) == 5:
            index, done, period, tmax = int(words[1]), float(words[2]), float(words[3]), float(words[4])
            band, vctrl = points[index]
            if done != 1 or period <= 0:
                log(f"vco: band {band} at {vctrl} V gave no full cycles")
                return 1
            if period < STEPS_PER_CYCLE * tmax * 0.999:
                log(f"vco: band {band} at {vctrl} V ran with fewer than {STEPS_PER_CYCLE} steps a cycle")
                return 1
            freq[(band, round(vctrl, 3))] = 1 / period
        elif words[:1] == ["limits"] and len(words) == 3:
            vce_max = max(float(words[1]), vce_max or 0)
            lv_max = max(float(words[2]), lv_max or 0)
        elif words[:1] == ["supply"] and len(words) == 3:
            currents = (float(words[1]), float(words[2]))
    if len(freq) != len(set(points)) or vce_max is None or currents is None:
        log(f"vco: {len(freq)} of {len(set(points))} points measured, see vco.log")
        return 1

    spans = [float(line.split()[1]) for line in run.stdout.splitlines()
             if line.startswith("simulated ") and len(line.split()) == 2]
    counts = [int(count) for count in re.findall(r"Transient timepoints\s*=\s*(\d+)", run.stdout)]
    if len(spans) == len(counts) == len(plan):
        for number, (span, count) in enumerate(zip(spans, counts)):
            log(f"vco: run {number}, {span * 1e9:.2f} ns simulated in {count} time points")
        log(f"vco: {sum(spans) * 1e9:.2f} ns simulated in {sum(counts)} time points")

    if fmax_only:
        report_fmax(freq, vce_max, lv_max, currents)
    else:
        report(freq, vce_max, lv_max, currents, work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
