#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MISSES = CASES / "logic_misses.txt"

# (printed name, testbench case, parameter set)
SYSTEM_CASES = [
    ("start_n24_slow", "start_n24", "model_slow.params"),
    ("start_n28_slow", "start_n28", "model_slow.params"),
    ("start_n32_slow", "start_n32", "model_slow.params"),
    ("start_n24_fast", "start_n24", "model_fast.params"),
    ("start_n28_fast", "start_n28", "model_fast.params"),
    ("start_n32_fast", "start_n32", "model_fast.params"),
    ("unreachable", "unreachable", "model_tt.params"),
    ("dead_ring", "dead_ring", "model_tt.params"),
    ("ref_stop", "ref_stop", "model_tt.params"),
    ("pump_off", "pump_off", "model_tt.params"),
    ("slip_fast", "slip_fast", "model_tt.params"),
    ("slip_slow", "slip_slow", "model_tt.params"),
    ("out_of_reach", "out_of_reach", "model_tt.params"),
    ("gap1_ready", "gap1_ready", "model_tt.params"),
    ("gap3_ready", "gap3_ready", "model_tt.params"),
    ("gap1_trim", "gap1_trim", "model_tt.params"),
    ("gap3_trim", "gap3_trim", "model_tt.params"),
    ("byp_after_cal_fail", "byp_after_cal_fail", "model_tt.params"),
    ("byp_relock", "byp_relock", "model_tt.params"),
    ("qen_start", "qen_start", "model_tt.params"),
    ("byp_start", "byp_start", "model_tt.params"),
    ("centring_step", "centring_step", "model_tt.params"),
    ("drift_125c", "drift_125c", "model_drift.params"),
    ("div_change", "div_change", "model_tt.params"),
    ("power_down", "power_down", "model_tt.params"),
]
RESULT = re.compile(r"^case (\S+) (pass|FAIL)(?: (.*))?$", re.M)
CAL_FAIL = re.compile(r"^cal_fail_flagged = ([01])$", re.M)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr)


def run(command, work, what):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        log(result.stdout[-4000:])
        log(result.stderr[-4000:])
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


# The model and its testbenches need Icarus 13, and an older iverilog earlier in PATH fails to compile them.
def check_version(work):
    banner = run(["iverilog", "-V"], work, "iverilog -V").splitlines()[0]
    match = re.search(r"version (\d+)", banner)
    if not match or int(match.group(1)) < 13:
        raise BenchError(f"Icarus Verilog 13 or later is needed, found: {banner}")


def compile_benches(work):
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL under rtl/")
    model = [str(ROOT / "model" / name) for name in ("vp_model.sv", "vp_pll.sv", "tb_system.sv")]
    run(["iverilog", "-g2012", "-o", "system.vvp", *rtl, *model], work, "compiling the system testbench")
    run(["iverilog", "-g2012", "-o", "reset.vvp", *rtl, str(ROOT / "model" / "tb_reset.sv")], work,
        "compiling the reset test")


def listed_misses():
    """Cases known to fail, each with its reason, as listed in tests/cases/logic_misses.txt."""
    misses = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, _, reason = line.partition(" ")
        if name not in {entry[0] for entry in SYSTEM_CASES} or not reason.strip():
            raise BenchError(f"{MISSES.name}:{number}: not a case name followed by its reason")
        misses[name] = reason.strip()
    return misses


# A listed miss that fails is counted apart and does not fail the row. One that passes is a
# failure, because the list no longer says what the bench shows.
def system_cases(work):
    failures = 0
    missed = 0
    misses = listed_misses()
    cal_fail_flagged = None
    for name, case, params in SYSTEM_CASES:
        path = CASES / params
        if not path.is_file():
            raise BenchError(f"parameter set {path} is missing")
        output = run(["vvp", "-n", "system.vvp", f"+case={case}", f"+name={name}", f"+params={path}"],
                     work, f"case {name}")
        results = [RESULT.match(line) for line in output.splitlines()]
        results = [m for m in results if m]
        if len(results) != 1 or results[0].group(1) != name:
            log(output[-2000:])
            raise BenchError(f"case {name} printed no result line")
        for line in output.splitlines():
            if line.startswith("info ") or line.startswith("assertion "):
                log(f"{name}: {line}")
        failed = results[0].group(2) == "FAIL"
        if failed and name in misses:
            missed += 1
            log(f"case {name} FAIL {results[0].group(3)} (listed miss: {misses[name]})")
        elif failed:
            failures += 1
            log(f"case {name} FAIL {results[0].group(3)}")
        elif name in misses:
            failures += 1
            log(f"case {name} pass, but it is listed as a miss in {MISSES.name}")
        else:
            log(f"case {name} pass")
        flag = CAL_FAIL.search(output)
        if case == "unreachable":
            if not flag:
                raise BenchError("the unreachable case printed no cal_fail_flagged line")
            cal_fail_flagged = int(flag.group(1))
    return failures, missed, len(SYSTEM_CASES), cal_fail_flagged


# Each garbled copy of a parameter set must stop the model before it simulates.
def garbled_sets(text):
    lines = text.splitlines()

    def edit(key, change):
        return "\n".join(change(line) if line.split()[:1] == [key] else line for line in lines)

    yield "an unknown key", "\n".join(lines + ["f_out 3.2e9"])
    yield "a missing record", "\n".join(line for line in lines if not line.startswith("delay_div"))
    yield "a missing band", "\n".join(line for line in lines if not line.startswith("band 5 "))
    yield "a malformed number", edit("ctr_step", lambda line: line.split("#")[0].rstrip() + "x")
    yield "an extra field", edit("vmid", lambda line: line.split("#")[0].rstrip() + " 0.6")


def reader_check(work):
    source = (CASES / "model_tt.params").read_text()
    keys = {line.split()[0] for line in source.splitlines() if line.strip() and not line.startswith("#")}
    if not {"ctr_step", "vmid", "delay_div", "band"} <= keys:
        raise BenchError("model_tt.params lacks the records that the reader check garbles")
    for name, text in garbled_sets(source):
        path = Path(work) / "garbled.params"
        path.write_text(text + "\n")
        result = subprocess.run(["vvp", "-n", "system.vvp", "+case=start_n32", f"+params={path}"], cwd=work,
                                capture_output=True, text=True)
        if result.returncode == 0 or RESULT.search(result.stdout) or "FATAL" not in result.stdout + result.stderr:
            raise BenchError(f"the model accepted a parameter set with {name}")
    log("logic: the model refused every garbled parameter set")


def reset_test(work):
    output = run(["vvp", "-n", "reset.vvp"], work, "the reset test")
    for line in output.splitlines():
        if line.startswith("info "):
            log(f"reset: {line}")
    match = UNKNOWN.search(output)
    if not match:
        raise BenchError("the reset test printed no unknown_outputs line")
    return int(match.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        # The logic has no analog corner, and the netlist is only recorded in the log.
        if not netlist or not Path(netlist).is_file():
            raise BenchError("SIGNOFF_NETLIST is not set or not a file")
        log(f"logic: netlist {netlist}, {len(Path(netlist).read_text())} characters")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        check_version(work)
        compile_benches(work)
        reader_check(work)
        failures, missed, cases, cal_fail_flagged = system_cases(work)
        unknown = reset_test(work)
    except BenchError as error:
        log(f"logic: {error}")
        return 2
    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    print(f"cases = {cases}")
    print(f"cal_fail_flagged = {cal_fail_flagged}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
