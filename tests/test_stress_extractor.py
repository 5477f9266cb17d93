import numpy as np
import pytest

from camis import stress

STEP = 0.1e-9
TIME = np.arange(0, 100e-9 + STEP / 2, STEP)

TOP = """\
* camis
.subckt camis IN VREF VDDA VSSA
xboost clamp gate VREF VDDA VSSA camis_boost
xcore IN gate VREF holdp holdn VDDA VSSA camis_core
.ends camis
"""

# a capacitor, a continuation line, an inline comment and upper case on purpose
BOOSTER = """\
* camis_boost
.SUBCKT camis_boost CLAMP GATE VREF VDDA VSSA
Xinvp clampb CLAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ inverter
Xinvn clampb CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XPASS GATE pgate top top sky130_fd_pr__pfet_01v8 w=8
+ l=0.15
Xlift bot GATE VREF VSSA sky130_fd_pr__nfet_01v8_lvt w={2*2} l=0.15
.ENDS camis_boost
"""

# the input device is not checked, and would give 3 V if it were
CORE = """\
* camis_core
.subckt camis_core IN GATE VREF HOLDP HOLDN VDDA VSSA
xpair drain IN tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclamp_holdp HOLDP GATE VREF VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
xclamp_holdn HOLDN GATE VREF VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends camis_core
"""

FIXTURE = """\
* fixture
.include cells/camis.spice
vsupply vdda 0 1.8
xdut inp vref vdda 0 camis
.control
save all
.endc
"""

# Quiet levels: 0.9 V across both inverter devices and 0 V or 0.1 V elsewhere
QUIET = {
    "v(vdda)": 1.8,
    "v(vref)": 1.0,
    "v(inp)": 3.0,
    "v(xdut.clamp)": 0.9,
    "v(xdut.gate)": 1.0,
    "v(xdut.holdp)": 1.0,
    "v(xdut.holdn)": 1.1,
    "v(xdut.xboost.clampb)": 0.9,
    "v(xdut.xboost.pgate)": 1.0,
    "v(xdut.xboost.top)": 1.0,
    "v(xdut.xboost.bot)": 1.0,
    "v(xdut.xcore.drain)": 1.0,
    "v(xdut.xcore.tail)": 0.0,
}
QUIET_STRESS = 0.9
DEVICE_COUNT = 6


def triangle(at, height, width=2e-9):
    return np.interp(TIME, [at - width, at, at + width], [0, height, 0])


@pytest.fixture
def netlists(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "camis.spice").write_text(TOP)
    (cells / "camis_boost.spice").write_text(BOOSTER)
    (cells / "camis_core.spice").write_text(CORE)
    (tmp_path / "fixture.spice").write_text(FIXTURE)
    return tmp_path


@pytest.fixture
def write_record(netlists, write_raw):
    def write(bumps=None, binary=True, drop=(), name="clamp_nodes.raw"):
        vectors = {"time": TIME}
        for vector, level in QUIET.items():
            vectors[vector] = np.full_like(TIME, level)
        for vector, bump in (bumps or {}).items():
            vectors[vector] = vectors[vector] + bump
        for vector in drop:
            del vectors[vector]
        return write_raw(netlists / name, vectors, binary)
    return write


def measure(path):
    return stress.measure(path, path.parent / "cells", path.parent / "fixture.spice")


# NETLISTS

def test_devices_and_their_vectors(netlists):
    devices = {device.name: device for device in
               stress.devices(netlists / "cells", netlists / "fixture.spice")}
    assert list(devices) == ["xdut.xboost.xinvp", "xdut.xboost.xinvn", "xdut.xboost.xpass", "xdut.xboost.xlift",
                             "xdut.xcore.xclamp_holdp", "xdut.xcore.xclamp_holdn"]
    terminals = {name: (device.gate, device.source, device.drain)
                 for name, device in devices.items()}
    assert terminals["xdut.xboost.xinvp"] == ("v(xdut.clamp)", "v(vdda)", "v(xdut.xboost.clampb)")
    assert terminals["xdut.xboost.xinvn"] == ("v(xdut.clamp)", None, "v(xdut.xboost.clampb)")
    assert terminals["xdut.xboost.xpass"] == ("v(xdut.xboost.pgate)", "v(xdut.xboost.top)", "v(xdut.gate)")
    assert terminals["xdut.xboost.xlift"] == ("v(xdut.gate)", "v(vref)", "v(xdut.xboost.bot)")
    assert terminals["xdut.xcore.xclamp_holdn"] == ("v(xdut.gate)", "v(vref)", "v(xdut.holdn)")


def test_quiet_record(write_record):
    result = measure(write_record())
    assert result.stress_v == pytest.approx(QUIET_STRESS, abs=1e-12)
    assert result.device_count == DEVICE_COUNT
    assert result.device_stress_v["xdut.xcore.xclamp_holdn"] == pytest.approx(0.1, abs=1e-12)


# KNOWN ANSWERS

# Vg - Vs of the pass device reaches 1.7 V one way and 1.2 V the other way, so a
# swapped sign or a lost absolute value reads 1.2 V in one of the two cases.
@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_known_answer(write_record, sign, binary):
    top = sign * (triangle(30e-9, -1.7) + triangle(70e-9, 1.2))
    result = measure(write_record({"v(xdut.xboost.top)": top}, binary))
    assert result.stress_v == pytest.approx(1.7, abs=1e-9)
    assert result.device == "xdut.xboost.xpass"
    assert result.terminal == "source"
    assert result.time == pytest.approx(30e-9, abs=STEP / 10)


def test_ground_port_reads_zero(write_record):
    result = measure(write_record({"v(xdut.clamp)": triangle(40e-9, 1.05)}))
    # 1.95 V to ground for the NMOS, 0.15 V to its source for the PMOS
    assert result.stress_v == pytest.approx(1.95, abs=1e-9)
    assert result.device == "xdut.xboost.xinvn"
    assert result.terminal == "source"
    assert result.device_stress_v["xdut.xboost.xinvp"] == pytest.approx(1.05, abs=1e-9)


@pytest.mark.parametrize("larger", ["xdut.xboost.xlift", "xdut.xboost.xpass"])
def test_worst_device_either_order(write_record, larger):
    bot, top = (1.8, 1.5) if larger == "xdut.xboost.xlift" else (1.5, 1.8)
    result = measure(write_record({"v(xdut.xboost.bot)": triangle(20e-9, bot),
                                   "v(xdut.xboost.top)": triangle(60e-9, -top)}))
    assert result.device == larger
    assert result.stress_v == pytest.approx(1.8, abs=1e-9)
    assert result.time == pytest.approx(20e-9 if larger == "xdut.xboost.xlift" else 60e-9, abs=STEP / 10)
    assert result.device_stress_v["xdut.xboost.xlift"] == pytest.approx(bot, abs=1e-9)
    assert result.device_stress_v["xdut.xboost.xpass"] == pytest.approx(top, abs=1e-9)


@pytest.mark.parametrize("terminal", ["drain", "source"])
def test_drain_or_source(write_record, terminal):
    # gate at 2.5 V, one terminal at 0.3 V and the other at 1.0 V
    low = "v(xdut.gate)" if terminal == "drain" else "v(xdut.xboost.top)"
    result = measure(write_record({"v(xdut.xboost.pgate)": triangle(50e-9, 1.5),
                                   low: triangle(50e-9, -0.7)}))
    assert result.stress_v == pytest.approx(2.2, abs=1e-9)
    assert result.device == "xdut.xboost.xpass"
    assert result.terminal == terminal


# BAD RECORDS

def test_missing_vector(write_record):
    path = write_record(drop=["v(xdut.xboost.top)"])
    with pytest.raises(ValueError, match=r"clamp_nodes.raw: no vector v\(xdut.xboost.top\) "
                                         r"\(source of xdut.xboost.xpass\)"):
        measure(path)


def test_every_missing_vector_is_named(write_record):
    path = write_record(drop=["v(vdda)", "v(xdut.holdn)"])
    with pytest.raises(ValueError, match=r"v\(vdda\) \(source of xdut.xboost.xinvp\); "
                                         r"v\(xdut.holdn\) \(drain of xdut.xcore.xclamp_holdn\)"):
        measure(path)


def test_unchecked_device_needs_no_vector(write_record):
    result = measure(write_record(drop=["v(inp)", "v(xdut.xcore.drain)", "v(xdut.xcore.tail)"]))
    assert result.stress_v == pytest.approx(QUIET_STRESS, abs=1e-12)


def test_values_that_are_not_finite(write_record):
    bump = np.zeros_like(TIME)
    bump[500] = np.nan
    with pytest.raises(ValueError, match=r"v\(xdut.gate\) holds values that are not finite"):
        measure(write_record({"v(xdut.gate)": bump}))


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_record(write_record, binary):
    path = write_record(binary=binary)
    content = path.read_bytes()
    for length in (0, 150, len(content) // 3, len(content) - 5):
        path.write_bytes(content[:length])
        with pytest.raises(ValueError, match="clamp_nodes.raw: "):
            measure(path)


def test_garbled_record(write_record):
    path = write_record()
    content = path.read_bytes()
    path.write_bytes(content.replace(b"No. Points: 1001", b"No. Points: many"))
    with pytest.raises(ValueError, match="clamp_nodes.raw: 'No. Points: many' is not a whole number"):
        measure(path)
    path.write_bytes(bytes(range(256)) * 40)
    with pytest.raises(ValueError, match="clamp_nodes.raw: "):
        measure(path)


def test_record_without_time(netlists, write_raw):
    vectors = {"frequency": np.geomspace(1, 1e9, 10), "v(xdut.gate)": np.ones(10)}
    path = write_raw(netlists / "clamp_nodes.raw", vectors, plotname="AC Analysis")
    with pytest.raises(ValueError, match="no transient plot"):
        measure(path)


# BAD NETLISTS

def test_missing_clamp_switch(write_record):
    path = write_record()
    core = path.parent / "cells" / "camis_core.spice"
    core.write_text(CORE.replace("xclamp_holdn HOLDN", "xclamp_spare HOLDN"))
    with pytest.raises(ValueError, match="camis_core.spice: no instance xclamp_holdn in camis_core"):
        measure(path)


def test_instance_with_wrong_port_count(write_record):
    path = write_record()
    (path.parent / "cells" / "camis.spice").write_text(TOP.replace("clamp gate VREF", "clamp gate"))
    with pytest.raises(ValueError, match="xboost connects 4 nets to the 5 ports of camis_boost"):
        measure(path)


def test_fixture_without_the_ip(write_record):
    path = write_record()
    (path.parent / "fixture.spice").write_text(FIXTURE.replace("xdut", "* xdut"))
    with pytest.raises(ValueError, match="fixture.spice: no instance xdut in the bench"):
        measure(path)


def test_booster_without_mos(write_record):
    path = write_record()
    (path.parent / "cells" / "camis_boost.spice").write_text(
        "* camis_boost\n.subckt camis_boost CLAMP GATE VREF VDDA VSSA\n"
        "Xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14\n.ends camis_boost\n")
    with pytest.raises(ValueError, match="no MOS in camis_boost"):
        measure(path)


def test_unterminated_subcircuit(write_record):
    path = write_record()
    (path.parent / "cells" / "camis_boost.spice").write_text(BOOSTER.replace(".ENDS camis_boost", ""))
    with pytest.raises(ValueError, match="subcircuit camis_boost has no .ends"):
        measure(path)


# BLOCK BENCH
# The booster alone, with one clamp switch at the bench's top level

BLOCK_BENCH = """\
* block bench
vsupply vdda 0 1.8
xboost clamp gate vref vdda 0 camis_boost
xclampp holdp gate vref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
"""
BLOCK_CHECKED = ("xboost", "xclampp")
BLOCK_QUIET = {
    "v(vdda)": 1.8,
    "v(vref)": 1.0,
    "v(clamp)": 0.9,
    "v(gate)": 1.0,
    "v(holdp)": 1.0,
    "v(xboost.clampb)": 0.9,
    "v(xboost.pgate)": 1.0,
    "v(xboost.top)": 1.0,
    "v(xboost.bot)": 1.0,
}


@pytest.fixture
def block_record(netlists, write_raw):
    (netlists / "block.sp").write_text(BLOCK_BENCH)

    def write(bumps=None):
        vectors = {"time": TIME}
        for vector, level in BLOCK_QUIET.items():
            vectors[vector] = np.full_like(TIME, level)
        for vector, bump in (bumps or {}).items():
            vectors[vector] = vectors[vector] + bump
        return write_raw(netlists / "block.raw", vectors)
    return write


def measure_block(path, **options):
    return stress.measure(path, path.parent / "cells", path.parent / "block.sp", BLOCK_CHECKED, **options)


def test_block_devices(netlists):
    (netlists / "block.sp").write_text(BLOCK_BENCH)
    devices = {device.name: device for device in
               stress.devices(netlists / "cells", netlists / "block.sp", BLOCK_CHECKED)}
    assert list(devices) == ["xboost.xinvp", "xboost.xinvn", "xboost.xpass", "xboost.xlift", "xclampp"]
    assert (devices["xboost.xpass"].gate, devices["xboost.xpass"].source) == ("v(xboost.pgate)", "v(xboost.top)")
    assert (devices["xclampp"].gate, devices["xclampp"].source, devices["xclampp"].drain) == (
        "v(gate)", "v(vref)", "v(holdp)")


# An edge takes clampb to 2.9 V, 1.1 V over the supply, and holdp to -0.3 V, while
# the boosted top plate rises 1.6 V over the pass device's gate. Clipping leaves 0.9 V
# across the inverter, 1.0 V across the clamp switch and the whole 1.6 V of the top
# plate, which a top plate clipped to the supply would bring down to 0.8 V.
def test_clipped_known_answer(block_record):
    path = block_record({"v(xboost.clampb)": triangle(20e-9, 2.0),
                         "v(holdp)": triangle(40e-9, -1.3),
                         "v(xboost.top)": triangle(60e-9, 1.6)})
    plain = measure_block(path)
    assert plain.stress_v == pytest.approx(2.0, abs=1e-9)
    assert plain.clipped_v is None
    result = measure_block(path, boosted=["gate", "xboost.top"])
    assert result.stress_v == pytest.approx(2.0, abs=1e-9)
    assert result.clipped_v == pytest.approx(1.6, abs=1e-9)


def test_quiet_block_clipped(block_record):
    result = measure_block(block_record(), boosted=["gate", "xboost.top"])
    assert result.clipped_v == pytest.approx(0.9, abs=1e-12)


def test_boosted_net_outside_the_checked_devices(block_record):
    with pytest.raises(ValueError, match=r"boosted v\(nowhere\) is no terminal of a checked device"):
        measure_block(block_record(), boosted=["gate", "nowhere"])


def test_clipping_needs_its_supply(block_record):
    with pytest.raises(ValueError, match=r"no vector v\(vddx\) \(supply of the clipping\)"):
        measure_block(block_record(), boosted=["gate"], supply="vddx")


def test_path_through_a_mos(block_record):
    path = block_record()
    with pytest.raises(ValueError, match="xclampp in xclampp.xinner is a MOS, not a subcircuit"):
        stress.measure(path, path.parent / "cells", path.parent / "block.sp", ("xclampp.xinner",))


# COMMAND LINE

def command_line_figures(run):
    assert run.returncode == 0, run.stderr
    *figures, worst = run.stdout.splitlines()
    values = dict(line.split(" = ") for line in figures)
    assert list(values) == ["stress_v", "stress_device_count"]
    assert "=" not in worst
    return float(values["stress_v"]), int(values["stress_device_count"]), worst


def test_command_line(write_record, run_module):
    path = write_record({"v(xdut.xboost.top)": triangle(30e-9, -1.7)})
    options = ("--cells", path.parent / "cells", "--fixture", path.parent / "fixture.spice")
    run = run_module("camis.stress", *options, environment={"SIGNOFF_DIR": str(path.parent)})
    stress_v, count, worst = command_line_figures(run)
    assert stress_v == pytest.approx(1.7, abs=1e-5)
    assert count == DEVICE_COUNT
    assert worst == "worst device: xdut.xboost.xpass at 30.00 ns, gate to source"
    renamed = path.rename(path.parent / "other.raw")
    stress_v, _, _ = command_line_figures(run_module("camis.stress", renamed, *options))
    assert stress_v == pytest.approx(1.7, abs=1e-5)


def test_command_line_errors(write_record, run_module, tmp_path):
    run_module("camis.stress").assert_error("SIGNOFF_DIR is not set")
    options = ("--cells", tmp_path / "cells", "--fixture", tmp_path / "fixture.spice")
    run_module("camis.stress", *options, environment={"SIGNOFF_DIR": str(tmp_path)}).assert_error(
        "clamp_nodes.raw: No such file")
    path = write_record(drop=["v(xdut.xboost.bot)"])
    run_module("camis.stress", path, *options).assert_error(
        "no vector v(xdut.xboost.bot) (drain of xdut.xboost.xlift)")
    path.write_bytes(path.read_bytes()[:-100])
    run_module("camis.stress", path, *options).assert_error("(truncated)")
    run_module("camis.stress", path, "--cells", tmp_path / "nowhere").assert_error(
        "camis.spice: No such file")


def test_command_line_block_bench(block_record, run_module):
    path = block_record({"v(xboost.clampb)": triangle(20e-9, 2.0), "v(xboost.top)": triangle(60e-9, 1.6)})
    run = run_module("camis.stress", path, "--cells", path.parent / "cells", "--fixture", path.parent / "block.sp",
                     "--check", "xboost", "--check", "xclampp", "--boosted", "gate", "--boosted", "xboost.top")
    assert run.returncode == 0, run.stderr
    *figures, worst = run.stdout.splitlines()
    values = dict(line.split(" = ") for line in figures)
    assert list(values) == ["stress_v", "stress_device_count", "stress_clipped_v"]
    assert float(values["stress_v"]) == pytest.approx(2.0, abs=1e-5)
    assert float(values["stress_clipped_v"]) == pytest.approx(1.6, abs=1e-5)
    assert values["stress_device_count"] == "5"
    assert worst == "worst device: xboost.xinvp at 20.00 ns, gate to drain"
