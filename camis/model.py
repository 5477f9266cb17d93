import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from camis import MeasurementError, check_record, first_crossing, inl, midpoint
from camis.noise import BOLTZMANN, ZERO_CELSIUS, charge_variance
from camis.rawfile import read_vectors

# TRANSFER LEVELS
# The inl bench's 11 differential inputs, which the model window bench pins and the
# model levels bench runs on the whole IP. The whole-IP run holds +/-200 mV.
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


def inl_pct(parameters, levels=TRANSFER_LEVELS):
    # held outputs of the inl bench's DC levels, judged by that bench's own fit
    levels = np.asarray(levels, dtype=float)
    return inl.fit(levels, held_output(parameters, levels)).inl_pct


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


def inl_error_pct(model_inl, transistor_inl):
    # both in % of full scale, so the error is their difference
    if not (math.isfinite(model_inl) and math.isfinite(transistor_inl)):
        raise MeasurementError(f"INLs {model_inl} and {transistor_inl} cannot be compared")
    return abs(model_inl - transistor_inl)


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


def fit_transfer(inputs, outputs):
    # y = y0 + G (u + a3 u^3) + b u^2; the even term is left to the pedestal
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 5:
        raise MeasurementError("the transfer needs at least 5 inputs, each with its output")
    cubic, square, linear, offset = np.polyfit(inputs, outputs, 3)
    if linear == 0:
        raise MeasurementError("the transfer has no slope")
    return float(linear), float(cubic / linear)


# WINDOWED LEVELS
# The model levels bench writes one record for each of the inl bench's levels, under
# that bench's record names.
LEVEL_VECTORS = ("time", "v(inp)", "v(inn)", "v(xdut.int_n)", "v(xdut.holdp)", "v(xdut.holdn)")
# The hold differential is read where the droop's share starts, 1 ns after INT_N falls
# and past the closing edge's step, so that the cubic is the window's alone and the
# droop is not counted twice.
HOLD_READ_DELAY = 1e-9


def read_window_level(path):
    time, inp, inn, int_n, holdp, holdn = read_vectors(path, LEVEL_VECTORS)
    check_record(path, time, dict(zip(LEVEL_VECTORS[1:], (inp, inn, int_n, holdp, holdn))))
    window_end = first_crossing(time, int_n, midpoint(int_n, f"{path}: INT_N"), "fall")
    if window_end is None:
        raise MeasurementError(f"{path}: INT_N never falls, so the window never ends")
    read = window_end + HOLD_READ_DELAY
    if read > time[-1]:
        raise MeasurementError(f"{path}: the record ends {(read - time[-1]) * 1e9:.3f} ns before the hold is read")
    return float(np.interp(read, time, inp - inn)), float(np.interp(read, time, holdp - holdn))


def read_window_levels(folder, levels=len(TRANSFER_LEVELS)):
    # input and hold differentials of each level, in rising order of input
    folder = Path(folder)
    paths = [folder / inl.record_name(index) for index in range(levels)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"{folder}: missing {', '.join(missing)} of {levels} windowed levels")
    inputs, holds = zip(*(read_window_level(path) for path in paths))
    inl.check_levels(inputs)
    return np.array(inputs), np.array(holds)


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
