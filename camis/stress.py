import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from camis import ArgumentParser, MeasurementError, check_record, fail, print_figures, run_record
from camis import rawfile

# Instance paths from the bench's top level. A path that ends at a subcircuit
# stands for every MOS in it.
CHECKED = ("xdut.xboost", "xdut.xcore.xclamp_holdp", "xdut.xcore.xclamp_holdn")
GROUND = ("0", "gnd")
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
RECORD = "clamp_nodes.raw"


@dataclass
class Instance:
    name: str
    nets: list
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    path: Path


# vectors, None for ground
@dataclass
class Device:
    name: str
    gate: str
    source: str
    drain: str

    def terminals(self):
        return (("gate", self.gate), ("source", self.source), ("drain", self.drain))


@dataclass
class Stress:
    stress_v: float
    device: str
    time: float
    terminal: str
    device_count: int
    device_stress_v: dict
    clipped_v: float = None


# NETLISTS

def logical_lines(path):
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def connection_words(line):
    # nets and model come before the first parameter
    words = []
    for word in line.split():
        if "=" in word or word == "params:":
            break
        words.append(word)
    return words


def parse_instance(path, number, line):
    words = connection_words(line)
    if words[0].startswith("x"):
        if len(words) < 3:
            raise MeasurementError(f"{path}:{number}: instance {words[0]} names no nets or no subcircuit")
        return Instance(words[0], words[1:-1], words[-1])
    if words[0].startswith("m"):
        if len(words) < 6:
            raise MeasurementError(f"{path}:{number}: MOS {words[0]} needs four nets and a model")
        return Instance(words[0], words[1:5], words[5])
    return None


def read_netlist(path):
    # subcircuits by name, and the instances outside them
    subcircuits = {}
    top = []
    current = None
    control = False
    for number, line in logical_lines(path):
        words = line.split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".end":
            break
        elif words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"{path}:{number}: .subckt inside subcircuit {current.name}")
            if len(words) < 2:
                raise MeasurementError(f"{path}:{number}: .subckt without a name")
            current = Subcircuit(words[1], connection_words(line)[2:], [], Path(path))
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(f"{path}:{number}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif not words[0].startswith("."):
            instance = parse_instance(path, number, line)
            if instance is not None:
                (top if current is None else current.instances).append(instance)
    if current is not None:
        raise MeasurementError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits, top


def subcircuit(path, name):
    subcircuits, _ = read_netlist(path)
    if name not in subcircuits:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return subcircuits[name]


def only_instance(path, instances, name, where):
    found = [instance for instance in instances if instance.name == name]
    if not found:
        raise MeasurementError(f"{path}: no instance {name} in {where}")
    if len(found) > 1:
        raise MeasurementError(f"{path}: instance {name} appears {len(found)} times in {where}")
    return found[0]


def is_mos(instance):
    return instance.name.startswith("m") or bool(KIT_MOS.fullmatch(instance.model))


def port_map(cell, instance, where):
    if len(instance.nets) != len(cell.ports):
        raise MeasurementError(
            f"{where}: {instance.name} connects {len(instance.nets)} nets to the "
            f"{len(cell.ports)} ports of {cell.name} ({cell.path})")
    return dict(zip(cell.ports, instance.nets))


# HIERARCHY

# Each level is (instance name, {port: net in the parent}), top first.
def vector_name(net, levels):
    for depth in range(len(levels) - 1, -1, -1):
        if net in GROUND:
            return None
        _, ports = levels[depth]
        if net not in ports:
            return "v(" + ".".join([level for level, _ in levels[:depth + 1]] + [net]) + ")"
        net = ports[net]
    return None if net in GROUND else f"v({net})"


def devices(cells, fixture, checked=CHECKED):
    cells = Path(cells)
    fixture = Path(fixture)
    _, bench = read_netlist(fixture)
    found = []
    for path in checked:
        names = path.lower().split(".")
        instances, where, source = bench, "the bench", fixture
        levels = []
        members = None
        for depth, name in enumerate(names):
            instance = only_instance(source, instances, name, where)
            if is_mos(instance):
                if depth < len(names) - 1:
                    raise MeasurementError(f"{source}: {instance.name} in {path} is a MOS, not a subcircuit")
                members = [instance]
                break
            cell = subcircuit(cells / f"{instance.model}.spice", instance.model)
            levels.append((instance.name, port_map(cell, instance, source)))
            instances, where, source = cell.instances, cell.name, cell.path
        if members is None:
            members = [device for device in instances if is_mos(device)]
            if not members:
                raise MeasurementError(f"{source}: no MOS in {where}")
        prefix = ".".join(level for level, _ in levels)
        for device in members:
            drain, gate, source_net = (vector_name(net, levels) for net in device.nets[:3])
            name = f"{prefix}.{device.name}" if prefix else device.name
            found.append(Device(name, gate, source_net, drain))
    return found


# RECORD

def transient_plot(path):
    plots = rawfile.read(path)
    for plot in plots:
        if "time" in plot:
            return plot
    raise MeasurementError(
        f"{path}: no transient plot (no time vector) in {', '.join(repr(plot.name) for plot in plots)}")


def measure(path, cells="cells", fixture="benches/camis_fixture.spice", checked=CHECKED,
            boosted=None, supply="vdda"):
    path = Path(path)
    checked = devices(cells, fixture, checked)
    plot = transient_plot(path)
    missing = [(device.name, terminal, vector) for device in checked
               for terminal, vector in device.terminals()
               if vector is not None and vector not in plot]
    if boosted is not None and f"v({supply})" not in plot:
        missing.append(("the clipping", "supply", f"v({supply})"))
    if missing:
        listed = "; ".join(f"{vector} ({terminal} of {name})" for name, terminal, vector in missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise MeasurementError(f"{path}: no vector {listed}{more} in plot '{plot.name}'")
    time = plot["time"]
    names = sorted({vector for device in checked for _, vector in device.terminals() if vector})
    boosted_vectors = {f"v({net.lower()})" for net in boosted or ()}
    unknown = sorted(boosted_vectors - set(names))
    if unknown:
        raise MeasurementError(f"boosted {', '.join(unknown)} is no terminal of a checked device")
    if boosted is not None:
        names.append(f"v({supply})")
    vectors = {name: plot[name] for name in names}
    check_record(path, time, vectors)

    def voltage(vector):
        return vectors[vector] if vector else np.zeros_like(time)

    # Each MOS is judged on gate to source and gate to drain. With the channel inverted
    # the oxide sees gate to channel, which lies between these two, and with the channel
    # off the gate overlaps at both ends see exactly these two. Gate to body is not
    # taken, because an inverted channel screens the body and the depleted surface of
    # an off device takes part of that voltage.
    peaks = []
    for device in checked:
        gate = voltage(device.gate)
        for terminal, vector in device.terminals()[1:]:
            across = np.abs(gate - voltage(vector))
            index = int(np.argmax(across))
            peaks.append((float(across[index]), device.name, float(time[index]), terminal))
    device_stress_v = {}
    for peak, name, _, _ in peaks:
        device_stress_v[name] = max(device_stress_v.get(name, 0.0), peak)
    stress_v, name, when, terminal = max(peaks, key=lambda peak: peak[0])

    # The stress that the circuit is designed to: every node held within the rails and
    # the boosted nodes only above VSSA, which leaves out the overshoot of switching edges
    clipped_v = None
    if boosted is not None:
        rail = vectors[f"v({supply})"]

        def clipped(vector):
            value = np.maximum(voltage(vector), 0.0)
            return value if vector in boosted_vectors else np.minimum(value, rail)

        clipped_v = max(float(np.max(np.abs(clipped(device.gate) - clipped(vector))))
                        for device in checked for _, vector in device.terminals()[1:])
    return Stress(stress_v, name, when, terminal, len(checked), device_stress_v, clipped_v)


def main(arguments=None):
    parser = ArgumentParser(prog="python3 -m camis.stress")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--cells", default="cells", help="folder of the cell netlists")
    parser.add_argument("--fixture", default="benches/camis_fixture.spice",
                        help="bench file that instantiates the IP")
    parser.add_argument("--check", action="append", metavar="PATH",
                        help="instance path from the bench's top level, every MOS under it checked")
    parser.add_argument("--boosted", action="append", metavar="NET",
                        help="net that may rise above the supply, which also prints the clipped stress")
    parser.add_argument("--supply", default="vdda", metavar="NET", help="upper rail of the clipping")
    arguments = parser.parse_args(arguments)
    try:
        raw = run_record(arguments.raw, RECORD)
        result = measure(raw, arguments.cells, arguments.fixture, tuple(arguments.check or CHECKED),
                         arguments.boosted, arguments.supply)
    except (OSError, ValueError) as error:
        return fail(error)
    figures = {
        "stress_v": result.stress_v,
        "stress_device_count": result.device_count,
    }
    if result.clipped_v is not None:
        figures["stress_clipped_v"] = result.clipped_v
    status = print_figures(figures)
    if status == 0:
        print(f"worst device: {result.device} at {result.time * 1e9:.2f} ns, gate to {result.terminal}")
    return status


if __name__ == "__main__":
    sys.exit(main())
