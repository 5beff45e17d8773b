import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("vco_bench", Path(__file__).resolve().parents[1] / "benches" / "vco.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def points_of(plan):
    return [(band, round(vctrl, 3)) for run_points, _, _ in plan for band, vctrl, _ in run_points]


def test_every_band_is_measured_at_both_window_ends():
    points = set(points_of(bench.runs()))
    for vctrl in bench.WINDOW:
        assert {(band, vctrl) for band in range(32)} <= points


def test_kvco_points_share_one_run_for_each_vctrl_in_the_same_order():
    plan = bench.runs()
    low, high = (round(bench.VMID + sign * bench.KVCO_STEP, 3) for sign in (-1, 1))
    runs = {round(run_points[0][1], 3): (run_points, reference) for run_points, reference, _ in plan
            if round(run_points[0][1], 3) in (low, high)}
    assert set(runs) == {low, high}
    assert [band for band, _, _ in runs[low][0]] == [band for band, _, _ in runs[high][0]] == list(bench.KVCO_BANDS)
    assert [settle for _, _, settle in runs[low][0]] == [settle for _, _, settle in runs[high][0]]
    assert runs[low][1] == runs[high][1]


def test_kvco_references_are_earlier_points_at_mid_window():
    plan = bench.runs()
    points = points_of(plan)
    count = 0
    for run_points, reference, _ in plan:
        if reference is not None:
            assert reference < count
        count += len(run_points)
    kvco_reference = plan[-1][1]
    assert points[kvco_reference] == (bench.KVCO_BANDS[0], bench.VMID)


def test_band_settle_is_short_only_where_bit_0_alone_switches_in():
    assert bench.band_settle(None, 0) == bench.BAND_SETTLE
    assert bench.band_settle(16, 17) == bench.LSB_SETTLE
    assert bench.band_settle(17, 16) == bench.BAND_SETTLE
    assert bench.band_settle(15, 16) == bench.BAND_SETTLE
    assert bench.band_settle(17, 19) == bench.BAND_SETTLE
    assert bench.LSB_SETTLE < bench.BAND_SETTLE
