import importlib.util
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
# 40 uS with no cubic, 2 pF, 40 ns less 1% at the close, a follower of 0.95: the
# model's gain is 0.95 * 0.8 * 0.99 = 0.7524.


def logs(transistor_gain=0.7524, skip=None):
    currents = "\n".join(f"current {index} {40e-6 * level:.9e} {40e-6 * level:.9e}"
                         for index, level in enumerate(model.TRANSFER_LEVELS))
    texts = {
        "window": currents + "\nhold_capacitance_ff = 2000\ntrim_lsb_na = 100\n",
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


@pytest.fixture
def folder(tmp_path, write_raw):
    frequency = np.geomspace(1e3, 1e11, 400)
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, 2e-12)},
              plotname="Noise Spectral Density Curves")
    return tmp_path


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


def test_halved_transistor_gain_is_a_large_error(folder):
    parameters, transistor_gain = model_bench.build_parameters(logs(transistor_gain=0.3762), folder, 27.0)
    assert model_bench.evaluate(parameters, transistor_gain)["gain_error_pct"] == pytest.approx(100.0, rel=1e-4)


@pytest.mark.parametrize("skip", [("phases", "window_ns"), ("close", "close_loss"), ("whole", "transistor_gain"),
                                  ("window", "current 5")])
def test_missing_block_figure_fails(folder, skip):
    with pytest.raises(MeasurementError):
        model_bench.build_parameters(logs(skip=skip), folder, 27.0)


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        model_bench.build_parameters(logs(), tmp_path, 27.0)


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
