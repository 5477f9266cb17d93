import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from camis import ArgumentParser, MeasurementError, fail, print_figures, run_record
from camis.rawfile import read_vectors

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SPECTRUM = "onoise_spectrum"

# INTEGRATION GRID
# The grid is the union of a logarithmic grid, which resolves the low-frequency
# density (1/f) where |H|^2 is flat, and a linear grid of 32 points per sinc lobe
# (lobes are 1/T wide), which resolves every null up to the last frequency given.
# The trapezoid rule on it is within 0.1% of S T / 2 for a white density.
POINTS_PER_DECADE = 100
POINTS_PER_LOBE = 32
LARGEST_GRID = 20_000_000

# BAND
# For a white density the part of S T / 2 that lies below f is about 2 f T, and the
# part above f about 1 / (pi^2 f T), so a sweep from 1e-3 / T to 100 / T misses at
# most 0.3% of the variance. A shorter sweep would read low and must not pass.
LOWEST_BAND_SHARE = 1e-3
HIGHEST_BAND_MULTIPLE = 100


@dataclass
class Noise:
    noise_uv: float
    window_uv: float
    ktc_uv: float


def window_transfer(frequency, window):
    # numpy's sinc(x) is sin(pi x) / (pi x)
    return window**2 * np.sinc(frequency * window) ** 2


def trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def integration_grid(low, high, window):
    lobes = (high - low) * window
    if lobes * POINTS_PER_LOBE > LARGEST_GRID:
        raise MeasurementError(
            f"a {window:g} s window over {low:g} to {high:g} Hz spans {lobes:.3g} sinc lobes, "
            "too many to resolve")
    decades = math.log10(high / low)
    logarithmic = np.geomspace(low, high, max(2, math.ceil(decades * POINTS_PER_DECADE) + 1))
    linear = np.linspace(low, high, max(2, math.ceil(lobes * POINTS_PER_LOBE) + 1))
    return np.union1d(logarithmic, linear)


def charge_variance(frequency, density, window):
    # density S in A^2/Hz, one-sided, interpolated as a power law between the points given
    grid = integration_grid(frequency[0], frequency[-1], window)
    interpolated = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return trapezoid(interpolated * window_transfer(grid, window), grid)


def check_spectrum(path, frequency, spectrum):
    if frequency.size < 2:
        raise MeasurementError(f"{path}: the spectrum holds {frequency.size} points")
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError(f"{path}: frequency is not positive and rising")
    bad = ~(np.isfinite(spectrum) & (spectrum > 0))
    if np.any(bad):
        raise MeasurementError(
            f"{path}: {SPECTRUM} is not a positive number at {frequency[bad][0]:.4g} Hz")


def check_band(frequency, window):
    lowest = LOWEST_BAND_SHARE / window
    highest = HIGHEST_BAND_MULTIPLE / window
    if frequency[0] > lowest or frequency[-1] < highest:
        raise MeasurementError(
            f"the sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, but a {window:g} s "
            f"window needs {lowest:.4g} Hz or lower and {highest:.4g} Hz or higher")


def estimate(frequency, spectrum, window, cap, celsius):
    if window <= 0 or cap <= 0:
        raise MeasurementError("the window and the capacitance must be positive")
    check_band(frequency, window)
    kelvin = celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasurementError(f"{celsius} C is below absolute zero")
    window_variance = charge_variance(frequency, spectrum**2, window) / cap**2
    ktc_variance = 2 * BOLTZMANN * kelvin / cap
    return Noise(math.sqrt(window_variance + ktc_variance) * 1e6,
                 math.sqrt(window_variance) * 1e6,
                 math.sqrt(ktc_variance) * 1e6)


def measure(path, window, cap, celsius):
    path = Path(path)
    frequency, spectrum = read_vectors(path, ("frequency", SPECTRUM))
    if np.iscomplexobj(spectrum):
        spectrum = np.abs(spectrum)
    check_spectrum(path, frequency, spectrum)
    return estimate(frequency, spectrum, window, cap, celsius)


def main(arguments=None):
    parser = ArgumentParser(prog="python3 -m camis.noise")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--window", type=float, required=True, help="integration window, s")
    parser.add_argument("--cap", type=float, required=True, help="hold capacitance, F")
    parser.add_argument("--temp", type=float, help="Celsius (default $SIGNOFF_TEMP)")
    arguments = parser.parse_args(arguments)
    try:
        raw = run_record(arguments.raw, "noise.raw")
    except MeasurementError as error:
        return fail(error)
    celsius = arguments.temp
    if celsius is None:
        if not os.environ.get("SIGNOFF_TEMP"):
            return fail("no --temp given and SIGNOFF_TEMP is not set")
        try:
            celsius = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            return fail(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']} is not a temperature")
    try:
        result = measure(raw, arguments.window, arguments.cap, celsius)
    except (OSError, ValueError) as error:
        return fail(error)
    return print_figures({
        "noise_uv": result.noise_uv,
        "window_uv": result.window_uv,
        "ktc_uv": result.ktc_uv,
    })


if __name__ == "__main__":
    sys.exit(main())
