import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCHES = ["tb_bandcal", "tb_lockdet", "tb_logic"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run_bench(name, build):
    binary = build / f"{name}.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(binary), str(ROOT / "tests" / "rtl" / f"{name}.sv"), *SOURCES],
        check=True,
    )
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout


# UNIT BENCHES

@pytest.mark.parametrize("name", BENCHES)
def test_bench_passes_every_case(name, tmp_path):
    output = run_bench(name, tmp_path)
    cases = re.findall(r"^case (\S+) (pass|FAIL)(.*)$", output, re.MULTILINE)
    closing = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert cases, f"{name} printed no case"
    assert closing, f"{name} printed no closing line"

    failures = [f"{case}{reason}" for case, verdict, reason in cases if verdict == "FAIL"]
    assert not failures, "\n".join(failures)
    assert int(closing.group(1)) == len(cases)
    assert int(closing.group(2)) == 0


# SYNTHESIS

def test_synthesis_has_no_latch(tmp_path):
    script = f"read_slang {' '.join(SOURCES)} --top vp_logic; synth -top vp_logic; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert re.search(r"^\s+\d+ cells$", result.stdout, re.MULTILINE), "no cell count in the statistics"
    assert not re.search(r"\$_?DLATCH|\$dlatch|Latch inferred", result.stdout, re.IGNORECASE)
