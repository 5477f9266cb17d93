import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kit import KIT, passives_lines, read_wrdata, selected_corners

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "camis_buffer.spice"
DECK = ROOT / "tests" / "cases" / "buffer_unit.sp"

# name: (model section, supply, temperature, passives, hold range)
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", (0.8, 1.38)),
    "ss_cold": ("ss", 1.62, -40, "high", (0.84, 1.32)),
    "ss_hot": ("ss", 1.62, 85, "high", (0.8, 1.38)),
    "ff_hot": ("ff", 1.98, 85, "low", (0.8, 1.38)),
    "tt_cold_high": ("tt", 1.98, -40, "typical", (0.8, 1.38)),
}

RAMP_STOP = 45e-9
SETTLE_AFTER = 10e-9
SETTLE_BAND = 1e-4
GAIN_RANGE_TT = (0.93, 0.98)


def parse_echo(log, tag, width):
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise ValueError(f"garbled {tag} line: {line}")
            rows.append([float(x) for x in fields[1:]])
    if not rows:
        raise ValueError(f"no {tag} lines in the log")
    return np.array(rows)


def small_signal_gain(sweep_in, sweep_out, points):
    slope = np.gradient(sweep_out, sweep_in)
    return np.array([slope[np.argmin(np.abs(sweep_in - p))] for p in points])


def settling_error(time, value, stop, after):
    """Distance from the final value at stop + after; the final value is the mean of the last 10 ns,
    leaving out the closing time point, which ngspice takes with a short step."""
    final = float(np.mean(value[(time > time[-1] - 10e-9) & (time < time[-1] - 0.1e-9)]))
    return abs(float(np.interp(stop + after, time, value)) - final)


def run_deck(corner, workdir):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    for path in (KIT / "sky130.lib.spice", CELL, DECK):
        if not path.exists():
            raise FileNotFoundError(path)
    section, vdd, temp, passives, hold_range = CORNERS[corner]
    out = workdir / f"buffer_{corner}"
    text = DECK.read_text()
    for key, value in {
        "@CORNER@": section, "@PASSIVES@": passives_lines(passives), "@CELLS@": str(ROOT / "cells"),
        "@TEMP@": str(temp), "@VDD@": str(vdd), "@OUT@": str(out),
    }.items():
        text = text.replace(key, value)
    deck = workdir / f"buffer_{corner}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600, cwd=workdir)
    (workdir / f"buffer_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}, see {workdir}")
    return {
        "corner": corner,
        "range": hold_range,
        "sink": parse_echo(run.stdout, "SINK", 4),
        "ac": parse_echo(run.stdout, "AC", 2)[0],
        "dc": read_wrdata(f"{out}_dc.dat"),
        "tran": read_wrdata(f"{out}_tran.dat"),
    }


@pytest.fixture(scope="module", params=selected_corners(CORNERS))
def result(request, tmp_path_factory):
    return run_deck(request.param, tmp_path_factory.mktemp(f"buffer_{request.param}"))


# EXTRACTOR CHECKS

def test_gain_extractor_known_answer():
    sweep = np.linspace(0.8, 1.4, 121)
    gains = small_signal_gain(sweep, 0.95 * sweep - 0.6, [0.9, 1.3])
    assert np.allclose(gains, 0.95)
    assert np.allclose(small_signal_gain(sweep, 0.5 * sweep**2, [0.9, 1.3]), [0.9, 1.3], atol=1e-3)


def test_settling_extractor_known_answer():
    time = np.linspace(0, 80e-9, 8001)
    value = 1.0 - 7e-3 * np.exp(-np.clip(time - RAMP_STOP, 0, None) / 1.5e-9)
    error = settling_error(time, value, RAMP_STOP, SETTLE_AFTER)
    assert abs(error - 7e-3 * np.exp(-10 / 1.5)) < 1e-7
    assert settling_error(time, 1.0 - 7e-3 * np.exp(-np.clip(time - RAMP_STOP, 0, None) / 3e-9), RAMP_STOP, SETTLE_AFTER) > 2 * error


def test_garbled_echo_fails():
    with pytest.raises(ValueError):
        parse_echo("SINK 0.8 0.2 0.18\n", "SINK", 4)
    with pytest.raises(ValueError):
        parse_echo("nothing here\n", "SINK", 4)


# BUFFER

def test_gain_near_095_at_tt(result):
    dc = result["dc"]
    low, high = result["range"]
    points = np.arange(low, high + 1e-9, 0.02)
    gains = small_signal_gain(dc["v-sweep"], dc["v(outp)"], points)
    print(f"{result['corner']}: gain {gains.min():.4f} to {gains.max():.4f}, ac {result['ac'][0]:.4f}")
    if result["corner"] == "tt":
        assert GAIN_RANGE_TT[0] < gains.min() and gains.max() < GAIN_RANGE_TT[1]
    else:
        assert 0.9 < gains.min() and gains.max() < 1.0


def test_sinks_saturated_over_hold_range(result):
    low, high = result["range"]
    for vin, vout, vdsat, current in result["sink"]:
        if low - 1e-9 <= vin <= high + 1e-9:
            print(f"{result['corner']}: in {vin:.2f} V, sink Vds - Vdsat {1e3 * (vout - vdsat):.0f} mV, {4e6 * current:.1f} uA")
            assert vout - vdsat > 0.0


def test_output_settles_after_ramp(result):
    tran = result["tran"]
    for name in ("v(outp)", "v(outn)"):
        error = settling_error(tran["time"], tran[name], RAMP_STOP, SETTLE_AFTER)
        print(f"{result['corner']}: {name} within {1e3 * error:.4f} mV 10 ns after the ramp")
        if result["corner"] == "tt":
            assert error < SETTLE_BAND


def test_input_capacitance(result):
    # Follower gate load on the hold node, part of its 80 fF parasitic budget
    capacitance = result["ac"][1]
    print(f"{result['corner']}: hold node load {1e15 * capacitance:.1f} fF")
    assert capacitance < 25e-15
