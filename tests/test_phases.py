import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CELL = REPOSITORY / "cells" / "camis_phases.spice"
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
STANDARD_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# Model section, temperature and supply of each corner
CORNERS = {"tt": ("tt", 27, 1.8), "ss": ("ss", -40, 1.62), "ff": ("ff", 85, 1.98)}

# CAMIS_CORNERS=all or a comma list; the default run is tt alone
WANTED = os.environ.get("CAMIS_CORNERS", "tt").strip()
SELECTED = list(CORNERS) if WANTED == "all" else [name.strip() for name in WANTED.split(",") if name.strip()]

PERIOD = 5e-9
RELEASE = 12.3e-9
STOP = 230e-9
CORRECTION_STOP = 112e-9
SIMULATION_TIMEOUT = 900

# Output loads outside the cell, on top of its own wire estimates
LOADS = {"int_n": "150f", "int_nb": "150f", "int_p": "100f", "int_pb": "100f", "clamp": "10f", "hold": "50f"}
OUTPUTS = ["int_n", "int_nb", "int_p", "int_pb", "clamp", "hold"]
STAGES = [f"xdut.q{i}" for i in range(10)]

# Counter state q0..q9 that the self-correcting feedback needs 17 clocks to clear
ILLEGAL_START = (1, 1, 0, 1, 1, 0, 1, 0, 0, 1)
# Storage nodes of the kit flops, true and complement
SLAVE_NODES = {
    "dfrtp": ("a_1108_47#", "a_1283_21#"),
    "dfstp": ("a_1032_413#", "a_1182_261#"),
}


# COUNTER MODEL

def next_state(state):
    shifted = [1 - state[9]] + list(state[:-1])
    shifted[6] = state[5] & (state[1] | state[6])
    shifted[7] = state[6] | (state[0] & state[7])
    return tuple(shifted)


def legal_sequence():
    states = []
    state = (0,) * 10
    for _ in range(20):
        states.append(state)
        state = tuple([1 - state[9]] + list(state[:-1]))
    return states


# DECKS

def header(corner, title):
    section, temperature, supply = CORNERS[corner]
    return [
        f"* {title}",
        f".lib {MODELS} {section}",
        f".include {STANDARD_CELLS}",
        f".include {CELL}",
        f".temp {temperature}",
        # trtol=1 keeps edge times within 10 ps of a 10 ps fixed-step run
        ".options trtol=1",
        f"Vsupply vddd 0 {supply}",
    ]


def loads():
    return [f"C{name} {name} 0 {value}" for name, value in LOADS.items()]


def control(nodes, stop, output):
    return [
        ".control",
        "set num_threads=1",
        f"save {' '.join(nodes)}",
        f"tran 0.5n {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} {' '.join(nodes)}",
        ".endc",
        ".end",
    ]


def sequence_deck(corner, folder):
    supply = CORNERS[corner][2]
    output = folder / f"phases_{corner}.txt"
    lines = header(corner, f"camis_phases sequence, {corner}")
    lines += [
        f"Vclock clock_source 0 PULSE(0 {supply} 0 0.1n 0.1n 2.4n 5n)",
        "Rclock clock_source clk 50",
        f"Vreset reset_source 0 PWL(0 0 {RELEASE} 0 {RELEASE + 0.1e-9} {supply})",
        "Rreset reset_source rst_n 50",
        "Xdut clk rst_n int_n int_nb int_p int_pb clamp hold vddd 0 camis_phases",
    ]
    lines += loads()
    lines += control(["clk", "rst_n"] + OUTPUTS, f"{STOP * 1e9:g}n", output)
    path = folder / f"phases_{corner}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, output


def correction_deck(folder):
    supply = CORNERS["tt"][2]
    output = folder / "correction_tt.txt"
    lines = header("tt", "camis_phases self-correction, tt")
    lines += [
        f"Vclock clock_source 0 PULSE(0 {supply} 2n 0.1n 0.1n 2.4n 5n)",
        "Rclock clock_source clk 50",
        f"Vreset reset_source 0 {supply}",
        "Rreset reset_source rst_n 50",
        "Xdut clk rst_n int_n int_nb int_p int_pb clamp hold vddd 0 camis_phases",
    ]
    lines += loads()

    # Force each slave latch, with reset never asserted
    true_node, false_node = SLAVE_NODES["dfrtp"]
    for flop in ("xsync1", "xsync2"):
        lines.append(f".ic v(xdut.{flop}.{true_node})={supply} v(xdut.{flop}.{false_node})=0")
    for stage, bit in enumerate(ILLEGAL_START):
        kind = "dfrtp" if stage < 6 else "dfstp"
        true_node, false_node = SLAVE_NODES[kind]
        prefix = f"xdut.xstage{stage}"
        lines.append(
            f".ic v({prefix}.{true_node})={bit * supply} v({prefix}.{false_node})={(1 - bit) * supply} "
            f"v(xdut.q{stage})={bit * supply}"
        )
    lines += control(["clk"] + STAGES, f"{CORRECTION_STOP * 1e9:g}n", output)
    path = folder / "correction_tt.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, output


# RUNS

def require_tools():
    missing = [str(path) for path in (CELL, MODELS, STANDARD_CELLS) if not path.is_file()]
    if missing:
        pytest.fail(f"missing files: {', '.join(missing)}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def read_waves(path, names):
    if not path.is_file():
        raise AssertionError(f"ngspice wrote no waveforms to {path}")
    with open(path) as handle:
        columns = [name.lower() for name in handle.readline().split()]
    expected = ["time"] + [name.lower() for name in names]
    if columns != expected:
        raise AssertionError(f"{path.name}: columns {columns}, expected {expected}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(expected):
        raise AssertionError(f"{path.name}: {data.shape} is not a transient")
    return {name: data[:, index] for index, name in enumerate(expected)}


def run_decks(decks):
    """Run at most two ngspice processes at once and fail on any error."""
    pending = list(decks)
    running = []
    failures = []
    while pending or running:
        while pending and len(running) < 2:
            deck = pending.pop(0)
            log = open(deck.with_suffix(".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, cwd=deck.parent)
            running.append((deck, process, log))
        deck, process, log = running.pop(0)
        try:
            code = process.wait(timeout=SIMULATION_TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "timeout"
        log.close()
        text = deck.with_suffix(".log").read_text(errors="replace")
        if code != 0 or "Fatal" in text or "aborted" in text or "\nError" in text:
            tail = "\n".join(line for line in text.splitlines() if "Reference value" not in line)[-2000:]
            failures.append(f"{deck.name}: exit {code}\n{tail}")
    if failures:
        pytest.fail("\n".join(failures))


@pytest.fixture(scope="module")
def simulations(tmp_path_factory):
    require_tools()
    unknown = [name for name in SELECTED if name not in CORNERS]
    if unknown:
        pytest.fail(f"unknown corners in CAMIS_CORNERS: {unknown}")
    folder = tmp_path_factory.mktemp("phases")
    decks = {}
    for corner in SELECTED:
        decks[corner] = sequence_deck(corner, folder)
    decks["correction"] = correction_deck(folder)
    run_decks([deck for deck, _ in decks.values()])
    waves = {corner: read_waves(decks[corner][1], ["clk", "rst_n"] + OUTPUTS) for corner in SELECTED}
    waves["correction"] = read_waves(decks["correction"][1], ["clk"] + STAGES)
    for corner, wave in waves.items():
        stop = CORRECTION_STOP if corner == "correction" else STOP
        assert wave["time"][-1] > stop - 1e-9, f"{corner}: transient stopped at {wave['time'][-1]}"
    return waves


# MEASUREMENTS

def crossings(time, value, level, rising):
    below = value < level
    if rising:
        index = np.where(below[:-1] & ~below[1:])[0]
    else:
        index = np.where(~below[:-1] & below[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def meeting_level(time, first, second, start, stop):
    """Voltage at which two waveforms cross inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    difference = first[inside] - second[inside]
    change = np.where(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(change) != 1:
        raise AssertionError(f"{len(change)} crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    i = change[0]
    fraction = difference[i] / (difference[i] - difference[i + 1])
    values = first[inside]
    return values[i] + fraction * (values[i + 1] - values[i])


def pulses(time, value, level):
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        result.append((rise, later[0] if len(later) else None))
    return result


def last_edge_before(edges, moment):
    earlier = edges[edges < moment]
    assert len(earlier), f"no clock edge before {moment * 1e9:.2f} ns"
    return earlier[-1]


def measure(wave, supply):
    time = wave["time"]
    half = supply / 2
    clock = crossings(time, wave["clk"], half, True)
    release = crossings(time, wave["rst_n"], half, True)[0]
    windows = pulses(time, wave["int_n"], half)
    assert windows, "INT_N never rises"
    first_window = last_edge_before(clock, windows[0][0])
    return dict(
        clock=clock,
        release=release,
        windows=windows,
        hold_windows=[(fall, rise) for fall, rise in pulses(time, supply - wave["int_pb"], half)],
        clamps=pulses(time, wave["clamp"], half),
        holds=pulses(time, wave["hold"], half),
        first_window=first_window,
    )


def cycle_starts(measured):
    """Clock edges that start period 0 of each cycle after release."""
    clock = measured["clock"]
    return [edge for edge in clock if edge >= measured["first_window"] - 1e-12
            and round((edge - measured["first_window"]) / PERIOD) % 20 == 0]


@pytest.fixture(scope="module")
def measured(simulations):
    return {corner: measure(simulations[corner], CORNERS[corner][2]) for corner in SELECTED}


# SEQUENCE TESTS

@pytest.mark.parametrize("corner", SELECTED)
def test_reset_state(simulations, measured, corner):
    wave = simulations[corner]
    supply = CORNERS[corner][2]
    during = (wave["time"] > 0.5e-9) & (wave["time"] < measured[corner]["release"])
    for name in ["int_n", "int_p", "clamp", "hold"]:
        peak = wave[name][during].max()
        assert peak < 0.1 * supply, f"{name} reaches {peak:.3f} V during reset"
    for name in ["int_nb", "int_pb"]:
        low = wave[name][during].min()
        assert low > 0.9 * supply, f"{name} drops to {low:.3f} V during reset"


@pytest.mark.parametrize("corner", SELECTED)
def test_clamp_comes_first(measured, corner):
    result = measured[corner]
    first_clamp = result["clamps"][0][0]
    clamp_edge = last_edge_before(result["clock"], first_clamp)
    assert first_clamp < result["windows"][0][0]
    assert clamp_edge > result["release"], "CLAMP rose before reset was released"

    # The synchroniser lets the counter leave period 16 on the third edge
    # after release, or the fourth when the first edge comes too soon
    assert 2 * PERIOD < clamp_edge - result["release"] < 3 * PERIOD + 1e-9
    assert abs(result["first_window"] - clamp_edge - 3 * PERIOD) < 0.1e-9


@pytest.mark.parametrize("corner", SELECTED)
def test_integration_windows(measured, corner):
    result = measured[corner]
    windows = [window for window in result["windows"] if window[1] is not None]
    hold_windows = [window for window in result["hold_windows"] if window[1] is not None]
    assert len(windows) == 2 and len(hold_windows) == 2
    for start in cycle_starts(result):
        assert any(0 < rise - start < 1.5e-9 for rise, _ in windows), f"no INT_N rise after {start * 1e9:.2f} ns"
    for (rise, fall), (pb_fall, pb_rise) in zip(windows, hold_windows):
        assert abs(fall - rise - 40e-9) < 0.1e-9, f"INT_N window {(fall - rise) * 1e9:.3f} ns"
        assert abs(pb_rise - pb_fall - 40e-9) < 0.1e-9, f"INT_PB window {(pb_rise - pb_fall) * 1e9:.3f} ns"
        assert abs(rise - pb_fall) < 50e-12, f"window starts differ by {(rise - pb_fall) * 1e12:.0f} ps"
        assert abs(fall - pb_rise) < 50e-12, f"window ends differ by {(fall - pb_rise) * 1e12:.0f} ps"


@pytest.mark.parametrize("corner", SELECTED)
def test_make_before_break(simulations, measured, corner):
    wave = simulations[corner]
    supply = CORNERS[corner][2]
    time = wave["time"]
    edges = [moment for window in measured[corner]["windows"] for moment in window if moment is not None]
    assert len(edges) >= 4
    for moment in edges:
        nmos = meeting_level(time, wave["int_n"], wave["int_nb"], moment - 2e-9, moment + 2e-9)
        pmos = meeting_level(time, wave["int_p"], wave["int_pb"], moment - 2e-9, moment + 2e-9)
        assert nmos > 0.7 * supply, f"NMOS pair crosses at {nmos / supply:.2f} VDDD near {moment * 1e9:.2f} ns"
        assert pmos < 0.3 * supply, f"PMOS pair crosses at {pmos / supply:.2f} VDDD near {moment * 1e9:.2f} ns"


# The requirement is 0.2 ns at tt; ss and ff hold what the drivers give there
EDGE_LIMITS = {"tt": 0.2e-9, "ss": 0.3e-9, "ff": 0.2e-9}


@pytest.mark.parametrize("corner", SELECTED)
def test_steering_edges(simulations, corner):
    wave = simulations[corner]
    supply = CORNERS[corner][2]
    time = wave["time"]
    for name in ["int_n", "int_nb", "int_p", "int_pb"]:
        for rising in (True, False):
            starts = crossings(time, wave[name], (0.1 if rising else 0.9) * supply, rising)
            ends = crossings(time, wave[name], (0.9 if rising else 0.1) * supply, rising)
            assert len(starts) >= 2
            for start in starts:
                end = ends[ends > start][0]
                assert end - start < EDGE_LIMITS[corner], f"{name} edge of {(end - start) * 1e12:.0f} ps"


@pytest.mark.parametrize("corner", SELECTED)
def test_clamp_timing(measured, corner):
    result = measured[corner]
    assert len(result["clamps"]) == 3
    for rise, fall in result["clamps"]:
        edge = last_edge_before(result["clock"], rise)
        assert 0.3e-9 < rise - edge < 2.5e-9, f"CLAMP gap {(rise - edge) * 1e9:.2f} ns"
        assert round((edge - result["first_window"]) / PERIOD) % 20 == 17
        if fall is not None:
            assert fall - rise > 8e-9, f"CLAMP width {(fall - rise) * 1e9:.2f} ns"
            assert 0 < fall - (edge + 2 * PERIOD) < 1.5e-9, "CLAMP does not fall at the start of period 19"


@pytest.mark.parametrize("corner", SELECTED)
def test_hold_timing(simulations, measured, corner):
    result = measured[corner]
    wave = simulations[corner]
    supply = CORNERS[corner][2]
    first_int_end = result["windows"][0][1]
    first_clamp_end = result["clamps"][0][1]
    before = wave["time"] < first_int_end
    assert wave["hold"][before].max() < 0.1 * supply, "HOLD rises before a complete CLAMP and INT"
    assert result["holds"][0][0] > max(first_int_end, first_clamp_end)

    starts = cycle_starts(result)
    holds = [hold for hold in result["holds"] if hold[1] is not None]
    assert len(holds) == 2
    for (rise, fall), start in zip(holds, starts):
        assert abs(rise - start - 45e-9) < 0.5e-9, f"HOLD rises at {(rise - start) * 1e9:.2f} ns of the cycle"
        assert abs(fall - start - 80e-9) < 0.5e-9, f"HOLD falls at {(fall - start) * 1e9:.2f} ns of the cycle"


# SELF-CORRECTION

def test_counter_model_recovers():
    legal = set(legal_sequence())
    assert ILLEGAL_START not in legal
    for index, state in enumerate(legal_sequence()):
        assert next_state(state) == legal_sequence()[(index + 1) % 20]
    worst = 0
    for code in range(1024):
        state = tuple((code >> bit) & 1 for bit in range(10))
        steps = 0
        while state not in legal:
            state = next_state(state)
            steps += 1
            assert steps <= 20, f"state {code:010b} does not recover within one cycle"
        worst = max(worst, steps)
    assert worst == 17


def test_counter_recovers_from_illegal_state(simulations):
    wave = simulations["correction"]
    supply = CORNERS["tt"][2]
    time = wave["time"]
    edges = crossings(time, wave["clk"], supply / 2, True)

    # Sample each state in the middle of its period
    samples = [1.5e-9] + [edge + PERIOD / 2 for edge in edges if edge + PERIOD / 2 < time[-1]]
    states = []
    for moment in samples:
        index = np.searchsorted(time, moment)
        states.append(tuple(int(wave[stage][index] > supply / 2) for stage in STAGES))
    assert states[0] == ILLEGAL_START, f"initial state {states[0]} was not forced"

    legal = set(legal_sequence())
    for before, after in zip(states, states[1:]):
        assert after == next_state(before), f"{before} went to {after}"
    recovered = next(index for index, state in enumerate(states) if state in legal)
    assert recovered <= 17
    assert len(states) - recovered >= 4, "too few legal periods after recovery"
