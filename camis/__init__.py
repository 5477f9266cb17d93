import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# LOGIC EDGES

# Logic runs from at least 1.62 V, so a smaller swing means the signal never switched
MINIMUM_LOGIC_SWING = 0.5


def midpoint(values, name):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < MINIMUM_LOGIC_SWING:
        raise MeasurementError(f"{name} never switches (swing {(high - low) * 1e3:.0f} mV)")
    return (low + high) / 2


def crossings(time, values, level, direction):
    above = values >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"unknown edge direction {direction!r}")
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, after=-math.inf):
    times = crossings(time, values, level, direction)
    times = times[times > after]
    return float(times[0]) if times.size else None


def check_record(path, time, vectors):
    if time.size < 2:
        raise MeasurementError(f"{path}: the record holds {time.size} points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: {name} holds values that are not finite")


# COMMAND LINE

class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"error: {message}\n")


def run_record(given, name):
    # the post of a bench reads NAME from the run folder that signoff gives
    if given is not None:
        return Path(given)
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasurementError("no raw file given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def fail(error):
    message = " ".join(str(error).split())
    print(f"error: {message}", file=sys.stderr)
    return 1


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            return fail(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
