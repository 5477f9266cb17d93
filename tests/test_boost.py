import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kit import KIT, passives_lines, read_wrdata, selected_corners

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "camis_boost.spice"
DECK = ROOT / "tests" / "cases" / "boost_unit.sp"
STDCELLS = KIT.parents[1] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# name: (model section, supply, temperature, passives)
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_hot": ("ss", 1.62, 85, "high"),
    "ff_hot": ("ff", 1.98, 85, "low"),
    "tt_cold_high": ("tt", 1.98, -40, "typical"),
    "sf_cold_high": ("sf", 1.62, -40, "high"),
}

STRESS_LIMIT = 1.98
SETTLE_LIMIT_NS = 8.0
SETTLE_BAND = 1e-3
RON_LIMIT = 300.0
CLAMP_EDGES_NS = ((5.0, 14.0), (105.0, 114.0))

# Deck node for each port of camis_boost; internal nodes are xboost.<name>
PORTS = {"CLAMP": "clamp", "GATE": "gate", "VREF": "vref", "VDDA": "vdda", "VSSA": "0"}
SWITCHES = [("Xclampp", "holdp", "gate", "vref"), ("Xclampn", "holdn", "gate", "vref")]


def booster_devices(cell_text):
    """(name, drain, gate, source) of every MOS in the cell, node names as in the cell."""
    devices = []
    for line in cell_text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[0][0] in "xX" and re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", fields[5]):
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise ValueError("no MOS devices found in the booster cell")
    return devices


def deck_node(node):
    return PORTS.get(node, f"xboost.{node.lower()}")


def gate_channel_stress(columns, triples, clip=None):
    """Largest |Vg - Vs| and |Vg - Vd| per device over the run, as (volts, name, terminal).
    With clip = (vdd, boosted nodes), every node is first held at or above VSSA and every
    node but the boosted ones at or below VDDA, which removes the overshoot of switching edges."""
    def voltage(node):
        value = np.zeros_like(columns["time"]) if node == "0" else columns[f"v({node})"]
        if clip is not None:
            vdd, boosted = clip
            value = np.maximum(value, 0.0)
            if node not in boosted:
                value = np.minimum(value, vdd)
        return value

    result = []
    for name, drain, gate, source in triples:
        vg = voltage(gate)
        gs = float(np.max(np.abs(vg - voltage(source))))
        gd = float(np.max(np.abs(vg - voltage(drain))))
        result.append((max(gs, gd), name, "source" if gs >= gd else "drain"))
    return sorted(result, reverse=True)


def settle_time(time, value, reference, start, stop, band):
    """Time after start of the last excursion beyond band, judged only between start and stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise ValueError("empty settling window")
    outside = np.nonzero(window & (np.abs(value - reference) > band))[0]
    return 0.0 if outside.size == 0 else float(time[outside[-1]] - start)


def crossing(time, value, level, after, rising):
    mask = (time > after) & ((value > level) if rising else (value < level))
    index = np.nonzero(mask)[0]
    if index.size == 0:
        raise ValueError("no crossing found")
    return float(time[index[0]])


def run_deck(corner, workdir):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    for path in (KIT / "sky130.lib.spice", STDCELLS, CELL, DECK):
        if not path.exists():
            raise FileNotFoundError(path)
    section, vdd, temp, passives = CORNERS[corner]
    devices = booster_devices(CELL.read_text())
    internal = sorted({deck_node(n) for device in devices for n in device[1:] if deck_node(n).startswith("xboost.")})
    out = workdir / f"boost_{corner}.dat"
    text = DECK.read_text()
    for key, value in {
        "@CORNER@": section, "@PASSIVES@": passives_lines(passives), "@CELLS@": str(ROOT / "cells"),
        "@TEMP@": str(temp), "@VDD@": str(vdd), "@OUT@": str(out),
        "@INTERNAL@": " ".join(f"v({n})" for n in internal),
    }.items():
        text = text.replace(key, value)
    deck = workdir / f"boost_{corner}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600, cwd=workdir)
    (workdir / f"boost_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed at {corner}, see {workdir}")
    columns = read_wrdata(out)
    triples = [(name, deck_node(d), deck_node(g), deck_node(s)) for name, d, g, s in devices]
    return {"vdd": vdd, "columns": columns, "triples": triples, "switches": SWITCHES}


@pytest.fixture(scope="module", params=selected_corners(CORNERS))
def result(request, tmp_path_factory):
    return run_deck(request.param, tmp_path_factory.mktemp(f"boost_{request.param}"))


def cycles(result):
    columns = result["columns"]
    time, clamp = columns["time"], columns["v(clamp)"]
    half = result["vdd"] / 2
    edges = []
    for rise_ns, _ in CLAMP_EDGES_NS:
        rise = crossing(time, clamp, half, (rise_ns - 1) * 1e-9, True)
        fall = crossing(time, clamp, half, rise + 1e-9, False)
        edges.append((rise, fall))
    return edges


def plateau(result, fall):
    columns = result["columns"]
    time = columns["time"]
    window = (time > fall - 1.5e-9) & (time < fall - 0.5e-9)
    return float(np.mean(columns["v(gate)"][window] - columns["v(vref)"][window]))


# EXTRACTOR CHECKS

def test_stress_extractor_known_answer():
    time = np.linspace(0, 1, 5)
    columns = {"time": time, "v(a)": np.array([0, 1, 2.5, 1, 0]), "v(b)": np.zeros(5), "v(c)": np.full(5, 1.2)}
    stress = gate_channel_stress(columns, [("Xone", "c", "a", "b"), ("Xtwo", "a", "c", "0")])
    assert stress[0] == (2.5, "Xone", "source")
    assert stress[1][1:] == ("Xtwo", "drain") and abs(stress[1][0] - 1.3) < 1e-12
    columns["v(d)"] = np.array([0, -0.05, 0, 0, 0])
    clipped = gate_channel_stress(columns, [("Xone", "c", "a", "b"), ("Xthree", "d", "c", "0")], clip=(1.8, {"a"}))
    assert clipped[0] == (2.5, "Xone", "source") and clipped[1] == (1.2, "Xthree", "source")
    assert gate_channel_stress(columns, [("Xone", "c", "a", "b")], clip=(1.8, set()))[0][0] == 1.8


def test_settle_extractor_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    value = 1.08 - 0.22 * np.exp(-time / 1e-9)
    expected = np.log(0.22 / 1e-3) * 1e-9
    assert abs(settle_time(time, value, 1.08, 0.0, 15e-9, 1e-3) - expected) < 5e-12
    assert settle_time(time, value, 1.08, 0.0, 15e-9, 1e-3) < settle_time(time, 1.08 - 0.44 * np.exp(-time / 1e-9), 1.08, 0.0, 15e-9, 1e-3)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(gate)\n" + "\n".join(f"{i}e-9 1.0" for i in range(20)) + "\n21e-9\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
    path.write_text("time v(gate)\n0 1\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_device_list_covers_cell():
    devices = booster_devices(CELL.read_text())
    names = {d[0] for d in devices}
    assert {"Xpass", "Xcharge", "Xbotlift", "Xcascode", "Xgatepre"} <= names
    assert len(names) == len(devices)


# BOOSTER

def test_gate_low_while_clamp_low(result):
    columns = result["columns"]
    time, gate, vref = columns["time"], columns["v(gate)"], columns["v(vref)"]
    (_, fall), (rise, _) = cycles(result)
    window = (time > fall + 4e-9) & (time < rise)
    assert np.max(np.abs(gate[window])) < 0.05
    assert np.max(gate[window] - vref[window]) < -0.3


def test_gate_reaches_boost_level(result):
    for _, fall in cycles(result):
        ratio = plateau(result, fall) / result["vdd"]
        assert 0.83 < ratio < 0.91, ratio


def test_boot_capacitor_recharges(result):
    (_, fall1), (_, fall2) = cycles(result)
    assert abs(plateau(result, fall1) - plateau(result, fall2)) < 0.01


def test_hold_nodes_settle_within_8ns(result):
    columns = result["columns"]
    time = columns["time"]
    for rise, fall in cycles(result):
        for hold in ("v(holdp)", "v(holdn)"):
            settle = settle_time(time, columns[hold], columns["v(vref)"], rise, fall, SETTLE_BAND)
            print(f"{hold} settles in {settle * 1e9:.2f} ns")
            assert settle * 1e9 < SETTLE_LIMIT_NS


def test_switch_resistance(result):
    columns = result["columns"]
    time = columns["time"]
    for _, fall in cycles(result):
        window = (time > fall - 1.5e-9) & (time < fall - 0.5e-9)
        resistance = 1e-3 / np.mean(np.abs(columns["i(vrondrain)"][window]))
        print(f"clamp switch on-resistance {resistance:.0f} Ohm")
        assert resistance < RON_LIMIT


def test_no_leakage_onto_hold_nodes(result):
    columns = result["columns"]
    time = columns["time"]
    start, stop = np.argmin(np.abs(time - 92e-9)), np.argmin(np.abs(time - 104e-9))
    for hold in ("v(holdp)", "v(holdn)"):
        assert abs(columns[hold][stop] - columns[hold][start]) < 1e-4


def test_gate_released_before_next_window(result):
    columns = result["columns"]
    time = columns["time"]
    for _, fall in cycles(result):
        low = crossing(time, columns["v(gate)"], 0.05, fall, False)
        assert low - fall < 4e-9


def test_stress_without_edge_overshoot(result):
    # The stress that the circuit is designed to: nodes clipped to the rails,
    # except the gate line and the top plate, which are boosted.
    boosted = {"gate", "xboost.top"}
    stress = gate_channel_stress(result["columns"], result["triples"] + result["switches"], clip=(result["vdd"], boosted))
    print("largest without edge overshoot:", stress[:3])
    assert stress[0][0] <= STRESS_LIMIT


def test_supply_current(result):
    columns = result["columns"]
    time = columns["time"]
    (rise, _), (rise2, _) = cycles(result)
    window = (time >= rise) & (time <= rise2)
    current = -np.trapezoid(columns["i(vdda)"][window], time[window]) / (rise2 - rise)
    charge = -np.trapezoid(columns["i(vrefsrc)"][window], time[window])
    print(f"VDDA {1e6 * current:.2f} uA at 10 MS/s, VREF {1e12 * charge:.3f} pC per cycle")
    assert 0 < current < 11e-6


def test_stress_of_every_device(result):
    stress = gate_channel_stress(result["columns"], result["triples"] + result["switches"])
    print("largest:", stress[:3])
    assert stress[0][0] <= STRESS_LIMIT
