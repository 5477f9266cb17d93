import math

import numpy as np
import pytest

from camis import noise

BOLTZMANN = 1.380649e-23
WINDOW = 40e-9
CAP = 2e-12
# 10 points per decade from 100 Hz to 20 GHz, as .noise dec 10 100 20g gives them
FREQUENCY = 10 ** (2 + np.arange(84) / 10)
WHITE = 8e-24


def flicker_variance(coefficient, low, window):
    # a/f through T^2 sinc^2 gives a T^2 (ln(1 / (pi f1 T)) + 3/2 - gamma - ln 2) for f1 T << 1
    return coefficient * window**2 * (
        -math.log(math.pi * low * window) + 1.5 - np.euler_gamma - math.log(2))


@pytest.fixture
def write_spectrum(tmp_path, write_raw):
    def write(density, binary=True, frequency=FREQUENCY):
        vectors = {"frequency": frequency, "onoise_spectrum": np.sqrt(density)}
        return write_raw(tmp_path / "noise.raw", vectors, binary, "Noise Spectral Density Curves")
    return write


# KNOWN ANSWERS

@pytest.mark.parametrize("window", [WINDOW, 13e-9, 200e-9])
def test_white_density(window):
    variance = noise.charge_variance(FREQUENCY, np.full(FREQUENCY.size, WHITE), window)
    assert variance == pytest.approx(WHITE * window / 2, rel=2e-3)


def test_flicker_and_white():
    # 1.25 MHz corner, flicker about equal to white
    flicker = 1e-17
    variance = noise.charge_variance(FREQUENCY, flicker / FREQUENCY + WHITE, WINDOW)
    flicker_part = flicker_variance(flicker, FREQUENCY[0], WINDOW)
    assert 0.5 < flicker_part / (WHITE * WINDOW / 2) < 2
    assert variance == pytest.approx(flicker_part + WHITE * WINDOW / 2, rel=0.01)


def test_flicker_alone():
    variance = noise.charge_variance(FREQUENCY, 1e-17 / FREQUENCY, WINDOW)
    assert variance == pytest.approx(flicker_variance(1e-17, FREQUENCY[0], WINDOW), rel=0.01)


@pytest.mark.parametrize("celsius, expected_uv", [(27, 64.374), (-40, 56.73), (85, 70.34)])
def test_ktc(celsius, expected_uv):
    result = noise.estimate(FREQUENCY, np.full(FREQUENCY.size, 1e-30), WINDOW, CAP, celsius)
    assert result.ktc_uv == pytest.approx(expected_uv, rel=1e-3)
    assert result.ktc_uv == pytest.approx(math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / CAP) * 1e6)


def test_total(write_spectrum):
    result = noise.measure(write_spectrum(np.full(FREQUENCY.size, WHITE)), WINDOW, CAP, 27)
    # S T / 2 / C^2 gives 200 uV, kT/C 64.4 uV
    assert result.window_uv == pytest.approx(200, rel=2e-3)
    assert result.noise_uv == pytest.approx(math.hypot(result.window_uv, result.ktc_uv), rel=1e-9)


def test_resistors_in_ngspice(ngspice, tmp_path):
    folder = ngspice("noise_resistor.sp", tmp_path)
    result = noise.measure(folder / "noise.raw", WINDOW, CAP, 27)
    kelvin = 27 + 273.15
    # two 10 kOhm resistors give S = 8 k T / R, 128.7 uV through the window
    expected = math.sqrt(8 * BOLTZMANN * kelvin / 10e3 * WINDOW / 2) / CAP * 1e6
    assert result.window_uv == pytest.approx(expected, rel=2e-3)


# BAD SPECTRA

def test_missing_vector(tmp_path, write_raw):
    path = write_raw(tmp_path / "noise.raw", {"frequency": FREQUENCY, "inoise_spectrum": FREQUENCY})
    with pytest.raises(ValueError, match="noise.raw: no vector onoise_spectrum"):
        noise.measure(path, WINDOW, CAP, 27)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_spectrum(write_spectrum, binary):
    path = write_spectrum(np.full(FREQUENCY.size, WHITE), binary)
    content = path.read_bytes()
    for length in (0, 60, len(content) // 2, len(content) - 3):
        path.write_bytes(content[:length])
        with pytest.raises(ValueError, match="noise.raw: "):
            noise.measure(path, WINDOW, CAP, 27)


def test_density_not_a_number(write_spectrum):
    density = np.full(FREQUENCY.size, WHITE)
    density[50] = np.nan
    with pytest.raises(ValueError, match="onoise_spectrum is not a positive number at 1e\\+07 Hz"):
        noise.measure(write_spectrum(density), WINDOW, CAP, 27)


def test_frequency_not_rising(write_spectrum):
    with pytest.raises(ValueError, match="frequency is not positive and rising"):
        noise.measure(write_spectrum(np.full(5, WHITE), frequency=np.array([1e3, 1e4, 1e4, 1e5, 1e6])),
                      WINDOW, CAP, 27)


# COMMAND LINE

def test_command_line(write_spectrum, run_module):
    path = write_spectrum(np.full(FREQUENCY.size, WHITE))
    run = run_module("camis.noise", "--window", WINDOW, "--cap", CAP,
                     environment={"SIGNOFF_DIR": str(path.parent), "SIGNOFF_TEMP": "-40"})
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert list(figures) == ["noise_uv", "window_uv", "ktc_uv"]
    assert figures["ktc_uv"] == pytest.approx(56.73, rel=1e-3)
    assert figures["window_uv"] == pytest.approx(200, rel=2e-3)
    run = run_module("camis.noise", path, "--window", WINDOW, "--cap", CAP, "--temp", "27",
                     environment={"SIGNOFF_TEMP": "-40"})
    assert run.figures["ktc_uv"] == pytest.approx(64.374, rel=1e-3)


def test_command_line_errors(write_spectrum, run_module, tmp_path):
    path = write_spectrum(np.full(FREQUENCY.size, WHITE))
    run_module("camis.noise", path, "--window", WINDOW, "--cap", CAP).assert_error(
        "no --temp given and SIGNOFF_TEMP is not set")
    run_module("camis.noise", "--window", WINDOW, "--cap", CAP, "--temp", 27).assert_error(
        "SIGNOFF_DIR is not set")
    run_module("camis.noise", path, "--cap", CAP, "--temp", 27).assert_error("--window")
    run_module("camis.noise", path, "--window", WINDOW, "--cap", 0, "--temp", 27).assert_error(
        "must be positive")
    run_module("camis.noise", tmp_path / "absent.raw", "--window", WINDOW, "--cap", CAP,
               "--temp", 27).assert_error("absent.raw: No such file")


@pytest.mark.parametrize("low, high", [(100, 1e6), (100, 2e9), (1e6, 20e9)])
def test_sweep_short_of_the_window_band_fails(write_spectrum, low, high):
    # a white density swept only to 1 MHz would read 57 uV of its 200 uV
    keep = (FREQUENCY >= low * 0.999) & (FREQUENCY <= high * 1.001)
    path = write_spectrum(np.full(keep.sum(), WHITE), frequency=FREQUENCY[keep])
    with pytest.raises(ValueError, match=r"needs 2.5e\+04 Hz or lower and 2.5e\+09 Hz or higher"):
        noise.measure(path, WINDOW, CAP, 27)


def test_band_follows_the_window(write_spectrum):
    keep = FREQUENCY <= 1.001e9
    path = write_spectrum(np.full(keep.sum(), WHITE), frequency=FREQUENCY[keep])
    assert noise.measure(path, 100e-9, CAP, 27).window_uv == pytest.approx(
        math.sqrt(WHITE * 100e-9 / 2) / CAP * 1e6, rel=5e-3)
    with pytest.raises(ValueError, match="needs"):
        noise.measure(path, WINDOW, CAP, 27)
