#!/usr/bin/env python3
"""Worst npn13G2 collector-to-emitter voltage of the whole transistor deck in power-down."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from volute import measure, netlist  # noqa: E402
from volute.bench import BenchError, corner, limit_lines, read_limits, run_ngspice  # noqa: E402

RAMP = 50e-9
SETTLE = 150e-9
VCE_LIMIT = 1.5


def main():
    env = corner()
    cells = loop.cells_text(env, [])
    (env["dir"] / "cells.sp").write_text(cells)
    model = loop.top_text()
    devices = netlist.flatten(cells + model, "volute_pll", "x1", loop.top_nodes())

    # With every block off most nodes float, and the deck's operating point does not
    # converge. The supplies ramp from 0 V with pd high instead, and the limits are read
    # at the end of the run, once every node has settled.
    controls = {"kick": False, "bias": {}, "band": 0, "icp": 5, "pd": True, "ramp": RAMP}
    over = []
    for path, expression in netlist.limit_expressions(devices)["npn"]:
        over += [f"let y = {expression}", "let x = y[length(y) - 1]", f"if x > {VCE_LIMIT}",
                 f"echo over {path} $&x", "end"]
    body = [".control", "set num_threads=1", f"tran 0.1n {RAMP + SETTLE} 0 2n uic",
            *limit_lines(devices, final=True), *over, ".endc"]
    text = run_ngspice(env, "pd", loop.top_deck(env, model, "volute_pll", controls, "dc 0", body))
    vce_max, lv_max = read_limits(text)

    # Devices over the limit, by block
    blocks = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "over":
            block = words[1].split(".")[1]
            blocks[block] = blocks.get(block, []) + [float(words[2])]
    for block, values in sorted(blocks.items()):
        print(f"{block}: {len(values)} npn13G2 over {VCE_LIMIT} V, worst {max(values):.3f} V", file=sys.stderr)
    print(f"pd_vce_max = {vce_max:.6g}")
    print(f"pd_lv_max = {lv_max:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, netlist.NetlistError) as error:
        print(f"power-down bench: {error}", file=sys.stderr)
        sys.exit(1)
