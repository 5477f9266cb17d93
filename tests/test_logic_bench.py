import importlib.util
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent

# benches/ is not a package, so the driver is loaded from its path
SPEC = importlib.util.spec_from_file_location("logic_bench", REPOSITORY / "benches" / "logic_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# 3 * 240 uV / sqrt(16) = 0.18 mV of averaged noise
TT = bench.Corner("tt", -2.5, 1.75, 240.0)


# CHECK RULE

@pytest.mark.parametrize("pedestal, step, best", [
    (0.0, 1.75, 16),
    # -2.5 + 1.75 = -0.75 at 17, 1.0 at 18
    (-2.5, 1.75, 17),
    # 2.5 - 1.75 = 0.75 at 15, -1.0 at 14
    (2.5, 1.75, 15),
    # 10 - 7 * 1.39 = 0.27 at 9, -1.12 at 8
    (10.0, 1.39, 9),
    # 1.0 at 15 and -1.0 at 14 tie, and the tie goes to the lower code
    (3.0, 2.0, 14),
    (-40.0, 1.75, 31),
    (40.0, 1.75, 0),
])
def test_best_code(pedestal, step, best):
    assert bench.best_code(pedestal, step) == best


@pytest.mark.parametrize("pedestal, step, end", [
    # 28.5 - 16 * 1.75 = 0.5 at code 0, beyond the 0.18 mV noise term
    (28.5, 1.75, 0),
    # 0.1 mV at code 0 lies within the noise term
    (28.1, 1.75, None),
    # -26.5 + 15 * 1.75 = -0.25 at code 31
    (-26.5, 1.75, 31),
    (-26.3, 1.75, None),
    (-40.0, 2.42, 31),
    (40.0, 2.42, 0),
    (-2.5, 1.75, None),
])
def test_end_code(pedestal, step, end):
    assert bench.end_code(pedestal, step, 240.0) == end


@pytest.mark.parametrize("pedestal, step, noise, accepted", [
    # 17 is best, 18 leaves 1.0 mV, 16 leaves 2.5 mV, beyond 1.75 + 0.18 mV
    (-2.5, 1.75, 240.0, (17, 18)),
    (2.5, 1.75, 240.0, (14, 15)),
    # 17 leaves -0.05 mV, 18 leaves 1.7 mV and 16 leaves -1.8 mV, within the bound
    # only with the noise term
    (-1.8, 1.75, 240.0, (16, 18)),
    (-1.8, 1.75, 0.0, (17, 18)),
    # Within the noise term of an end the general rule holds
    (28.1, 1.75, 240.0, (0, 1)),
    (-26.3, 1.75, 240.0, (30, 31)),
    (28.5, 1.75, 240.0, (0, 0)),
    (-26.5, 1.75, 240.0, (31, 31)),
])
def test_accepted_codes(pedestal, step, noise, accepted):
    assert bench.accepted_codes(pedestal, step, noise) == accepted


def test_failure_rule_by_hand():
    # Best code 17: two away fails, the adjacent 18 within the bound passes, and the
    # adjacent 16 fails on its 2.5 mV residual
    assert not bench.case_fails(17, -2.5, 1.75, 240.0)
    assert not bench.case_fails(18, -2.5, 1.75, 240.0)
    assert bench.case_fails(19, -2.5, 1.75, 240.0)
    assert bench.case_fails(15, -2.5, 1.75, 240.0)
    assert bench.case_fails(16, -2.5, 1.75, 240.0)
    # Beyond the reach only the end code passes
    assert not bench.case_fails(0, 40.0, 1.75, 240.0)
    assert bench.case_fails(1, 40.0, 1.75, 240.0)
    assert not bench.case_fails(31, -40.0, 1.75, 240.0)
    assert bench.case_fails(30, -40.0, 1.75, 240.0)


# CORNER FILE

def test_committed_corner_file():
    corners = bench.read_corners(bench.CORNERS)
    assert [corner.name for corner in corners] == ["tt", "ss", "ff"]
    assert all(corner.trim_step_mv > 0 and corner.hold_noise_uv > 0 for corner in corners)


HEADER = "# Generated from the model bench\ncorner,pedestal_mv,trim_step_mv,hold_noise_uv\n"


def test_corner_file_reads(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text(HEADER + "tt,-2.5,1.75,240\nss,3.0,1.39,210\n")
    assert bench.read_corners(path) == [bench.Corner("tt", -2.5, 1.75, 240.0),
                                        bench.Corner("ss", 3.0, 1.39, 210.0)]


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + "tt,-2.5,1.75,240\nff,-1.8",
    HEADER + "tt,-2.5,1.75,240,7\n",
    HEADER + "tt,-2.5,1.7x5,240\n",
    HEADER + "tt,nan,1.75,240\n",
    HEADER + ",-2.5,1.75,240\n",
    HEADER + "tt,-2.5,0,240\n",
    HEADER + "tt,-2.5,-1.75,240\n",
    HEADER + "tt,-2.5,1.75,-240\n",
    HEADER + "tt,-2.5,1.75,240\ntt,-3.0,1.39,210\n",
    "corner,pedestal_mv,trim_step_mv\ntt,-2.5,1.75\n",
])
def test_bad_corner_file_raises(tmp_path, text):
    path = tmp_path / "corners.csv"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_corners(path)


def test_missing_corner_file_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_corners(tmp_path / "absent.csv")


# CASES

def test_draw_is_fixed_and_covers_the_reach():
    corners = bench.read_corners(bench.CORNERS)
    first, second = bench.draw_cases(corners), bench.draw_cases(corners)
    assert len(first) == 20 * len(corners)
    assert all(a.pedestal_mv == b.pedestal_mv and np.array_equal(a.noise_mv, b.noise_mv)
               for a, b in zip(first, second))
    assert all(case.noise_mv.size == bench.SAMPLES_PER_CASE for case in first)
    bench.check_coverage(first)
    for corner in corners:
        ends = {bench.end_code(case.pedestal_mv, corner.trim_step_mv, corner.hold_noise_uv)
                for case in first if case.corner == corner}
        assert {0, 31} <= ends


def test_coverage_gap_raises():
    cases = [bench.Case(TT, pedestal, np.zeros(4)) for pedestal in (-2.5, -2.6, 40.0)]
    with pytest.raises(bench.BenchError, match="code 31"):
        bench.check_coverage(cases)


def test_stimulus_file(tmp_path):
    cases = [bench.Case(TT, -2.5, np.full(bench.SAMPLES_PER_CASE, 0.125))]
    path = tmp_path / "stimulus.txt"
    bench.write_stimulus(cases, path)
    lines = path.read_text().splitlines()
    assert lines[0] == f"1 {bench.SAMPLES_PER_CASE}"
    assert lines[1] == "tt -2.5 1.75 17 17 18"
    assert lines[2].split() == ["0.125"] * bench.SAMPLES_PER_CASE
    assert len(lines) == 3


# SIMULATION LOG

def test_log_reads():
    log = ("logic.cases = 3\n"
           "failing case 1: tt, pedestal 1.0000 mV, step 1.7500 mV, best code 15, accepted 14 to 15, found 20\n"
           "logic.failures = 1\n")
    result = bench.read_log(log)
    assert (result.cases, result.failures, len(result.failing)) == (3, 1, 1)


@pytest.mark.parametrize("log", [
    "",
    "logic.cases = 3\n",
    "logic.failures = 0\n",
    "logic.cases = 3\nlogic.failures = 0\nlogic.failures = 0\n",
    "logic.cases = 3\nlogic.failures = 1\n",
    "logic.cases = 3\nlogic.failures = 0\nfailing case 0: tt\n",
    "logic.cases = 3\nlogic.failures = 0\nFATAL: stimulus file: case 1 has no readable corner\n",
    "logic.cases = 3\nlogic.failures = zero\n",
    "logic.cases = 3\nlogic.fail",
])
def test_bad_log_raises(log):
    with pytest.raises(bench.BenchError):
        bench.read_log(log)


# END TO END

def test_icarus_reports_a_wrong_expectation(tmp_path, monkeypatch):
    # Told to expect code 5 for a pedestal beyond the reach, the bench must list that
    # case alone and find code 0 there
    rule = bench.accepted_codes
    monkeypatch.setattr(bench, "accepted_codes",
                        lambda pedestal, *figures: (5, 5) if pedestal > 30 else rule(pedestal, *figures))
    cases = [bench.Case(TT, pedestal, np.zeros(bench.SAMPLES_PER_CASE)) for pedestal in (-2.5, 40.0)]
    result = bench.simulate(cases, tmp_path)
    assert (result.cases, result.failures) == (2, 1)
    assert result.failing[0].startswith("failing case 1: tt, pedestal 40.0000 mV")
    assert result.failing[0].endswith("accepted 5 to 5, found 0")
