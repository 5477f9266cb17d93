import math
import re
from dataclasses import dataclass, fields

import numpy as np

from camis import MeasurementError
from camis.noise import BOLTZMANN, ZERO_CELSIUS

# TONE RECORD
# 787 is odd, so the tone falls on one bin of the 4096-point record and every
# sample sees a different phase. 787 / 4096 of 10 MS/s is 1.921 MHz.
SAMPLE_RATE = 10e6
RECORD = 4096
TONE_BIN = 787
INPUT_FULL_SCALE = 0.8
TONE_LEVEL_DB = -1.0


@dataclass(frozen=True)
class Parameters:
    transconductance: float  # S, net differential hold current per differential input volt
    cubic: float  # 1/V^2, third-order term of the transconductance
    window: float  # s
    hold_capacitance: float  # F, each hold node with its parasitics
    pedestal: float  # V, differential output at zero input
    droop: float  # share of the held differential lost over the hold
    current_noise: float  # A^2/Hz, one-sided white density on each hold node
    follower_noise: float  # V rms on each output, follower and SAR sampling
    temperature: float  # C


@dataclass(frozen=True)
class NoiseBreakdown:
    clamp_ktc: float  # V rms, differential
    window: float
    follower: float

    @property
    def total(self):
        return math.sqrt(self.clamp_ktc ** 2 + self.window ** 2 + self.follower ** 2)


# TRANSFER

def charge_gain(parameters):
    return parameters.transconductance * parameters.window / parameters.hold_capacitance


def window_average(amplitude, frequency, window):
    # The window integrates, so a tone reaches the hold scaled by sinc(f T).
    argument = math.pi * frequency * window
    return amplitude * (math.sin(argument) / argument if argument else 1.0)


def held_output(parameters, average_input):
    # Output at the end of the hold, for the window's average differential input
    u = np.asarray(average_input, dtype=float)
    charge = charge_gain(parameters) * (u + parameters.cubic * u ** 3)
    return (charge + parameters.pedestal) * (1 - parameters.droop)


def cubic_inl_pct(cubic, full_scale=INPUT_FULL_SCALE, levels=11):
    # INL of u + a3 u^3 over 11 levels, as the inl bench defines it
    u = np.linspace(-full_scale / 2, full_scale / 2, levels)
    y = u + cubic * u ** 3
    slope, offset = np.polyfit(u, y, 1)
    return float(np.max(np.abs(y - slope * u - offset)) / (abs(slope) * full_scale) * 100)


# NOISE

def noise_breakdown(parameters):
    # Each clamp leaves kT/C on both hold nodes, and a white current density S on each
    # node gives a differential variance of S T / C^2 over the window.
    kelvin = parameters.temperature + ZERO_CELSIUS
    capacitance = parameters.hold_capacitance
    clamp = math.sqrt(2 * BOLTZMANN * kelvin / capacitance)
    window = math.sqrt(parameters.current_noise * parameters.window) / capacitance
    follower = math.sqrt(2) * parameters.follower_noise
    return NoiseBreakdown(clamp, window, follower)


# TONE

@dataclass(frozen=True)
class Tone:
    frequency: float
    input_amplitude: float
    samples: np.ndarray


def tone_record(parameters, seed, record=RECORD, tone_bin=TONE_BIN, level_db=TONE_LEVEL_DB,
                noise=True):
    frequency = tone_bin * SAMPLE_RATE / record
    amplitude = 10 ** (level_db / 20) * INPUT_FULL_SCALE / 2
    start = np.arange(record) / SAMPLE_RATE
    centre = start + parameters.window / 2
    average = window_average(amplitude, frequency, parameters.window) * np.sin(2 * math.pi * frequency * centre)
    samples = held_output(parameters, average)
    if noise:
        generator = np.random.default_rng(seed)
        samples = samples + generator.normal(0.0, noise_breakdown(parameters).total, record)
    return Tone(frequency, amplitude, samples)


def sndr_db(samples, tone_bin):
    # Coherent record, no window. DC is left out as pedestal, not error.
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float))) ** 2
    if not 0 < tone_bin < spectrum.size - 1:
        raise MeasurementError(f"tone bin {tone_bin} is outside the record")
    signal = spectrum[tone_bin]
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    # An ideal record leaves only rounding, so the error is floored 300 dB down
    error = max(spectrum[1:].sum() - signal, signal * 1e-30)
    return 10 * math.log10(signal / error)


def gain_error_pct(model_gain, transistor_gain):
    if not (math.isfinite(model_gain) and math.isfinite(transistor_gain)) or transistor_gain == 0:
        raise MeasurementError(f"gains {model_gain} and {transistor_gain} cannot be compared")
    return abs(model_gain / transistor_gain - 1) * 100


def worst(figures, larger_is_worse):
    # figures: {corner: value}; returns (corner, value)
    if not figures:
        raise MeasurementError("no corner results")
    pick = max if larger_is_worse else min
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]


# BLOCK RESULTS

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_block_figures(text, names, source):
    # "name = value" lines as ngspice prints them; every named figure once and finite
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasurementError(f"{source}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{source}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: missing {', '.join(missing)}")
    return found


def parameters_from(figures):
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    return Parameters(**{name: float(figures[name]) for name in names})
