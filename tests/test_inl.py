import numpy as np
import pytest

from camis import inl

LEVELS = np.linspace(-0.4, 0.4, 11)
STEP = 0.1e-9
TIME = np.arange(0, 300e-9 + STEP / 2, STEP)
COMMON_MODE = 0.9

# Least squares over the 11 levels (x = 0.08 k, k = -5..5) in closed form.
# With sum x^2 = 0.704 and sum x^4 = 0.08019968, a cubic c x^3 adds 0.11392 c to the
# slope and leaves c (x^3 - 0.11392 x), largest at the ends, 0.018432 c.
# A quadratic q x^2 adds 0.064 q to the offset and leaves q (x^2 - 0.064),
# 0.096 q at the ends and -0.064 q at the centre.
CUBIC_SLOPE = 0.11392
CUBIC_RESIDUAL = 0.018432
QUADRATIC_OFFSET = 0.064
QUADRATIC_RESIDUAL = 0.096


def pulse(rise, fall, high=1.8, edge=0.2e-9):
    return np.interp(TIME, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2],
                     [0, high, high, 0])


def hold_output(target, start=130e-9, settled=160e-9, end=185e-9):
    # half way at the HOLD rise (145 ns), settled at its fall
    return np.interp(TIME, [start, settled, end, end + 1e-9], [0, target, target, 0])


def record(vin, vout, shift=0.0, swap=False):
    # an invalid cycle with HOLD low, the first valid hold, then a later one that differs
    hold = pulse(145e-9 + shift, 180e-9 + shift) + pulse(245e-9, 280e-9)
    difference = (hold_output(-0.3, 30e-9, 40e-9, 85e-9)
                  + hold_output(vout)
                  + hold_output(vout + 0.05, 230e-9, 240e-9, 285e-9))
    outp = COMMON_MODE + difference / 2
    outn = COMMON_MODE - difference / 2
    if swap:
        outp, outn = outn, outp
    # input still creeping up at the HOLD rise, 95.8 % of its level there
    difference_in = vin * np.interp(TIME, [90e-9, 150e-9], [0.5, 1])
    return {"time": TIME, "v(array_outp)": outp, "v(array_outn)": outn, "v(hold)": hold,
            "v(inp)": COMMON_MODE + difference_in / 2, "v(inn)": COMMON_MODE - difference_in / 2}


@pytest.fixture
def write_levels(tmp_path, write_raw):
    def write(transfer, levels=LEVELS, binary=True, **options):
        for index, vin in enumerate(levels):
            write_raw(tmp_path / inl.record_name(index), record(vin, transfer(vin), **options), binary)
        return tmp_path
    return write


# KNOWN ANSWERS

@pytest.mark.parametrize("binary", [True, False])
def test_cubic(write_levels, binary):
    gain, offset, cubic = 0.75, 0.012, 0.1
    folder = write_levels(lambda x: gain * x + offset + cubic * x**3, binary=binary)
    result = inl.measure(folder)
    slope = gain + CUBIC_SLOPE * cubic
    assert result.gain == pytest.approx(slope, rel=1e-3)
    assert result.offset == pytest.approx(offset, abs=1e-6)
    # 0.3026 %
    assert result.inl_pct == pytest.approx(CUBIC_RESIDUAL * cubic / (slope * 0.8) * 100, rel=1e-3)


def test_straight_line(write_levels):
    result = inl.measure(write_levels(lambda x: 0.75 * x - 0.004))
    assert result.gain == pytest.approx(0.75, rel=1e-6)
    assert result.offset == pytest.approx(-0.004, abs=1e-7)
    assert result.inl_pct < 1e-6


@pytest.mark.parametrize("quadratic", [0.05, -0.05])
def test_largest_residual_of_either_sign(write_levels, quadratic):
    result = inl.measure(write_levels(lambda x: 0.75 * x + quadratic * x**2))
    assert result.offset == pytest.approx(QUADRATIC_OFFSET * quadratic, abs=1e-6)
    worst = result.residual[np.argmax(np.abs(result.residual))]
    assert np.sign(worst) == np.sign(quadratic)
    # 0.8 %, where the other sign's peak would give 0.53 %
    assert result.inl_pct == pytest.approx(QUADRATIC_RESIDUAL * abs(quadratic) / 0.6 * 100, rel=1e-3)


def test_samples_at_the_hold_fall(write_levels):
    # the rising edge at 145 ns would give 0.5 / 0.958 of the gain
    result = inl.measure(write_levels(lambda x: 0.75 * x))
    assert result.gain == pytest.approx(0.75, rel=1e-3)
    # HOLD 25 ns earlier falls on the output's ramp, 25 of its 30 ns up
    result = inl.measure(write_levels(lambda x: 0.75 * x, shift=-25e-9))
    assert result.gain == pytest.approx(0.75 * 25 / 30, rel=1e-3)


def test_swapped_outputs_give_negative_gain(write_levels):
    result = inl.measure(write_levels(lambda x: 0.75 * x + 0.1 * x**3, swap=True))
    assert result.gain == pytest.approx(-(0.75 + CUBIC_SLOPE * 0.1), rel=1e-3)
    assert result.inl_pct == pytest.approx(CUBIC_RESIDUAL * 0.1 / (0.761392 * 0.8) * 100, rel=1e-3)


def test_point_count(write_levels):
    folder = write_levels(lambda x: 0.75 * x, levels=np.linspace(-0.4, 0.4, 5))
    assert inl.measure(folder, points=5).gain == pytest.approx(0.75, rel=1e-6)
    with pytest.raises(ValueError, match="missing inl_05.raw, .*inl_10.raw of 11 input levels"):
        inl.measure(folder)
    with pytest.raises(ValueError, match="inl_04.raw beyond the 4 input levels expected"):
        inl.measure(folder, points=4)


# BAD RECORDS

def test_missing_level(write_levels):
    folder = write_levels(lambda x: 0.75 * x)
    (folder / "inl_07.raw").unlink()
    with pytest.raises(ValueError, match="missing inl_07.raw of 11"):
        inl.measure(folder)


def test_missing_vector(write_levels, write_raw):
    folder = write_levels(lambda x: 0.75 * x)
    vectors = record(0.4, 0.3)
    del vectors["v(inn)"]
    write_raw(folder / "inl_10.raw", vectors)
    with pytest.raises(ValueError, match=r"inl_10.raw: no vector v\(inn\)"):
        inl.measure(folder)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_level(write_levels, binary):
    folder = write_levels(lambda x: 0.75 * x, binary=binary)
    path = folder / "inl_03.raw"
    content = path.read_bytes()
    for length in (100, len(content) // 2, len(content) - 9):
        path.write_bytes(content[:length])
        with pytest.raises(ValueError, match="inl_03.raw: "):
            inl.measure(folder)


def test_hold_never_rises(write_levels, write_raw):
    folder = write_levels(lambda x: 0.75 * x)
    vectors = record(0.0, 0.0)
    vectors["v(hold)"] = np.zeros_like(TIME)
    write_raw(folder / "inl_05.raw", vectors)
    with pytest.raises(ValueError, match="inl_05.raw: HOLD never switches"):
        inl.measure(folder)


def test_hold_never_falls(write_levels, write_raw):
    folder = write_levels(lambda x: 0.75 * x)
    vectors = record(0.0, 0.0)
    vectors["v(hold)"] = np.interp(TIME, [145e-9, 146e-9], [0, 1.8])
    write_raw(folder / "inl_05.raw", vectors)
    with pytest.raises(ValueError, match="inl_05.raw: HOLD does not fall after its first rise at 145.500 ns"):
        inl.measure(folder)


def test_same_level_everywhere(write_levels):
    folder = write_levels(lambda x: 0.75 * x, levels=np.zeros(11))
    with pytest.raises(ValueError, match="input level 0 is 0.0 mV where -400.0 mV is due"):
        inl.measure(folder)
    with pytest.raises(ValueError, match="every input level is the same"):
        inl.fit(np.zeros(11), np.zeros(11))


# INPUT LEVELS

def test_half_span_fails(write_levels):
    # a +/-200 mV sweep of the same cubic reports an eighth of its INL
    folder = write_levels(lambda x: 0.75 * x + 0.1 * x**3, levels=LEVELS / 2)
    with pytest.raises(ValueError, match="input level 0 is -200.0 mV where -400.0 mV is due"):
        inl.measure(folder)


def test_reversed_levels_fail(write_levels):
    with pytest.raises(ValueError, match="must span 800 mVpp evenly in rising order"):
        inl.measure(write_levels(lambda x: 0.75 * x, levels=LEVELS[::-1]))


@pytest.mark.parametrize("offset, passes", [(0.002, True), (-0.002, True), (0.005, False), (-0.005, False)])
def test_one_level_off(write_levels, offset, passes):
    levels = LEVELS.copy()
    levels[7] += offset
    folder = write_levels(lambda x: 0.75 * x, levels=levels)
    if passes:
        assert inl.measure(folder).inl_pct < 0.1
    else:
        with pytest.raises(ValueError, match="input level 7 is"):
            inl.measure(folder)


# COMMAND LINE

def test_command_line(write_levels, run_module):
    folder = write_levels(lambda x: 0.75 * x + 0.012 + 0.1 * x**3)
    run = run_module("camis.inl", environment={"SIGNOFF_DIR": str(folder)})
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert list(figures) == ["inl_pct", "gain", "offset_mv", "points"]
    assert figures["inl_pct"] == pytest.approx(0.3026, rel=1e-3)
    assert figures["gain"] == pytest.approx(0.761392, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(12.0, rel=1e-4)
    assert figures["points"] == 11
    assert run_module("camis.inl", folder).figures == figures


def test_command_line_errors(write_levels, run_module, tmp_path):
    run_module("camis.inl").assert_error("SIGNOFF_DIR is not set")
    run_module("camis.inl", tmp_path / "absent").assert_error("absent: no such folder")
    folder = write_levels(lambda x: 0.75 * x)
    run_module("camis.inl", folder, "--points", "12").assert_error("missing inl_11.raw of 12")
    run_module("camis.inl", folder, "--points", "many").assert_error("--points")
    (folder / "inl_00.raw").write_bytes(b"Title: * synthetic record\nPlotname: Transient")
    run_module("camis.inl", folder).assert_error("inl_00.raw: header ends")
