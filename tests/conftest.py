import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"

# pytest puts tests/ on the path, not the repository root that holds the package
sys.path.insert(0, str(REPOSITORY))

from camis import inl  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# RAW FILE WRITER

def vector_type(name):
    if name in ("time", "frequency"):
        return name
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i("):
        return "current"
    return "voltage-density"


def raw_bytes(vectors, binary=True, plotname="Transient Analysis"):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    header = [
        "Title: * synthetic record",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]
    table = np.column_stack(columns).astype(complex if is_complex else float)
    if binary:
        header.append("Binary:")
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        return ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()
    header.append("Values:")
    if is_complex:
        cells = [[f"{value.real:.15e},{value.imag:.15e}" for value in row] for row in table]
    else:
        cells = [[f"{value:.15e}" for value in row] for row in table]
    lines = [f" {index}\t" + "\n\t".join(row) + "\n" for index, row in enumerate(cells)]
    return ("\n".join(header) + "\n" + "\n".join(lines) + "\n").encode()


@pytest.fixture(scope="session")
def raw_content():
    return raw_bytes


@pytest.fixture(scope="session")
def write_raw():
    def write(path, vectors, binary=True, plotname="Transient Analysis"):
        Path(path).write_bytes(raw_bytes(vectors, binary, plotname))
        return Path(path)
    return write


# COMMAND LINE

class Run:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures

    def assert_error(self, *fragments):
        assert self.returncode != 0
        assert self.stdout == ""
        lines = self.stderr.splitlines()
        assert len(lines) == 1 and lines[0].startswith("error: "), self.stderr
        for fragment in fragments:
            assert fragment in lines[0], lines[0]


@pytest.fixture(scope="session")
def run_module():
    def run(module, *arguments, environment=None):
        variables = {name: value for name, value in os.environ.items()
                     if not name.startswith("SIGNOFF_")}
        variables.update(environment or {})
        variables["PYTHONDONTWRITEBYTECODE"] = "1"
        variables["OPENBLAS_NUM_THREADS"] = "1"
        completed = subprocess.run(
            [sys.executable, "-m", module, *map(str, arguments)], cwd=REPOSITORY,
            env=variables, capture_output=True, text=True, timeout=60)
        return Run(completed)
    return run


# NGSPICE

@pytest.fixture(scope="session")
def ngspice():
    def run(deck, folder):
        completed = subprocess.run(
            ["ngspice", "-b", str(CASES / deck)], cwd=folder,
            capture_output=True, text=True, timeout=60)
        assert completed.returncode == 0, completed.stdout + completed.stderr
        return Path(folder)
    return run


# WINDOWED LEVELS
# One record for each of the inl bench's levels, as the model levels bench writes them.
# The window runs from 41 to 81 ns, the hold differential stays put from then on, and
# HOLD is high from 86 to 121 ns with the array settled from 96 ns.

WINDOW_LEVELS = np.linspace(-0.4, 0.4, 11)
WINDOW_TIME = np.arange(0, 135e-9 + 0.1e-9, 0.2e-9)


def window_record(vin, hold, array, window_end=81.0):
    def steps(points):
        times, values = zip(*points)
        return np.interp(WINDOW_TIME, np.array(times) * 1e-9, values)
    int_n = steps([(40.9, 0), (41.1, 1.8), (window_end - 0.1, 1.8), (window_end + 0.1, 0)])
    hold_pin = steps([(85.9, 0), (86.1, 1.8), (120.9, 1.8), (121.1, 0)])
    held = steps([(41, 0), (81, hold), (126, hold), (130, 0)])
    sampled = steps([(86, 0), (96, array), (122, array), (123, 0)])
    return {
        "time": WINDOW_TIME,
        "v(array_outp)": 0.81 + sampled / 2, "v(array_outn)": 0.81 - sampled / 2, "v(hold)": hold_pin,
        "v(inp)": np.full(WINDOW_TIME.size, 0.9 + vin / 2), "v(inn)": np.full(WINDOW_TIME.size, 0.9 - vin / 2),
        "v(xdut.int_n)": int_n, "v(xdut.holdp)": 1.08 + held / 2, "v(xdut.holdn)": 1.08 - held / 2,
    }


@pytest.fixture(scope="session")
def write_window_levels():
    # hold and array give the hold and array differentials of each input level, and
    # window_end the INT_N fall in ns
    def write(folder, hold, array, levels=WINDOW_LEVELS, window_end=81.0):
        for index, vin in enumerate(levels):
            record = window_record(vin, hold(vin), array(vin), window_end)
            Path(folder, inl.record_name(index)).write_bytes(raw_bytes(record))
        return Path(folder)
    return write
