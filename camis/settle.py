import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from camis import (ArgumentParser, MeasurementError, check_record, fail, first_crossing,
                   midpoint, print_figures, run_record)
from camis.rawfile import read_vectors

NODES = ("v(xdut.holdp)", "v(xdut.holdn)")
REFERENCE = "v(xdut.vref)"
CLAMP = "v(xdut.clamp)"
HOLD = "v(hold)"

# A full-scale input leaves each hold node about 150 mV from VREF at tt, and 105 mV
# at the lowest gain that function_corners allows. A start under half of 150 mV means
# the bench did not hold full scale, and its figure would flatter the clamp.
FULL_SCALE_NODE = 0.15
LEAST_SHARE = 0.5


@dataclass
class Settling:
    settle_ns: float
    start_mv: float
    clamp_ns: float
    node_settle_ns: dict


def clamp_pulse(path, time, clamp, hold):
    hold_rise = first_crossing(time, hold, midpoint(hold, f"{path}: HOLD"), "rise")
    if hold_rise is None:
        raise MeasurementError(f"{path}: HOLD never rises")
    level = midpoint(clamp, f"{path}: CLAMP")
    clamp_rise = first_crossing(time, clamp, level, "rise", after=hold_rise)
    if clamp_rise is None:
        raise MeasurementError(
            f"{path}: CLAMP does not rise after the first HOLD rise at {hold_rise * 1e9:.3f} ns")
    clamp_fall = first_crossing(time, clamp, level, "fall", after=clamp_rise)
    if clamp_fall is None:
        raise MeasurementError(f"{path}: CLAMP does not fall after rising at {clamp_rise * 1e9:.3f} ns")
    return clamp_rise, clamp_fall


# None when the error is still outside the tolerance at stop
def last_excursion(time, error, start, stop, tolerance):
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    e = np.concatenate([[np.interp(start, time, error)], error[inside], [np.interp(stop, time, error)]])
    if abs(e[-1]) > tolerance:
        return None
    outside = np.flatnonzero(np.abs(e) > tolerance)
    if not outside.size:
        return start
    k = outside[-1]
    bound = tolerance if e[k] > 0 else -tolerance
    return t[k] + (bound - e[k]) / (e[k + 1] - e[k]) * (t[k + 1] - t[k])


def measure(path, nodes=NODES, reference=REFERENCE, clamp=CLAMP, hold=HOLD, tolerance=1e-3,
            least_start=LEAST_SHARE * FULL_SCALE_NODE):
    path = Path(path)
    if tolerance <= 0:
        raise MeasurementError(f"the tolerance must be positive, not {tolerance}")
    if least_start <= tolerance:
        raise MeasurementError(
            f"the least start of {least_start * 1e3:.3g} mV must exceed the tolerance")
    names = (reference, clamp, hold, *nodes)
    time, *vectors = read_vectors(path, ("time", *names))
    check_record(path, time, dict(zip(names, vectors)))
    vref, clamp_signal, hold_signal, *node_voltages = vectors
    clamp_rise, clamp_fall = clamp_pulse(path, time, clamp_signal, hold_signal)

    node_settle_ns = {}
    start = 0.0
    unsettled = []
    for node, voltage in zip(nodes, node_voltages):
        error = voltage - vref
        node_start = abs(np.interp(clamp_rise, time, error))
        if node_start < least_start:
            raise MeasurementError(
                f"{path}: {node} is {node_start * 1e3:.3g} mV from the reference as CLAMP rises, "
                f"under the {least_start * 1e3:.3g} mV of a full-scale hold, so there is no "
                "full-scale settling to measure")
        start = max(start, node_start)
        settled = last_excursion(time, error, clamp_rise, clamp_fall, tolerance)
        if settled is None:
            unsettled.append((abs(np.interp(clamp_fall, time, error)), node))
        else:
            node_settle_ns[node] = (settled - clamp_rise) * 1e9
    if unsettled:
        residual, node = max(unsettled)
        raise MeasurementError(
            f"{node} did not settle within the CLAMP pulse (residual {residual * 1e3:.3g} mV)")
    return Settling(max(node_settle_ns.values()), start * 1e3,
                    (clamp_fall - clamp_rise) * 1e9, node_settle_ns)


def main(arguments=None):
    parser = ArgumentParser(prog="python3 -m camis.settle")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="volts")
    parser.add_argument("--least-start", type=float, default=LEAST_SHARE * FULL_SCALE_NODE,
                        help="volts from the reference that each hold node must start at")
    parser.add_argument("--node", action="append", help=f"hold node, repeatable (default {' '.join(NODES)})")
    parser.add_argument("--reference", default=REFERENCE)
    parser.add_argument("--clamp", default=CLAMP)
    parser.add_argument("--hold", default=HOLD)
    arguments = parser.parse_args(arguments)
    try:
        raw = run_record(arguments.raw, "clamp.raw")
        result = measure(raw, tuple(arguments.node or NODES), arguments.reference,
                         arguments.clamp, arguments.hold, arguments.tolerance,
                         arguments.least_start)
    except (OSError, ValueError) as error:
        return fail(error)
    return print_figures({
        "settle_ns": result.settle_ns,
        "start_mv": result.start_mv,
        "clamp_ns": result.clamp_ns,
    })


if __name__ == "__main__":
    sys.exit(main())
