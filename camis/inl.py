import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from camis import (ArgumentParser, MeasurementError, check_record, fail, first_crossing,
                   midpoint, print_figures)
from camis.rawfile import read_vectors

FULL_SCALE_INPUT = 0.8
# The input pins sit behind the driver's 100 Ohm and take no DC current, so each
# level lands within well under a millivolt of its setting.
LEVEL_TOLERANCE = 3e-3
VECTORS = ("time", "v(array_outp)", "v(array_outn)", "v(hold)", "v(inp)", "v(inn)")


@dataclass
class Inl:
    inl_pct: float
    gain: float
    offset: float
    vin: np.ndarray
    vout: np.ndarray
    residual: np.ndarray


def record_name(index):
    return f"inl_{index:02d}.raw"


def sample(path):
    time, outp, outn, hold, inp, inn = read_vectors(path, VECTORS)
    check_record(path, time, dict(zip(VECTORS[1:], (outp, outn, hold, inp, inn))))
    level = midpoint(hold, f"{path}: HOLD")
    hold_rise = first_crossing(time, hold, level, "rise")
    if hold_rise is None:
        raise MeasurementError(f"{path}: HOLD never rises")
    hold_fall = first_crossing(time, hold, level, "fall", after=hold_rise)
    if hold_fall is None:
        raise MeasurementError(
            f"{path}: HOLD does not fall after its first rise at {hold_rise * 1e9:.3f} ns")
    vin = np.interp(hold_fall, time, inp - inn)
    vout = np.interp(hold_fall, time, outp - outn)
    return vin, vout


def fit(vin, vout):
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if np.ptp(vin) <= 0:
        raise MeasurementError("every input level is the same, so no line can be fitted")
    design = np.column_stack([vin, np.ones_like(vin)])
    (gain, offset), *_ = np.linalg.lstsq(design, vout, rcond=None)
    residual = vout - (gain * vin + offset)
    # magnitude, so that a reversed circuit still shows its INL
    full_scale = abs(gain) * FULL_SCALE_INPUT
    if full_scale == 0:
        raise MeasurementError("the fitted gain is zero, so INL has no full scale")
    inl_pct = np.max(np.abs(residual)) / full_scale * 100
    return Inl(float(inl_pct), float(gain), float(offset), vin, vout, residual)


def check_levels(vin):
    expected = np.linspace(-FULL_SCALE_INPUT / 2, FULL_SCALE_INPUT / 2, len(vin))
    error = np.asarray(vin) - expected
    worst = int(np.argmax(np.abs(error)))
    if abs(error[worst]) > LEVEL_TOLERANCE:
        raise MeasurementError(
            f"input level {worst} is {vin[worst] * 1e3:.1f} mV where {expected[worst] * 1e3:.1f} mV "
            f"is due: the {len(vin)} levels must span {FULL_SCALE_INPUT * 1e3:.0f} mVpp evenly "
            "in rising order")


def measure(directory, points=11):
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasurementError(f"{directory}: no such folder")
    if points < 3:
        raise MeasurementError(f"INL needs at least 3 input levels, not {points}")
    paths = [directory / record_name(index) for index in range(points)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"{directory}: missing {', '.join(missing)} of {points} input levels")
    extra = sorted(path.name for path in directory.glob("inl_*.raw")
                   if path.stem[4:].isdigit() and path not in paths)
    if extra:
        raise MeasurementError(f"{directory}: {', '.join(extra)} beyond the {points} input levels expected")
    vin, vout = zip(*(sample(path) for path in paths))
    check_levels(vin)
    return fit(vin, vout)


def main(arguments=None):
    parser = ArgumentParser(prog="python3 -m camis.inl")
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR") or None)
    parser.add_argument("--points", type=int, default=11)
    arguments = parser.parse_args(arguments)
    if arguments.directory is None:
        return fail("no folder given and SIGNOFF_DIR is not set")
    try:
        result = measure(arguments.directory, arguments.points)
    except (OSError, ValueError) as error:
        return fail(error)
    return print_figures({
        "inl_pct": result.inl_pct,
        "gain": result.gain,
        "offset_mv": result.offset * 1e3,
        "points": arguments.points,
    })


if __name__ == "__main__":
    sys.exit(main())
