import argparse
import itertools
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/camis.toml")
FOLDER = Path("build/crossings")
REPORT = Path("doc/crossings.md")

# CROSSINGS
# Every process corner at the low supply, at both ends of the temperature range,
# with the kit's passives both high and both low.
LOW_SUPPLY = 1.62
PROCESSES = ("ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": -40, "hot": 85}
PASSIVES = ("high", "low")

# Oxide stress is worst with fast NMOS at the high supply and in the cold, on the
# clamp, the booster and the steering drivers.
STRESS_CORNERS = {"ff_cold_1v98": "ff", "fs_cold_1v98": "fs"}
HIGH_SUPPLY = 1.98
STRESS_BENCHES = ("clamp", "boost", "phases")

# Each block's shortest bench: cycle for the phases and buffer, phases for the
# steering edges, steering for the core's changeovers, clamp for the booster, noise
# for the tail and bias margins, trim for the trim source, startup for the bias loop,
# and inl for the core.
BLOCK_BENCHES = ("cycle", "phases", "steering", "clamp", "noise", "trim", "startup", "inl")

# The low-supply yield is shown in fixed-seed mismatch at ss, 1.62 V, -40 C with low
# passives, a configured corner, and at sf there, a crossing.
MISMATCH_CORNERS = ("ss_low", "sf_cold_low")
MISMATCH_SAMPLES = 20
MISMATCH_CORES = 2


def crossing_corners():
    # fs, cold with low passives, is a configured corner and keeps its own name.
    configured_corners = configured("corner")
    corners = {}
    for process, (label, temp), passives in itertools.product(PROCESSES, TEMPERATURES.items(), PASSIVES):
        name = f"{process}_{label}_{passives}"
        if name not in configured_corners:
            corners[name] = {"process": process, "vdd": LOW_SUPPLY, "temp": temp, "res": passives, "cap": passives}
    for name, process in STRESS_CORNERS.items():
        corners[name] = {"process": process, "vdd": HIGH_SUPPLY, "temp": TEMPERATURES["cold"]}
    return corners


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def pinned(text, include=None):
    # A row's own points (at = ...) would add runs at other temperatures, supplies or
    # VDDD splits to every crossing, so each row is judged at the crossing alone.
    lines = [line for line in text.splitlines() if not line.startswith("at = ")]
    if include is not None:
        lines = [f'include = "{include}"' if line.startswith("include = ") else line for line in lines]
    text = "\n".join(lines) + "\n"
    left = [row["name"] for row in tomllib.loads(text).get("spec", []) if "at" in row]
    if left:
        raise ValueError(f"rows {left} keep their own points at the crossings")
    return text


def write_config(path, corners):
    # the configuration and its limits, each without the rows' own points
    with CONFIG.open("rb") as handle:
        limits = Path(tomllib.load(handle)["include"])
    pinned_limits = path.parent / limits.name
    pinned_config = path.parent / CONFIG.name
    pinned_limits.write_text(pinned(limits.read_text()))
    pinned_config.write_text(pinned(CONFIG.read_text(), include=pinned_limits))
    lines = [f'include = "{pinned_config}"', ""]
    for name, settings in corners.items():
        lines += ["[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {toml_value(value)}" for key, value in settings.items()]
        lines.append("")
    # The locked inl row has no samples, so this row adds the mismatch run.
    mismatch_corners = ", ".join(f'"{corner}"' for corner in MISMATCH_CORNERS)
    lines += ["[[spec]]", 'name = "inl_mismatch"', 'figure = "inl.inl_pct"', "max = 0.5", 'unit = "%"',
              f"corners = [{mismatch_corners}]", f"samples = {MISMATCH_SAMPLES}",
              'reason = "fixed-seed mismatch where the INL is largest at 1.62 V"',
              'about = "INL over 11 DC inputs in each mismatch sample"', ""]
    path.write_text("\n".join(lines))


def configured(table):
    # names of the configuration's own [[bench]] or [[corner]] entries
    with CONFIG.open("rb") as handle:
        return {entry["name"] for entry in tomllib.load(handle).get(table, [])}


# RUNS

def run(config, bench, corner, out, cores, samples):
    # --corner puts every row at this crossing, the mismatch row too, so only the
    # mismatch run keeps its samples.
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    started = time.monotonic()
    completed = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(completed.stdout + completed.stderr)
    return {"bench": bench, "corner": corner, "command": " ".join(command), "out": out,
            "returncode": completed.returncode, "minutes": (time.monotonic() - started) / 60,
            "output": completed.stdout + completed.stderr}


def table_rows(out):
    table = out / "spec" / "table.md"
    if not table.is_file():
        return []
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            rows.append(dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells)))
    return rows


def last_lines(text, count=4):
    lines = [line for line in text.splitlines() if line.strip()]
    return " / ".join(lines[-count:])


# REPORT

def write_report(results, path):
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (tools/crossings.py); do not edit. Each line is a row of one",
        "`signoff sim` run on the netlists that signoff/camis.toml names (the core from its extracted",
        "layout where it has one), at one crossing outside the configured corners. A crossing named",
        f"PROCESS_TEMP_PASSIVES runs at {LOW_SUPPLY} V, at -40 C (cold) or 85 C (hot), with res and cap",
        f"both high or both low, and the stress crossings run at {HIGH_SUPPLY} V and -40 C with typical",
        "passives. Rows are judged at the crossing in place of their own corners, temperatures,",
        "supplies and VDDD splits.",
        "",
        "| Crossing | Bench | Row | Figure | Unit | Status |",
        "|---|---|---|---|---|---|",
    ]
    failures = []
    for result in results:
        rows = table_rows(result["out"])
        if result["returncode"] != 0 and not rows:
            failures.append(result)
        for row in rows:
            figure = row["worst"] if row["least"] == row["greatest"] else f"{row['least']} to {row['greatest']}"
            lines.append(f"| {result['corner']} | {result['bench']} | {row['about']} | {figure} | "
                         f"{row['unit']} | {row['status']} |")
    lines += ["", "## Runs", "", "| Run | Exit | Minutes |", "|---|---|---|"]
    for result in results:
        lines.append(f"| `{result['command']}` | {result['returncode']} | {result['minutes']:.1f} |")
    lines += ["", "## Printed figures", "", "Every figure that each run printed, as signoff printed it.", "", "```"]
    for result in results:
        lines += [line for line in result["output"].splitlines()
                  if line.startswith(f"{result['bench']} {result['corner']}")]
    lines.append("```")
    if failures:
        lines += ["", "## Runs that printed no row", ""]
        for result in failures:
            lines.append(f"- {result['bench']} at {result['corner']}: {last_lines(result['output'])}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tools.crossings")
    # six fill eight cores while both mismatch runs take two each
    parser.add_argument("--jobs", type=int, default=6, help="runs at once, each mismatch run counting as one")
    parser.add_argument("--bench", action="append", help="only these benches (repeatable)")
    parser.add_argument("--corner", action="append", help="only these crossings (repeatable)")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args()

    corners = crossing_corners()
    config = FOLDER / "crossings.toml"
    FOLDER.mkdir(parents=True, exist_ok=True)
    write_config(config, corners)

    wanted_benches = set(arguments.bench or BLOCK_BENCHES + STRESS_BENCHES)
    wanted_corners = set(arguments.corner or corners)
    missing = sorted(wanted_benches - configured("bench"))
    unknown = sorted(wanted_corners - set(corners))
    if missing or unknown:
        print(f"error: no bench {missing} in {CONFIG}, or no crossing {unknown}", file=sys.stderr)
        return 1

    jobs = []
    for name in corners:
        benches = STRESS_BENCHES if name in STRESS_CORNERS else BLOCK_BENCHES
        jobs += [(bench, name) for bench in benches if bench in wanted_benches and name in wanted_corners]
    # longest first, so the pool ends together
    order = ("boost",) + BLOCK_BENCHES
    jobs.sort(key=lambda job: order[::-1].index(job[0]))

    results = []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = []
        if "inl" in wanted_benches:
            # the mismatch runs start first and take two cores each
            futures += [pool.submit(run, config, "inl", corner, FOLDER / f"inl.{corner}.mismatch", MISMATCH_CORES,
                                    MISMATCH_SAMPLES) for corner in MISMATCH_CORNERS]
        futures += [pool.submit(run, config, bench, corner, FOLDER / f"{bench}.{corner}", 1, 0)
                    for bench, corner in jobs]
        for future in futures:
            result = future.result()
            print(f"{result['bench']} at {result['corner']}: exit {result['returncode']}, "
                  f"{result['minutes']:.1f} minutes", flush=True)
            results.append(result)

    write_report(results, arguments.report)
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
