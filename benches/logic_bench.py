import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/camis_calibration.sv", ROOT / "benches/calibration_tb.sv"]
CORNERS = ROOT / "tests/cases/calibration_corners.csv"
COLUMNS = ["corner", "pedestal_mv", "trim_step_mv", "hold_noise_uv"]
STIMULUS = "calibration_stimulus.txt"
TIMEOUT_SECONDS = 120

# SEARCH
CENTRE_CODE = 16
LAST_CODE = 31
AVERAGED_HOLDS = 16
NOISE_SIGMAS = 3

# DRAW
SEED = 1
# Beside each corner's own pedestal, one beyond each end of the reach and the rest
# one in each equal slice of it
SLICES_PER_CORNER = 17
# Pedestals beyond the reach go this many trim steps past it
OVERREACH_STEPS = 2.0
# A search takes 5 decisions of 18 results, and the code must hold for the rest
SAMPLES_PER_CASE = 128

RESULT = re.compile(r"^logic\.(cases|failures) = (\d+)$")
FAILING = re.compile(r"^failing case \d+: ")


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    pedestal_mv: float
    trim_step_mv: float
    hold_noise_uv: float


@dataclass(frozen=True)
class Case:
    corner: Corner
    pedestal_mv: float
    noise_mv: np.ndarray


@dataclass(frozen=True)
class Result:
    cases: int
    failures: int
    failing: list


# CORNER FIGURES

def read_corners(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the corner file: {error}") from None
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or rows[0] != COLUMNS:
        raise BenchError(f"{path}: the first row is not {','.join(COLUMNS)}")
    corners = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise BenchError(f"{path}: row {number} holds {len(row)} fields, not {len(COLUMNS)}")
        name = row[0].strip()
        if not re.fullmatch(r"\w+", name):
            raise BenchError(f"{path}: row {number} has no corner name")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise BenchError(f"{path}: row {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: row {number} holds a value that is not finite")
        corner = Corner(name, *values)
        # A larger code moves the output positive, which the search relies on
        if corner.trim_step_mv <= 0:
            raise BenchError(f"{path}: corner {name} has a trim step that is not positive")
        if corner.hold_noise_uv < 0:
            raise BenchError(f"{path}: corner {name} has a negative hold noise")
        if any(other.name == name for other in corners):
            raise BenchError(f"{path}: corner {name} is given twice")
        corners.append(corner)
    if not corners:
        raise BenchError(f"{path}: no corner rows")
    return corners


# CHECK RULE
# A sign-only search ends on the last code below the zero crossing, which can be
# one below the code of least |residual|. A case fails when the found code is more
# than one from the code of least |residual|, or when its residual
# |pedestal + step * (code - 16)| exceeds one trim step plus three sigma of the
# noise averaged over the 16 holds of a decision. A pedestal beyond the trim reach
# by more than that noise term accepts only the end code, 0 or 31.
#
# The last code below the crossing always passes, and so does the code one above
# it. The code one below passes only while the residual of the decision that noise
# turned lies within the noise term, so a correct search fails this rule with a
# small chance, which the fixed seed makes the same in every run.

def residual(pedestal_mv, trim_step_mv, code):
    return pedestal_mv + trim_step_mv * (code - CENTRE_CODE)


def best_code(pedestal_mv, trim_step_mv):
    # A tie goes to the lower code
    codes = np.arange(LAST_CODE + 1)
    return int(np.argmin(np.abs(residual(pedestal_mv, trim_step_mv, codes))))


def noise_term(hold_noise_uv):
    return NOISE_SIGMAS * hold_noise_uv * 1e-3 / math.sqrt(AVERAGED_HOLDS)


def end_code(pedestal_mv, trim_step_mv, hold_noise_uv):
    margin = noise_term(hold_noise_uv)
    if residual(pedestal_mv, trim_step_mv, 0) > margin:
        return 0
    if residual(pedestal_mv, trim_step_mv, LAST_CODE) < -margin:
        return LAST_CODE
    return None


def accepted_codes(pedestal_mv, trim_step_mv, hold_noise_uv):
    end = end_code(pedestal_mv, trim_step_mv, hold_noise_uv)
    if end is not None:
        return end, end
    best = best_code(pedestal_mv, trim_step_mv)
    bound = trim_step_mv + noise_term(hold_noise_uv)
    codes = [code for code in range(max(best - 1, 0), min(best + 1, LAST_CODE) + 1)
             if abs(residual(pedestal_mv, trim_step_mv, code)) <= bound]
    return min(codes), max(codes)


def case_fails(found, pedestal_mv, trim_step_mv, hold_noise_uv):
    lowest, highest = accepted_codes(pedestal_mv, trim_step_mv, hold_noise_uv)
    return not lowest <= found <= highest


# CASES

def draw_cases(corners, seed=SEED):
    generator = np.random.default_rng(seed)
    cases = []
    for corner in corners:
        step = corner.trim_step_mv
        # Code c cancels a pedestal of step * (16 - c)
        lowest, highest = -(LAST_CODE - CENTRE_CODE) * step, CENTRE_CODE * step
        edges = np.linspace(lowest, highest, SLICES_PER_CORNER + 1)
        pedestals = [
            corner.pedestal_mv,
            generator.uniform(lowest - OVERREACH_STEPS * step, lowest),
            generator.uniform(highest, highest + OVERREACH_STEPS * step),
            *generator.uniform(edges[:-1], edges[1:]),
        ]
        for pedestal in pedestals:
            noise = generator.normal(0.0, corner.hold_noise_uv * 1e-3, SAMPLES_PER_CASE)
            cases.append(Case(corner, float(pedestal), noise))
    return cases


def check_coverage(cases):
    # Codes a noiseless search finds hold both end codes, and inside the reach every
    # bit kept and cleared
    codes = {int(np.clip(math.floor(CENTRE_CODE - case.pedestal_mv / case.corner.trim_step_mv),
                         0, LAST_CODE)) for case in cases}
    missing = [f"code {code}" for code in (0, LAST_CODE) if code not in codes]
    for bit in range(5):
        for level in (0, 1):
            if not any((code >> bit) & 1 == level for code in codes if code not in (0, LAST_CODE)):
                missing.append(f"bit {bit} {'kept' if level else 'cleared'}")
    if missing:
        raise BenchError(f"the drawn cases miss {', '.join(missing)}")


def write_stimulus(cases, path):
    # repr gives back the same doubles that the rule was worked out from
    lines = [f"{len(cases)} {SAMPLES_PER_CASE}"]
    for case in cases:
        corner = case.corner
        lowest, highest = accepted_codes(case.pedestal_mv, corner.trim_step_mv, corner.hold_noise_uv)
        best = best_code(case.pedestal_mv, corner.trim_step_mv)
        lines.append(f"{corner.name} {case.pedestal_mv!r} {corner.trim_step_mv!r} {best} {lowest} {highest}")
        lines.append(" ".join(repr(float(value)) for value in case.noise_mv))
    Path(path).write_text("\n".join(lines) + "\n")


# ICARUS

def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}") from None
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result


def read_log(text):
    figures = {}
    failing = []
    for line in text.splitlines():
        if not line.strip():
            continue
        result = RESULT.match(line)
        if result:
            if result.group(1) in figures:
                raise BenchError(f"the simulation log gives logic.{result.group(1)} twice")
            figures[result.group(1)] = int(result.group(2))
        elif FAILING.match(line):
            failing.append(line)
        else:
            raise BenchError(f"unparsed line in the simulation log: {line!r}")
    for name in ("cases", "failures"):
        if name not in figures:
            raise BenchError(f"no logic.{name} line in the simulation log")
    if len(failing) != figures["failures"]:
        raise BenchError(f"the simulation log counts {figures['failures']} failures "
                         f"but lists {len(failing)} failing cases")
    return Result(figures["cases"], figures["failures"], failing)


def simulate(cases, work):
    work = Path(work)
    stimulus = work / STIMULUS
    write_stimulus(cases, stimulus)
    image = work / "calibration_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches"), "-s", "calibration_tb", "-o", str(image),
         *map(str, SOURCES)], work)
    simulation = run(["vvp", "-n", str(image), f"+stimulus={stimulus}"], work)
    (work / "logic_bench.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.stderr.strip():
        sys.stderr.write(simulation.stderr)
        raise BenchError("the simulation wrote to its error stream")
    result = read_log(simulation.stdout)
    if result.cases != len(cases):
        raise BenchError(f"the simulation checked {result.cases} cases of {len(cases)} drawn")
    return result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    try:
        work.mkdir(parents=True, exist_ok=True)
        cases = draw_cases(read_corners(CORNERS))
        check_coverage(cases)
        result = simulate(cases, work)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {result.failures}")
    for line in result.failing:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
