#!/usr/bin/env python3
"""Supply ramp from 0 V of the bias, V-to-I and ring with the band code at reset."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from volute import netlist  # noqa: E402
from volute.bench import BenchError, corner, limit_lines, read_limits, run_ngspice  # noqa: E402

RAMP = 100e-9        # a fast ramp couples the most onto floating nodes
VDD_DELAY = 0.2e-6   # vdd follows vcc, so every 1.2 V gate is low while vcc rises
STOP = 0.35e-6       # 50 ns past the vdd ramp
MAX_STEP = 20e-12    # every step of the run is at this limit, so it and STOP set the cost

BAND_AT_RESET = 0    # every band switch off, every switch plate left to its bleed resistor
CENTRING_AT_RESET = 32

RING_NETS = " ".join(f"c{k}p c{k}n" for k in range(4)) + " " + " ".join(f"e{k}p e{k}n" for k in range(4))
BENCH_NODES = {
    "vp_bias": "vcc vdd 0 pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi",
    "vp_vi": "vcc vdd 0 vctrl vmid ibvi " + " ".join(f"ctr{k}" for k in range(6)) + " sp sn",
    "vp_ring": "vcc vdd 0 vbn sp sn " + " ".join(f"band{k}" for k in range(5)) + " " + RING_NETS,
    "vp_lpf": "vctrl 0",
}


def level(bit):
    return "pwl(0 0 {start} 0 {stop} {{vdd}})".format(start=VDD_DELAY, stop=VDD_DELAY + RAMP) if bit else "dc 0"


def main():
    env = corner()
    cells = env["netlist"].read_text()
    devices = []
    for index, (cell, nodes) in enumerate(BENCH_NODES.items()):
        devices += netlist.flatten(cells, cell, f"x{index}", nodes.split())

    lines = [
        "supply ramp of bias, V-to-I and ring",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "* Trapezoidal and second-order gear steps stopped with 'timestep too small' at the end",
        "* of the vcc ramp. First-order gear runs, and it resolves the slow coupling that this",
        "* bench looks for. Without the loop decks' tolerance and gmin, tt stopped at vp_bias xqref.",
        ".option method=gear maxord=1 rshunt=1e9 reltol=1e-4 gmin=1e-10",
        "",
        "* SUPPLIES FROM 0 V",
        f"vvcc vcc 0 pwl(0 0 {RAMP} {{vcc}})",
        f"vvdd vdd 0 pwl(0 0 {VDD_DELAY} 0 {VDD_DELAY + RAMP} {{vdd}})",
        "vpd pd 0 dc 0",
        *[f"vband{k} band{k} 0 {level((BAND_AT_RESET >> k) & 1)}" for k in range(5)],
        *[f"vctr{k} ctr{k} 0 {level((CENTRING_AT_RESET >> k) & 1)}" for k in range(6)],
        "",
        "* the pump is off during the ramp and leaks the filter to ground",
        "rvctrl vctrl 0 1meg",
        "",
        *[f"x{index} {nodes} {cell}" for index, (cell, nodes) in enumerate(BENCH_NODES.items())],
        "",
        "* LOADS AND WIRES",
        *[f"cw{net} {net} 0 15f" for net in RING_NETS.split()],
        "cwsp sp 0 20f",
        "cwsn sn 0 20f",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1n {STOP} 0 {MAX_STEP}",
        *limit_lines(devices),
        "rusage totiter tranpoints",
        ".endc",
        ".end",
    ]
    text = run_ngspice(env, "ramp", "\n".join(lines) + "\n")
    # npn13G2 collectors see vcc with their tails off during the ramp, which the Vce bound of
    # a biased device does not cover, so only the sg13_lv figure is printed
    _, lv_max = read_limits(text)
    print(f"lv_max = {lv_max:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError) as error:
        print(f"ramp bench: {error}", file=sys.stderr)
        sys.exit(1)
