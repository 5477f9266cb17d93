import math
import re
from dataclasses import dataclass, fields

import numpy as np

from camis import MeasurementError
from camis.noise import BOLTZMANN, ZERO_CELSIUS, charge_variance

# TRANSFER LEVELS
# The model window bench pins the hold nodes at 11 differential inputs across the
# input full scale, and the whole-IP run holds +/-200 mV.
TRANSFER_LEVELS = np.linspace(-0.4, 0.4, 11)
GAIN_INPUT = 0.2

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
    window: float  # s, between the crossings of the steering gates
    close_loss: float  # share of the held differential lost as the steering closes the window
    hold_capacitance: float  # F, each hold node with its parasitics
    follower_gain: float  # output differential per hold differential
    pedestal: float  # V, differential output at zero input
    droop: float  # share of the held differential lost over the hold
    trim_current: float  # A, net differential hold current of one trim step
    current_noise: float  # A^2/Hz, one-sided white density on each hold node
    follower_noise: float  # V rms differential at the output, follower and SAR sampling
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
    # hold differential per input volt
    integrated = parameters.transconductance * parameters.window / parameters.hold_capacitance
    return integrated * (1 - parameters.close_loss)


def gain(parameters):
    # output differential per input volt
    return charge_gain(parameters) * parameters.follower_gain


def trim_step(parameters):
    # output differential of one trim code
    return parameters.trim_current * parameters.window / parameters.hold_capacitance * parameters.follower_gain


def window_average(amplitude, frequency, window):
    # The window integrates, so a tone reaches the hold scaled by sinc(f T).
    argument = math.pi * frequency * window
    return amplitude * (math.sin(argument) / argument if argument else 1.0)


def held_output(parameters, average_input):
    # Output at the end of the hold, for the window's average differential input. The
    # pedestal is taken at the output at the end of the hold, so it has drooped already.
    u = np.asarray(average_input, dtype=float)
    signal = gain(parameters) * (u + parameters.cubic * u ** 3)
    return signal * (1 - parameters.droop) + parameters.pedestal


def cubic_inl_pct(cubic, full_scale=INPUT_FULL_SCALE, levels=11):
    # INL of u + a3 u^3 over 11 levels, as the inl bench defines it
    u = np.linspace(-full_scale / 2, full_scale / 2, levels)
    y = u + cubic * u ** 3
    slope, offset = np.polyfit(u, y, 1)
    return float(np.max(np.abs(y - slope * u - offset)) / (abs(slope) * full_scale) * 100)


# NOISE

def noise_breakdown(parameters):
    # At the output. Each clamp leaves kT/C on both hold nodes, and a white current
    # density S on each node gives a differential variance of S T / C^2 over the window.
    kelvin = parameters.temperature + ZERO_CELSIUS
    capacitance = parameters.hold_capacitance
    clamp = math.sqrt(2 * BOLTZMANN * kelvin / capacitance) * parameters.follower_gain
    window = math.sqrt(parameters.current_noise * parameters.window) / capacitance * parameters.follower_gain
    follower = parameters.follower_noise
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


def step_gain(parameters, level=GAIN_INPUT):
    # gain between holds at +level and -level, as the whole-IP run takes it
    return float((held_output(parameters, level) - held_output(parameters, -level)) / (2 * level))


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


CURRENT_LINE = re.compile(r"^\s*current\s+(.*)$")


def read_transfer_currents(text, source, levels=len(TRANSFER_LEVELS)):
    # "current INDEX START END" lines: the net differential hold current with the
    # hold nodes at VREF and at their end-of-window level
    rows = {}
    for line in text.splitlines():
        match = CURRENT_LINE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        try:
            index, start, end = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{source}: garbled current line: {line.strip()!r}") from None
        if len(words) != 3 or not (math.isfinite(start) and math.isfinite(end)):
            raise MeasurementError(f"{source}: garbled current line: {line.strip()!r}")
        if index in rows:
            raise MeasurementError(f"{source}: current {index} printed twice")
        rows[index] = (start, end)
    if sorted(rows) != list(range(levels)):
        raise MeasurementError(f"{source}: expected currents 0 to {levels - 1}, found {sorted(rows)}")
    return np.array([rows[index] for index in range(levels)])


def fit_transfer(inputs, currents):
    # I = I0 + G (u + a3 u^3) + b u^2; the even term is left to the pedestal
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if inputs.shape != currents.shape or inputs.size < 5:
        raise MeasurementError("the transfer needs at least 5 inputs, each with its current")
    cubic, square, linear, offset = np.polyfit(inputs, currents, 3)
    if linear == 0:
        raise MeasurementError("the transfer has no slope")
    return float(linear), float(cubic / linear)


def window_current_noise(frequency, density, window):
    # One-sided white density on each hold node with the same window variance as the
    # differential current density given, in A^2/Hz
    return charge_variance(frequency, density, window) / window


def parameters_from(figures):
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    return Parameters(**{name: float(figures[name]) for name in names})
