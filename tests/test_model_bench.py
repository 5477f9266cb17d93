import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from camis import MeasurementError
from camis import model

ROOT = Path(__file__).resolve().parents[1]
SPECIFICATION = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(model_bench)

# BLOCK LOGS
# 40 uS, 2 pF, 40 ns less 1% at the close, a follower of 0.95: the model's gain is
# 0.95 * 0.8 * 0.99 = 0.7524. The windowed levels hold no cubic unless a case
# writes its own.


def logs(transistor_gain=0.7524, skip=None):
    currents = "\n".join(f"current {index} {40e-6 * level:.9e} {40e-6 * level:.9e}"
                         for index, level in enumerate(model.TRANSFER_LEVELS))
    texts = {
        "window": currents + "\nhold_capacitance_ff = 2000\ntrim_lsb_na = 100\n",
        "levels": "",
        "phases": "window_ns = 40\n",
        "close": "close_loss = 0.01\n",
        "follower": "follower_gain = 0.95\nfollower_noise_uv = 100\n",
        "noise": "",
        "whole": f"transistor_gain = {transistor_gain}\npedestal_mv = -2\ndroop_share = 0.0\n",
    }
    if skip:
        name, figure = skip
        texts[name] = "\n".join(line for line in texts[name].splitlines() if not line.startswith(figure))
    return texts


def cubic_transfer(gain, cubic):
    return lambda vin: gain * (vin + cubic * vin ** 3)


def cubic_inl(cubic):
    # 11 levels of 80 mV: the fitted slope is 1 + 0.11392 a3 and the largest
    # residual sits at the ends, 0.018432 |a3|
    return 0.018432 * abs(cubic) / ((1 + 0.11392 * cubic) * 0.8) * 100


@pytest.fixture
def folder(tmp_path, write_raw, write_window_levels):
    frequency = np.geomspace(1e3, 1e11, 400)
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, 2e-12)},
              plotname="Noise Spectral Density Curves")
    return write_window_levels(tmp_path, cubic_transfer(0.792, 0.0), cubic_transfer(0.7524, 0.0))


def test_parameters_and_gain_from_block_logs(folder):
    parameters, transistor_gain = model_bench.build_parameters(logs(), folder, 27.0)
    assert parameters.transconductance == pytest.approx(40e-6, rel=1e-6)
    assert parameters.cubic == pytest.approx(0.0, abs=1e-6)
    assert parameters.window == pytest.approx(40e-9)
    assert parameters.hold_capacitance == pytest.approx(2e-12)
    assert parameters.close_loss == pytest.approx(0.01)
    # a white differential density of 4e-24 A^2/Hz is 2e-24 on each node
    assert parameters.current_noise == pytest.approx(2e-24, rel=5e-3)
    figures = model_bench.evaluate(parameters, transistor_gain)
    assert figures["gain"] == pytest.approx(0.7524, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["trim_step_mv"] == pytest.approx(1.9, rel=1e-6)
    assert figures["pedestal_mv"] == pytest.approx(-2.0)
    assert figures["model_inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["transistor_inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_cubic_and_inl_from_the_windowed_levels(folder, write_window_levels):
    # The same cubic on the hold nodes and on the array gives the same INL both ways.
    write_window_levels(folder, cubic_transfer(0.792, -0.2), cubic_transfer(0.7524, -0.2))
    parameters, transistors = model_bench.build_parameters(logs(), folder, 27.0)
    assert parameters.cubic == pytest.approx(-0.2, rel=1e-6)
    # the static transfer still gives the transconductance
    assert parameters.transconductance == pytest.approx(40e-6, rel=1e-6)
    assert transistors.inl_pct == pytest.approx(cubic_inl(-0.2), rel=1e-6)
    figures = model_bench.evaluate(parameters, transistors)
    assert figures["model_inl_pct"] == pytest.approx(0.471544, rel=1e-5)
    assert figures["transistor_inl_pct"] == pytest.approx(0.471544, rel=1e-5)
    assert figures["inl_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # +/-200 mV holds carry the cubic as 1 - 0.2 (0.2 V)^2
    assert figures["gain"] == pytest.approx(0.7524 * 0.992, rel=1e-6)


@pytest.mark.parametrize("array_cubic", [-0.3, -0.1, 0.2])
def test_transistor_inl_is_read_on_the_array(folder, write_window_levels, array_cubic):
    # The array's own cubic sets the transistors' INL, and the holds' the model's.
    write_window_levels(folder, cubic_transfer(0.792, -0.2), cubic_transfer(0.7524, array_cubic))
    parameters, transistors = model_bench.build_parameters(logs(), folder, 27.0)
    figures = model_bench.evaluate(parameters, transistors)
    assert figures["model_inl_pct"] == pytest.approx(cubic_inl(-0.2), rel=1e-6)
    assert figures["transistor_inl_pct"] == pytest.approx(cubic_inl(array_cubic), rel=1e-6)
    assert figures["inl_error_pct"] == pytest.approx(abs(cubic_inl(array_cubic) - cubic_inl(-0.2)), rel=1e-5)


def test_inl_error_of_known_cubics(folder, write_window_levels):
    # a3 = -0.2 on the holds and -0.3 on the array: 0.4715% against 0.7157%
    write_window_levels(folder, cubic_transfer(0.792, -0.2), cubic_transfer(0.7524, -0.3))
    figures = model_bench.evaluate(*model_bench.build_parameters(logs(), folder, 27.0))
    assert figures["transistor_inl_pct"] == pytest.approx(0.715658, rel=1e-5)
    assert figures["inl_error_pct"] == pytest.approx(0.244115, rel=1e-4)


def test_halved_transistor_gain_is_a_large_error(folder):
    parameters, transistor_gain = model_bench.build_parameters(logs(transistor_gain=0.3762), folder, 27.0)
    assert model_bench.evaluate(parameters, transistor_gain)["gain_error_pct"] == pytest.approx(100.0, rel=1e-4)


@pytest.mark.parametrize("skip", [("phases", "window_ns"), ("close", "close_loss"), ("whole", "transistor_gain"),
                                  ("window", "current 5")])
def test_missing_block_figure_fails(folder, skip):
    with pytest.raises(MeasurementError):
        model_bench.build_parameters(logs(skip=skip), folder, 27.0)


def test_missing_noise_record_fails(folder):
    (folder / "noise.raw").unlink()
    with pytest.raises((OSError, ValueError)):
        model_bench.build_parameters(logs(), folder, 27.0)


def test_missing_window_level_fails(folder):
    (folder / "inl_07.raw").unlink()
    with pytest.raises(MeasurementError, match="inl_07.raw"):
        model_bench.build_parameters(logs(), folder, 27.0)


def test_fewer_window_levels_fail(folder, write_window_levels):
    (folder / "inl_10.raw").unlink()
    write_window_levels(folder, cubic_transfer(0.792, -0.2), cubic_transfer(0.7524, -0.2),
                        levels=model.TRANSFER_LEVELS[:10])
    with pytest.raises(MeasurementError, match="missing inl_10.raw"):
        model_bench.build_parameters(logs(), folder, 27.0)


@pytest.mark.parametrize("hold, array, fragment", [
    (lambda vin: math.nan if vin > 0.35 else vin, lambda vin: vin, r"inl_10.raw: v\(xdut.holdp\) holds values that"),
    (lambda vin: vin, lambda vin: math.inf if vin < -0.35 else vin, r"inl_00.raw: v\(array_outp\) holds values that"),
])
def test_garbled_window_level_fails(folder, write_window_levels, hold, array, fragment):
    write_window_levels(folder, hold, array)
    with pytest.raises(MeasurementError, match=fragment):
        model_bench.build_parameters(logs(), folder, 27.0)


def test_extra_window_level_fails(folder, write_window_levels):
    (folder / "inl_11.raw").write_bytes((folder / "inl_10.raw").read_bytes())
    with pytest.raises(MeasurementError, match="inl_11.raw beyond the 11 input levels"):
        model_bench.build_parameters(logs(), folder, 27.0)


def test_project_includes_are_inlined():
    lines = model_bench.expand(ROOT / "benches" / "model_whole.sp")
    assert not [line for line in lines if line.lower().startswith(".include")]
    assert any(line.lower().startswith(".subckt camis ") for line in lines)


def test_standard_cell_missing_from_the_kit_fails():
    with pytest.raises(MeasurementError, match="nokit_cell"):
        model_bench.kit_cells({"sky130_fd_sc_hd__nokit_cell"}, set())


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
