#!/usr/bin/env python3
"""Writes the PNG plots in doc/plots from the last signoff sim runs of the vco and loop benches,
and the ring layout picture from build/layout/vp_ring.gds (make layout)."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from volute import measure  # noqa: E402

RUNS = [ROOT / "build" / "signoff", ROOT / "build" / "runs"]   # signoff sim, and signoff sim --out build/runs/NAME
HERE = Path(__file__).resolve().parent


def find(pattern):
    matches = sorted((path for runs in RUNS for path in runs.glob(pattern) if "standin" not in str(path)),
                     key=lambda path: path.stat().st_mtime)
    if not matches:
        raise SystemExit(f"no run output matches {pattern} under build/signoff or build/runs; run the bench first")
    return matches[-1]


def tuning_curves():
    path = find("volute*vco/spec/vco/tt/tuning.csv")
    bands = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["f_ghz"])))

    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], color="tab:blue", linewidth=0.8)
    axes.axhspan(2.3, 3.3, color="tab:green", alpha=0.12, label="2.3 to 3.3 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning, 32 bands, tt, extracted ring (vco bench)")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "tuning_tt.png")


def lock_transient():
    """The settle run of the two-run method: transistor PFD, pump, filter and monitor,
    with the oscillator and dividers as the model fitted at the same corner. The real-number
    model's offsets are drawn beside it where the same run compared them."""
    path = find("*/spec/loop/tt/settle/settle.txt")
    data = measure.read_wrdata(path)
    t = data["time"]
    vdd_half = 0.5 * np.max(data["v(ref)"])
    ref = measure.crossings(t, data["v(ref)"], vdd_half, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd_half, "rise")
    offsets = measure.edge_offsets(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(t * 1e6, data["v(x1.vctrl)"], color="tab:blue", linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(ref * 1e6, offsets * 1e12, ".-", color="tab:red", markersize=2, linewidth=0.6,
                label="settle run (transistor PFD and pump)")
    model_log = path.parent / "tb_step.log"
    if model_log.is_file():
        model = [line.split() for line in model_log.read_text().splitlines() if line.startswith("offset ")]
        count = min(len(model), ref.size)
        bottom.plot(ref[:count] * 1e6, [float(words[2]) * 1e12 for words in model[:count]], "-",
                    color="tab:gray", linewidth=0.8, label="real-number model (tb_step)")
        bottom.legend(fontsize=8, loc="lower right")
    bottom.set_ylabel("feedback - reference (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Lock from a 0.2 ns reference step, N = 32, tt, PFD started in reset\n"
                  "settle run: transistor PFD, pump and filter, oscillator fitted to the extracted ring", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "lock_tt.png")


def ring_layout():
    """KLayout's own view of the drawn ring core and band bank, in the kit's layer colours."""
    import os

    import klayout.lay as lay

    gds = ROOT / "build" / "layout" / "vp_ring.gds"
    if not gds.is_file():
        raise SystemExit("build/layout/vp_ring.gds is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(HERE / "ring_layout.png"), 560, 1000)


PLOTS = {"tuning": tuning_curves, "lock": lock_transient, "ring_layout": ring_layout}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        PLOTS[name]()
