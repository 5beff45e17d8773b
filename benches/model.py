#!/usr/bin/env python3
"""Block measurements at one corner, the fitted parameter file, the loop model's rows and the cold start."""

import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from volute import fit, loop, measure, netlist, params  # noqa: E402
from volute.bench import BenchError, corner  # noqa: E402

PARAMETER_FILE = "volute.params"
COMMITTED = ROOT / "tests" / "cases"    # the logic bench's parameter set of each corner, model_CORNER.params


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "not recorded (no git)"
    if result.returncode != 0:
        return "not recorded (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


# COMMITTED SET

def set_distance_pct(fitted, corner):
    """Largest distance of a band's mid-window frequency from the committed set of the corner, in percent.

    The logic bench runs on the committed sets, so a change that moves the ring shows here until
    the sets follow it.
    """
    path = COMMITTED / f"model_{corner}.params"
    if not path.is_file():
        return None
    committed = params.read(path)
    return 100 * max(abs(fitted.f_mid(band) / committed.f_mid(band) - 1) for band in range(params.BANDS))


# COLD START

def cold_start(env, path, ratios=loop.RATIOS):
    """Cold-start lock time in microseconds of the real-number model around the real logic,
    worst over the ratios, or None when the model's cold-start bench is not in the project."""
    bench = ROOT / "model" / "tb_cold.sv"
    if not bench.is_file():
        return None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = sorted(str(source) for source in (ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(source) for source in (ROOT / "model").glob("*.sv") if not source.name.startswith("tb_"))
    program = Path(env["dir"]) / "tb_cold.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_cold", "-o", str(program), str(bench), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"model/tb_cold.sv does not compile: {compiled.stderr.strip()[:400]}")

    times = {}
    for n in ratios:
        result = subprocess.run(["vvp", "-n", str(program), f"+params={path}", f"+n={n}"], capture_output=True,
                                text=True, cwd=env["dir"])
        (Path(env["dir"]) / f"cold_{n}.log").write_text(result.stdout + result.stderr)
        found = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("cold_lock_us =")]
        if result.returncode != 0 or len(found) != 1:
            print(f"model: no cold-start lock at N = {n}; see cold_{n}.log", file=sys.stderr)
            return False
        times[n] = float(found[0])
        print(f"model: cold start to lock at N = {n}: {times[n]:.3f} us", file=sys.stderr)
    return max(times.values())


def main():
    env = corner()
    timings = {}
    parameters = fit.measure(env, timings)

    header = (
        f"corner {env['name']}: signoff sim signoff/volute.toml model --corner {env['name']}",
        f"commit {commit()}, generator benches/model.py (volute/fit.py)",
    )
    path = params.write(env["dir"] / PARAMETER_FILE, parameters, header + parameters.comments)
    print(f"model: parameters in {path}", file=sys.stderr)

    started = own_cpu()
    fitted = params.read(path)
    points = loop.operating_points(fitted)
    for n, band, vctrl, bandwidth, margin in points:
        print(f"model: N = {n}, band {band}, vctrl {vctrl:.3f} V: bandwidth {bandwidth / 1e6:.3f} MHz, "
              f"phase margin {margin:.2f} deg", file=sys.stderr)
    figures = loop.rows(fitted)

    # The pump code that the measured gain asks for at N = 32, against the reset code
    top_band = min((point for point in points if point[0] == 32), key=lambda point: abs(point[2] - fitted.vmid))[1]
    figures["pump_code_fit"] = loop.choose_pump_code(fitted.kvco_over_f(top_band), fitted.f_ref, *fitted.filter)
    distance = set_distance_pct(fitted, env["name"])
    if distance is None:
        print(f"model: no committed parameter set for corner {env['name']}, so set_distance_pct is not printed",
              file=sys.stderr)
    else:
        figures["set_distance_pct"] = distance
    timings["loop model"] = own_cpu() - started

    started = own_cpu()
    cold = cold_start(env, path)
    timings["cold start"] = own_cpu() - started

    for name, seconds in timings.items():
        print(f"model: CPU {seconds:.1f} s in {name}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if cold is None:
        print("model: model/tb_cold.sv is not in the project, so cold_lock_us is not printed", file=sys.stderr)
    elif cold is False:
        print("model: the model did not lock from cold at every ratio, so cold_lock_us is not printed",
              file=sys.stderr)
    else:
        print(f"cold_lock_us = {cold:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, params.ParameterError, measure.WaveformError, netlist.NetlistError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
