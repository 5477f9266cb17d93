import pytest

# HOLDP: 100 + 10 + 5 = 115 fF in all, HOLDN: 99 + 10.1 + 5 = 114.1 fF
CORE = """\
* camis_core, extracted by Magic
.subckt camis_core HOLDP HOLDN VREF VSSA
X0 HOLDP VSSA sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
Cw0 HOLDP VSSA {holdp_ground}
Cw1 HOLDN VSSA {holdn_ground}
Cw2 HOLDP VREF {holdp_vref}
Cw3 VREF HOLDN {holdn_vref}
Cw4 HOLDN HOLDP 5e-15
Cw5 VREF VSSA 3f
.ends camis_core
"""
EQUAL = dict(holdp_ground="1e-13", holdn_ground="99f", holdp_vref="10f", holdn_vref="0.0101p")
GROUND_PCT = 0.9 / 114.55 * 100
VREF_PCT = 0.1 / 10.05 * 100

# Another cell's capacitors on nets of the same names do not count.
TRIM = """\
.subckt camis_trim HOLDP HOLDN VREF VSSA
C1 HOLDP VSSA 1p
C2 HOLDN VREF 1p
.ends camis_trim
"""


@pytest.fixture
def write_netlist(tmp_path):
    def write(text, name="cells.spice"):
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


# KNOWN ANSWERS

def test_known_netlist(run_module, write_netlist):
    run = run_module("camis.wiring", write_netlist(CORE.format(**EQUAL)))
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert figures["hold_ground_mismatch_pct"] == pytest.approx(GROUND_PCT, rel=1e-4)
    assert figures["hold_vref_mismatch_pct"] == pytest.approx(VREF_PCT, rel=1e-4)
    assert figures["holdp_ground_ff"] == pytest.approx(115)
    assert figures["holdn_ground_ff"] == pytest.approx(114.1)
    assert figures["holdp_vref_ff"] == pytest.approx(10)
    assert figures["holdn_vref_ff"] == pytest.approx(10.1)


def test_either_order(run_module, write_netlist):
    swapped = dict(holdp_ground="99f", holdn_ground="100f", holdp_vref="10.1f", holdn_vref="10f")
    figures = run_module("camis.wiring", write_netlist(CORE.format(**swapped))).figures
    assert figures["hold_ground_mismatch_pct"] == pytest.approx(GROUND_PCT, rel=1e-4)
    assert figures["hold_vref_mismatch_pct"] == pytest.approx(VREF_PCT, rel=1e-4)
    assert figures["holdp_ground_ff"] == pytest.approx(114.1)


def test_equal_nodes(run_module, write_netlist):
    equal = dict(holdp_ground="100f", holdn_ground="100f", holdp_vref="10f", holdn_vref="10f")
    figures = run_module("camis.wiring", write_netlist(CORE.format(**equal))).figures
    assert figures["hold_ground_mismatch_pct"] == 0
    assert figures["hold_vref_mismatch_pct"] == 0


def test_other_cells_ignored(run_module, write_netlist):
    figures = run_module("camis.wiring", write_netlist(TRIM + CORE.format(**EQUAL))).figures
    assert figures["hold_ground_mismatch_pct"] == pytest.approx(GROUND_PCT, rel=1e-4)


def test_netlist_from_environment(run_module, write_netlist):
    path = write_netlist(CORE.format(**EQUAL))
    run = run_module("camis.wiring", environment={"SIGNOFF_NETLIST": str(path)})
    assert run.figures["hold_vref_mismatch_pct"] == pytest.approx(VREF_PCT, rel=1e-4)


# FAILURES

def test_missing_netlist(run_module, tmp_path):
    run_module("camis.wiring", tmp_path / "absent.spice").assert_error("absent.spice")


def test_no_netlist_given(run_module):
    run_module("camis.wiring").assert_error("SIGNOFF_NETLIST is not set")


def test_garbled_value(run_module, write_netlist):
    garbled = dict(EQUAL, holdn_vref="ten")
    run_module("camis.wiring", write_netlist(CORE.format(**garbled))).assert_error("cw3", "'ten'")


def test_capacitor_without_value(run_module, write_netlist):
    text = CORE.format(**EQUAL).replace("Cw5 VREF VSSA 3f", "Cw5 VREF VSSA")
    run_module("camis.wiring", write_netlist(text)).assert_error("cw5")


def test_negative_value(run_module, write_netlist):
    negative = dict(EQUAL, holdp_ground="-1e-13")
    run_module("camis.wiring", write_netlist(CORE.format(**negative))).assert_error("cw0")


def test_no_core(run_module, write_netlist):
    run_module("camis.wiring", write_netlist(TRIM)).assert_error("no subcircuit camis_core")


def test_core_without_end(run_module, write_netlist):
    text = CORE.format(**EQUAL).replace(".ends camis_core\n", "")
    run_module("camis.wiring", write_netlist(text)).assert_error("has no .ends")


def test_node_without_capacitors(run_module, write_netlist):
    lines = [line for line in CORE.format(**EQUAL).splitlines() if "HOLDN" not in line.split()[1:3]]
    run_module("camis.wiring", write_netlist("\n".join(lines) + "\n")).assert_error("HOLDN carries no capacitor")


def test_node_without_reference(run_module, write_netlist):
    text = CORE.format(**EQUAL).replace("Cw2 HOLDP VREF 10f", "Cw2 HOLDP VSSA 10f")
    run_module("camis.wiring", write_netlist(text)).assert_error("HOLDP has no capacitor to VREF")
