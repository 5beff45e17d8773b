import pytest

from volute import params
from volute.params import ParameterError, Parameters


def example(**changes):
    values = dict(
        f_ref=1e8, window=(0.30, 0.85), vmid=0.575, monitor=(0.45, 0.70),
        bands=tuple((4.8e9 / (1 + 0.04 * band), 0.25 + 0.001 * band) for band in range(32)),
        ctr_step=0.0025, icp=tuple((40e-6 + 6e-6 * code, 41e-6 + 6e-6 * code) for code in range(16)),
        filter=(10e3, 28e-12, 0.9e-12), pfd_reset=150e-12, delay_pfd=300e-12, delay_div=450e-12)
    values.update(changes)
    return Parameters(**values)


def text(**changes):
    return params.format_text(example(**changes), ("corner tt", "generator tests"))


# ROUND TRIP

def test_written_file_reads_back_equal(tmp_path):
    path = params.write(tmp_path / "tt.params", example(drift=-0.06), ("corner tt",))
    read = params.read(path)
    expected = example(drift=-0.06)
    for name in ("f_ref", "window", "vmid", "monitor", "ctr_step", "filter", "pfd_reset", "delay_pfd",
                 "delay_div", "drift"):
        assert getattr(read, name) == pytest.approx(getattr(expected, name), rel=1e-9)
    for ours, theirs in zip(read.bands + read.icp, expected.bands + expected.icp):
        assert ours == pytest.approx(theirs, rel=1e-9)
    assert read.comments == ("corner tt",)
    assert read.f_mid(31) == pytest.approx(4.8e9 / 2.24)
    assert read.kvco_over_f(0) == pytest.approx(0.25)
    assert read.icp[5] == pytest.approx((70e-6, 71e-6))


def test_reader_takes_the_documented_example():
    lines = ["# corner slow, run x, generator y",
             "f_ref 1e8", "window 0.30 0.85            # vctrl window ends", "vmid 0.575",
             "monitor 0.45 0.70", "ctr_step 2.5E-3", "filter 1e4 2.8e-11 9e-13",
             "pfd_reset 1.5e-10", "delay_pfd 3e-10", "delay_div 4.5e-10"]
    lines += [f"band {k} {3e9 - 1e7 * k} 0.25" for k in range(31, -1, -1)]
    lines += [f"icp {k} {40e-6 + 6e-6 * k:.3e} {40e-6 + 6e-6 * k:.3e}" for k in range(16)]
    read = params.parse("\n".join(lines))
    assert read.f_mid(0) == 3e9
    assert read.f_mid(31) == pytest.approx(2.69e9)
    assert read.filter == (1e4, 2.8e-11, 9e-13)
    assert read.drift is None


# REFUSED INPUTS

def test_missing_record_fails():
    broken = "\n".join(line for line in text().splitlines() if not line.startswith("delay_div"))
    with pytest.raises(ParameterError, match="missing record delay_div"):
        params.parse(broken)


def test_missing_band_fails():
    broken = "\n".join(line for line in text().splitlines() if not line.startswith("band 17 "))
    with pytest.raises(ParameterError, match="band 17"):
        params.parse(broken)


def test_unknown_key_fails():
    with pytest.raises(ParameterError, match="unknown key 'kvco'"):
        params.parse(text() + "kvco 0.25\n")


@pytest.mark.parametrize("line", ["vmid 0.575 0.6", "vmid zero", "filter 1e4 2.8e-11", "band 32 3e9 0.25",
                                  "band -1 3e9 0.25", "icp 5 7e-5", "pfd_reset nan", "window 0.3 inf"])
def test_malformed_line_fails(line):
    key = line.split()[0]
    broken = [entry for entry in text().splitlines() if key in ("band", "icp") or not entry.startswith(key + " ")]
    with pytest.raises(ParameterError):
        params.parse("\n".join(broken + [line]))


def test_repeated_record_fails():
    with pytest.raises(ParameterError, match="twice"):
        params.parse(text() + "icp 3 5e-5 5e-5\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="does not exist"):
        params.read(tmp_path / "none.params")


def test_writer_refuses_what_the_reader_would(tmp_path):
    with pytest.raises(ParameterError):
        params.write(tmp_path / "bad.params", example(bands=example().bands[:31]))
    assert not (tmp_path / "bad.params").exists()
