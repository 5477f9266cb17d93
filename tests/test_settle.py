import math

import numpy as np
import pytest

from camis import settle

STEP = 10e-12
TIME = np.arange(0, 160e-9 + STEP / 2, STEP)
CLAMP_RISE = 105e-9
CLAMP_FALL = 115e-9
REFERENCE = 1.08
TOLERANCE = 1e-3


def pulse(rise, fall, high=1.8, edge=0.2e-9):
    return np.interp(TIME, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2],
                     [0, high, high, 0])


def hold_error(start, tau, kick=0.0):
    # held until the clamp, exponential while it is high, then the turn-off kick
    after_rise = np.clip(TIME - CLAMP_RISE, 0, None)
    error = start * np.exp(-after_rise / tau)
    error[TIME < 20e-9] = 0.05
    return error + kick * (TIME > CLAMP_FALL + 0.3e-9) * np.exp(-(TIME - CLAMP_FALL) / 5e-9)


def record(holdp, holdn):
    # a reset clamp (5 to 15 ns) that comes before the first HOLD and must be ignored
    reference = REFERENCE - 0.004 * (TIME > CLAMP_RISE) * np.exp(-(TIME - CLAMP_RISE) / 0.5e-9)
    return {"time": TIME,
            "v(xdut.holdp)": reference + holdp,
            "v(xdut.holdn)": reference + holdn,
            "v(xdut.vref)": reference,
            "v(xdut.clamp)": pulse(5e-9, 15e-9, 2.5) + pulse(CLAMP_RISE, CLAMP_FALL, 2.5),
            "v(hold)": pulse(65e-9, 100e-9)}


def expected_ns(start, tau, tolerance=TOLERANCE):
    return tau * math.log(abs(start) / tolerance) * 1e9


@pytest.fixture
def write_record(tmp_path, write_raw):
    def write(holdp, holdn, binary=True, name="clamp.raw"):
        return write_raw(tmp_path / name, record(holdp, holdn), binary)
    return write


# KNOWN ANSWERS

@pytest.mark.parametrize("binary", [True, False])
def test_exponential(write_record, binary):
    path = write_record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 0.8e-9), binary)
    result = settle.measure(path)
    # 4.28 ns
    assert result.settle_ns == pytest.approx(expected_ns(0.21, 0.8e-9), rel=0.02)
    assert result.start_mv == pytest.approx(210, rel=1e-3)
    assert result.clamp_ns == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("slow", ["holdp", "holdn"])
def test_slower_node_sets_the_figure(write_record, slow):
    fast, slower = hold_error(0.2, 0.6e-9), hold_error(-0.15, 1.1e-9)
    path = write_record(*((slower, fast) if slow == "holdp" else (fast, slower)))
    result = settle.measure(path)
    assert result.settle_ns == pytest.approx(expected_ns(0.15, 1.1e-9), rel=0.02)
    assert result.node_settle_ns[f"v(xdut.{slow})"] == result.settle_ns
    assert result.start_mv == pytest.approx(200, rel=1e-3)


def test_kick_after_the_clamp_does_not_count(write_record):
    path = write_record(hold_error(0.21, 0.8e-9, kick=0.003), hold_error(-0.2, 0.7e-9, kick=0.003))
    assert settle.measure(path).settle_ns == pytest.approx(expected_ns(0.21, 0.8e-9), rel=0.02)


def test_ringing_counts_its_last_excursion(write_record):
    after_rise = np.clip(TIME - CLAMP_RISE, 0, None)
    ringing = 0.2 * np.exp(-after_rise / 1e-9) * np.cos(2 * np.pi * after_rise / 2e-9)
    result = settle.measure(write_record(ringing, hold_error(-0.2, 0.5e-9)))
    # envelope reaches 1 mV at 5.3 ns, and the last peak above it is the one at 5 ns
    assert 4.9 < result.settle_ns < 5.3


def test_tolerance_and_node_options(write_record):
    path = write_record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 1.2e-9))
    result = settle.measure(path, nodes=("v(xdut.holdp)",), tolerance=2e-3)
    assert result.settle_ns == pytest.approx(expected_ns(0.21, 0.8e-9, 2e-3), rel=0.02)


def test_settling_after_the_clamp_fails(write_record):
    # 210 mV with 2 ns leaves 1.4 mV after 10 ns
    path = write_record(hold_error(0.21, 2e-9), hold_error(-0.2, 0.8e-9))
    message = r"v\(xdut.holdp\) did not settle within the CLAMP pulse \(residual 1.4\d* mV\)"
    with pytest.raises(ValueError, match=message):
        settle.measure(path)


@pytest.mark.parametrize("start", [0.0005, 0.005, 0.07])
def test_hold_short_of_full_scale_fails(write_record, start):
    # a 5 mV start settles in 2.4 ns and would pass the row without a full-scale hold
    path = write_record(hold_error(0.2, 0.8e-9), hold_error(-start, 0.8e-9))
    message = r"v\(xdut.holdn\) is [\d.]+ mV from the reference as CLAMP rises, under the 75 mV"
    with pytest.raises(ValueError, match=message):
        settle.measure(path)


def test_hold_just_past_the_least_start(write_record):
    path = write_record(hold_error(0.08, 0.8e-9), hold_error(-0.2, 0.8e-9))
    assert settle.measure(path).start_mv == pytest.approx(200, rel=1e-3)
    with pytest.raises(ValueError, match="under the 90 mV"):
        settle.measure(path, least_start=0.09)


# BAD RECORDS

def test_hold_never_rises(write_record, write_raw, tmp_path):
    vectors = record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 0.8e-9))
    vectors["v(hold)"] = np.zeros_like(TIME)
    with pytest.raises(ValueError, match="clamp.raw: HOLD never switches"):
        settle.measure(write_raw(tmp_path / "clamp.raw", vectors))


def test_clamp_never_falls(write_raw, tmp_path):
    vectors = record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 0.8e-9))
    vectors["v(xdut.clamp)"] = pulse(5e-9, 15e-9, 2.5) + 2.5 * (TIME > CLAMP_RISE)
    with pytest.raises(ValueError, match="CLAMP does not fall after rising at 105.005 ns"):
        settle.measure(write_raw(tmp_path / "clamp.raw", vectors))


def test_missing_vector(write_raw, tmp_path):
    vectors = record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 0.8e-9))
    del vectors["v(xdut.vref)"]
    with pytest.raises(ValueError, match=r"clamp.raw: no vector v\(xdut.vref\)"):
        settle.measure(write_raw(tmp_path / "clamp.raw", vectors))


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_record(write_record, binary):
    path = write_record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 0.8e-9), binary)
    content = path.read_bytes()
    for length in (0, 150, len(content) // 3, len(content) - 5):
        path.write_bytes(content[:length])
        with pytest.raises(ValueError, match="clamp.raw: "):
            settle.measure(path)


# COMMAND LINE

def test_command_line(write_record, run_module):
    path = write_record(hold_error(0.21, 0.8e-9), hold_error(-0.2, 0.7e-9))
    run = run_module("camis.settle", environment={"SIGNOFF_DIR": str(path.parent)})
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert list(figures) == ["settle_ns", "start_mv", "clamp_ns"]
    assert figures["settle_ns"] == pytest.approx(expected_ns(0.21, 0.8e-9), rel=0.02)
    renamed = path.rename(path.parent / "other.raw")
    run = run_module("camis.settle", renamed, "--node", "xdut.holdn", "--tolerance", "2e-3",
                     "--reference", "xdut.vref", "--clamp", "xdut.clamp", "--hold", "hold")
    assert run.figures["settle_ns"] == pytest.approx(expected_ns(0.2, 0.7e-9, 2e-3), rel=0.02)


def test_command_line_errors(write_record, run_module, tmp_path):
    run_module("camis.settle").assert_error("SIGNOFF_DIR is not set")
    run_module("camis.settle", environment={"SIGNOFF_DIR": str(tmp_path)}).assert_error(
        "clamp.raw: No such file")
    path = write_record(hold_error(0.21, 2e-9), hold_error(-0.2, 0.8e-9))
    run_module("camis.settle", path).assert_error(
        "error: v(xdut.holdp) did not settle within the CLAMP pulse (residual 1.4")
    run_module("camis.settle", path, "--clamp", "xdut.phase").assert_error("no vector xdut.phase")
    run_module("camis.settle", path, "--least-start", "0.3").assert_error("under the 300 mV")
