import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Run as a script from the project root, so the package is not on the path by itself
sys.path.insert(0, str(ROOT))

from camis import MeasurementError, fail, print_figures  # noqa: E402
from camis import inl, model  # noqa: E402
from camis.rawfile import read_vectors  # noqa: E402

# BLOCK DECKS
# Each runs on the cells that sign-off gives for this corner. The noise deck is the
# noise bench's own, so the model's window noise is the figure that row judges. The
# levels deck writes the inl bench's records, one for each input level.
DECKS = {
    "window": ROOT / "benches/model_window.sp",
    "levels": ROOT / "benches/model_levels.sp",
    "phases": ROOT / "benches/model_phases.sp",
    "close": ROOT / "benches/model_close.sp",
    "follower": ROOT / "benches/model_follower.sp",
    "noise": ROOT / "benches/noise.sp",
    "whole": ROOT / "benches/model_whole.sp",
}
FIGURES = {
    "window": ["hold_capacitance_ff", "trim_lsb_na"],
    "levels": [],
    "phases": ["window_ns"],
    "close": ["close_loss"],
    "follower": ["follower_gain", "follower_noise_uv"],
    "noise": [],
    "whole": ["transistor_gain", "pedestal_mv", "droop_share"],
}
NOISE_RECORD = "noise.raw"
NOISE_SPECTRUM = "onoise_spectrum"

# A safety net for a hung simulator; the levels deck takes about 8 minutes at one corner.
SIMULATION_TIMEOUT = 1800
# Seed of the tone record's noise
TONE_SEED = 1

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
INSTANCE_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s*$")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the model bench runs under signoff")
    return value


# DECK ASSEMBLY

def expand(path):
    # Project includes are inlined, since the deck runs in the run folder.
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.extend(expand(ROOT / match.group(1)))
        else:
            lines.append(line)
    return lines


def kit_cells(names, defined):
    # Standard cells of the bench's own load that the sign-off netlist does not hold
    wanted = set(names) - defined
    if not wanted:
        return []
    library = Path(environment("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    found, lines, inside = set(), [], False
    for line in library.read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            inside = match.group(1) in wanted
            if inside:
                found.add(match.group(1))
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                inside = False
    missing = wanted - found
    if missing:
        raise MeasurementError(f"the kit's standard cells lack {', '.join(sorted(missing))}")
    return lines


def subcircuits(netlist):
    return {match.group(1) for line in Path(netlist).read_text().splitlines()
            if (match := SUBCIRCUIT.match(line))}


def assemble(path, header, netlist, defined):
    body = expand(path)
    used = {match.group(1) for line in body if not line.startswith("*")
            if (match := INSTANCE_CELL.search(line))}
    return "\n".join([body[0], f".include {header}", f".include {netlist}",
                      *kit_cells(used, defined), *body[1:]]) + "\n"


def simulate(name, folder, header, netlist, defined):
    deck = folder / f"model_{name}.sp"
    deck.write_text(assemble(DECKS[name], header, netlist, defined))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck.name} ran past {SIMULATION_TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / f"model_{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {run.returncode}"
        raise MeasurementError(f"{deck.name}: {detail}")
    return log


# MODEL FROM THE BLOCKS

@dataclasses.dataclass(frozen=True)
class Transistors:
    gain: float
    inl_pct: float


def build_parameters(logs, folder, celsius):
    figures = {name: model.read_block_figures(logs[name], FIGURES[name], f"model_{name}")
               for name in FIGURES}
    window = figures["phases"]["window_ns"] * 1e-9
    currents = model.read_transfer_currents(logs["window"], "model_window")
    # The window's mean current lies between the hold nodes at VREF and at their end level.
    # Gm stays with this static transfer, so the gain that model_gain judges is not a fit
    # to the whole IP.
    transconductance, _ = model.fit_transfer(model.TRANSFER_LEVELS, currents.mean(axis=1))
    # The cubic is the one that the windowed levels hold, with the hold nodes free.
    _, cubic = model.fit_transfer(*model.read_window_levels(folder))
    frequency, spectrum = read_vectors(folder / NOISE_RECORD, ("frequency", NOISE_SPECTRUM))
    current_noise = model.window_current_noise(frequency, abs(spectrum) ** 2, window)
    parameters = model.Parameters(
        transconductance=transconductance,
        cubic=cubic,
        window=window,
        close_loss=figures["close"]["close_loss"],
        hold_capacitance=figures["window"]["hold_capacitance_ff"] * 1e-15,
        follower_gain=figures["follower"]["follower_gain"],
        pedestal=figures["whole"]["pedestal_mv"] * 1e-3,
        droop=figures["whole"]["droop_share"],
        trim_current=figures["window"]["trim_lsb_na"] * 1e-9,
        current_noise=current_noise,
        follower_noise=figures["follower"]["follower_noise_uv"] * 1e-6,
        temperature=celsius,
    )
    # The levels' array differential as HOLD falls, read as the inl bench reads it
    transistors = Transistors(gain=figures["whole"]["transistor_gain"], inl_pct=inl.measure(folder).inl_pct)
    return parameters, transistors


def evaluate(parameters, transistors):
    model_gain = model.step_gain(parameters)
    model_inl = model.inl_pct(parameters)
    tone = model.tone_record(parameters, TONE_SEED)
    breakdown = model.noise_breakdown(parameters)
    return {
        "gain_error_pct": model.gain_error_pct(model_gain, transistors.gain),
        "gain": model_gain,
        "transistor_gain": transistors.gain,
        "inl_error_pct": model.inl_error_pct(model_inl, transistors.inl_pct),
        "model_inl_pct": model_inl,
        "transistor_inl_pct": transistors.inl_pct,
        "cubic": parameters.cubic,
        "sndr_db": model.sndr_db(tone.samples, model.TONE_BIN),
        "noise_clamp_uv": breakdown.clamp_ktc * 1e6,
        "noise_window_uv": breakdown.window * 1e6,
        "noise_follower_uv": breakdown.follower * 1e6,
        "noise_total_uv": breakdown.total * 1e6,
        "pedestal_mv": parameters.pedestal * 1e3,
        "trim_step_mv": model.trim_step(parameters) * 1e3,
        "window_ns": parameters.window * 1e9,
        "close_loss_pct": parameters.close_loss * 100,
        "hold_capacitance_ff": parameters.hold_capacitance * 1e15,
        "transconductance_us": parameters.transconductance * 1e6,
        "follower_gain": parameters.follower_gain,
    }


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            celsius = float(environment("SIGNOFF_TEMP"))
        except ValueError:
            raise MeasurementError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']} is not a temperature") from None
        folder.mkdir(parents=True, exist_ok=True)
        defined = subcircuits(netlist)
        logs = {name: simulate(name, folder, header, netlist, defined) for name in DECKS}
        parameters, transistors = build_parameters(logs, folder, celsius)
        # For the datasheet's spectrum; no bench reads it
        (folder / "model_parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")
        figures = evaluate(parameters, transistors)
    except (OSError, ValueError) as error:
        return fail(error)
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
