#!/usr/bin/env python3
"""The whole transistor deck's start alone: bias ramp, oscillator state and the slice run."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from volute import measure, netlist  # noqa: E402
from volute.bench import BenchError, bias_start, corner  # noqa: E402

BAND = 16
VCTRL = 0.575


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vctrl", type=float, default=VCTRL)
    arguments = parser.parse_args()

    env = corner()
    (env["dir"] / "cells.sp").write_text(loop.cells_text(env, []))
    base = {"kick": True, "bias": bias_start(env, (env["dir"] / "cells.sp").read_text(), "x1")}
    sliced = loop.slice_run(env, {**base, "band": arguments.band, "icp": 5}, arguments.vctrl)
    for name, value in sliced.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, netlist.NetlistError) as error:
        print(f"start bench: {error}", file=sys.stderr)
        sys.exit(1)
