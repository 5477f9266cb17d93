import math
import os
import re
import sys
from dataclasses import dataclass

from camis import ArgumentParser, MeasurementError, fail, print_figures
from camis.stress import logical_lines

CELL = "camis_core"
HOLD_NODES = ("holdp", "holdn")
REFERENCE = "vref"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


@dataclass
class Wiring:
    ground: float
    reference: float


def spice_number(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# NETLIST

def capacitors(path, cell=CELL):
    # (net, net, farads) of every capacitor in the subcircuit
    found, inside, result = False, False, []
    for number, line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            if found:
                raise MeasurementError(f"{path}:{number}: subcircuit {cell} is defined twice")
            found, inside = True, True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"{path}:{number}: capacitor {words[0]} needs two nets and a value")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: capacitor {words[0]} has no value, {words[3]!r}") from None
            if not math.isfinite(value) or value < 0:
                raise MeasurementError(f"{path}:{number}: capacitor {words[0]} of {words[3]}")
            result.append((words[1], words[2], value))
    if not found:
        raise MeasurementError(f"{path}: no subcircuit {cell}")
    if inside:
        raise MeasurementError(f"{path}: subcircuit {cell} has no .ends")
    return result


def wiring(path, cell=CELL):
    # The ground total takes every other net as ground.
    found = capacitors(path, cell)
    result = {}
    for node in HOLD_NODES:
        ground = sum(value for first, second, value in found if (first == node) != (second == node))
        reference = sum(value for first, second, value in found if {first, second} == {node, REFERENCE})
        if ground == 0:
            raise MeasurementError(f"{path}: {node.upper()} carries no capacitor in {cell}")
        if reference == 0:
            raise MeasurementError(f"{path}: {node.upper()} has no capacitor to {REFERENCE.upper()} in {cell}")
        result[node] = Wiring(ground, reference)
    return result


def mismatch_pct(first, second):
    # relative to the mean of the two, so that neither side is the reference
    return abs(first - second) / ((first + second) / 2) * 100


def figures(path, cell=CELL):
    found = wiring(path, cell)
    positive, negative = (found[node] for node in HOLD_NODES)
    return {
        "hold_ground_mismatch_pct": mismatch_pct(positive.ground, negative.ground),
        "hold_vref_mismatch_pct": mismatch_pct(positive.reference, negative.reference),
        "holdp_ground_ff": positive.ground * 1e15,
        "holdn_ground_ff": negative.ground * 1e15,
        "holdp_vref_ff": positive.reference * 1e15,
        "holdn_vref_ff": negative.reference * 1e15,
    }


# COMMAND LINE

def main(arguments=None):
    parser = ArgumentParser(prog="python3 -m camis.wiring")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args(arguments)
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return fail("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        result = figures(netlist, arguments.cell)
    except (OSError, ValueError) as error:
        return fail(error)
    return print_figures(result)


if __name__ == "__main__":
    sys.exit(main())
