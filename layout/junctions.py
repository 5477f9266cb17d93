import json
import re
import sys
from pathlib import Path

# The kit's pw2dn figures at tt and zero bias. The wells sit half a volt or more below
# VDDA, where the junction is about 15% smaller at tt.
AREA_FF_PER_UM2 = 0.3824
PERIMETER_FF_PER_UM = 0.3743


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    return 1


def capacitors(wells):
    lines = ["* WELL JUNCTIONS", "* Isolated p-wells to their deep n-wells, from the drawn wells"]
    for well in wells:
        value = well["area_um2"] * AREA_FF_PER_UM2 + well["perimeter_um"] * PERIMETER_FF_PER_UM
        lines.append(f"* p-well on {well['net']}: {well['area_um2']} um2 and {well['perimeter_um']} um, "
                     f"at {AREA_FF_PER_UM2} fF/um2 and {PERIMETER_FF_PER_UM} fF/um")
        lines.append(f"Cwell_{well['net']} {well['net']} {well['supply']} {value:.2f}f")
    return lines


def main(arguments):
    if len(arguments) != 3:
        return fail("usage: junctions.py WELLS NETLIST OUTPUT")
    wells_path, netlist_path, output_path = map(Path, arguments)
    try:
        wells = json.loads(wells_path.read_text())
        lines = netlist_path.read_text().splitlines()
    except (OSError, ValueError) as error:
        return fail(error)
    if not wells:
        return fail(f"{wells_path} lists no well")
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or sum(line.lower().startswith(".subckt") for line in lines) != 1:
        return fail(f"{netlist_path} does not hold exactly one subcircuit")
    body = lines[:ends[0]]
    nets = {word for line in body if not line.startswith("*") for word in re.split(r"\s+", line.strip())}
    for well in wells:
        for net in (well["net"], well["supply"]):
            if net not in nets:
                return fail(f"{netlist_path} has no net {net} for the p-well on {well['net']}")
    output_path.write_text("\n".join(body + capacitors(wells) + lines[ends[0]:]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
