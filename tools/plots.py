import argparse
import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from camis import inl, model
from camis.rawfile import read_vectors


def plot_inl(folder, out, corner):
    result = inl.measure(Path(folder))
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    transfer.plot(result.vin * 1e3, result.vout * 1e3, "o-")
    transfer.set_ylabel("OUTP - OUTN (mV)")
    transfer.grid(True)
    error.plot(result.vin * 1e3, result.residual / (abs(result.gain) * inl.FULL_SCALE_INPUT) * 100, "o-")
    error.set_xlabel("INP - INN (mV)")
    error.set_ylabel("INL (% of full scale)")
    error.grid(True)
    transfer.set_title(f"Extracted core, {corner}: gain {result.gain:.4f}, INL {result.inl_pct:.3f} %")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_cycle(raw, out):
    names = ("time", "v(outp)", "v(outn)", "v(hold)", "v(xdut.int_n)", "v(xdut.clamp)", "v(xdut.holdp)", "v(xdut.holdn)")
    time, outp, outn, hold, window, clamp, holdp, holdn = read_vectors(raw, names)
    nanoseconds = time * 1e9
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    for values, label, offset in ((window, "INT_N", 0), (clamp, "CLAMP", 2.2), (hold, "HOLD", 4.4)):
        logic.plot(nanoseconds, values + offset, label=label)
    logic.set_yticks([])
    logic.legend(loc="upper left", ncol=3, fontsize=8)
    analog.plot(nanoseconds, holdp, label="hold node P")
    analog.plot(nanoseconds, holdn, label="hold node N")
    analog.plot(nanoseconds, outp, label="OUTP")
    analog.plot(nanoseconds, outn, label="OUTN")
    analog.set_xlabel("time (ns)")
    analog.set_ylabel("V")
    analog.grid(True)
    analog.legend(fontsize=8, ncol=2)
    logic.set_title("Extracted core, tt: three cycles at +200, -200, +200 mV")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_spectrum(folder, out, corner):
    values = json.loads((Path(folder) / "model_parameters.json").read_text())
    parameters = model.Parameters(**values)
    tone = model.tone_record(parameters, seed=1)
    spectrum = np.abs(np.fft.rfft(tone.samples)) ** 2
    level = 10 * np.log10(spectrum / spectrum[model.TONE_BIN])
    frequency = np.arange(spectrum.size) * model.SAMPLE_RATE / model.RECORD
    sndr = model.sndr_db(tone.samples, model.TONE_BIN)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency[1:] / 1e6, level[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the tone")
    axis.set_ylim(-130, 5)
    axis.grid(True)
    axis.set_title(f"Model, {corner}: {model.RECORD} samples, -1 dBFS at {tone.frequency / 1e6:.3f} MHz, "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


TRIM_CODE = re.compile(r"^trim code (\d+)$")
TRIM_OUTPUT = re.compile(r"^output_mv\s*=\s*(\S+)$")


def trim_transfer(log):
    codes, outputs = [], []
    for line in Path(log).read_text().splitlines():
        line = line.strip()
        if match := TRIM_CODE.match(line):
            codes.append(int(match.group(1)))
        elif (match := TRIM_OUTPUT.match(line)) and len(outputs) < len(codes):
            outputs.append(float(match.group(1)))
    if not codes or len(codes) != len(outputs):
        raise ValueError(f"{log}: {len(codes)} trim codes and {len(outputs)} outputs")
    return np.array(codes), np.array(outputs)


def plot_trim(folder, out, corners):
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for corner in corners:
        codes, outputs = trim_transfer(Path(folder) / corner / "run.log")
        axis.plot(codes, outputs, "o-", label=corner)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("OUTP - OUTN at zero input (mV)")
    axis.grid(True)
    axis.legend(fontsize=8)
    axis.set_title("Trim transfer, extracted core, no mismatch")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_clamp(folder, out, runs):
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for run, label in runs:
        names = ("time", "v(xdut.holdp)", "v(xdut.holdn)", "v(vref)", "v(xdut.clamp)")
        time, holdp, holdn, vref, clamp = read_vectors(Path(folder) / run / "clamp.raw", names)
        rises = np.flatnonzero((clamp[:-1] < 0.8) & (clamp[1:] >= 0.8))
        if rises.size < 2:
            raise ValueError(f"{run}: CLAMP rises {rises.size} times, not twice")
        start = time[rises[1]]
        span = (time >= start - 1e-9) & (time <= start + 12e-9)
        distance = np.maximum(np.abs(holdp - vref), np.abs(holdn - vref))[span] * 1e3
        axis.semilogy((time[span] - start) * 1e9, np.maximum(distance, 1e-3), label=label)
    axis.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from CLAMP rise (ns)")
    axis.set_ylabel("largest |hold node - VREF| (mV)")
    axis.grid(True, which="both")
    axis.legend(fontsize=8)
    axis.set_title("Clamp of a full-scale hold, extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/camis/spec", help="a sign-off run's spec folder")
    parser.add_argument("--worst", default="ss_low", help="the corner of the worst INL and SNDR")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    plot_inl(run / "inl" / arguments.worst, out / f"inl_{arguments.worst}.png", arguments.worst)
    plot_cycle(run / "cycle" / "tt" / "cycle.raw", out / "cycle_tt.png")
    plot_spectrum(run / "model" / arguments.worst, out / f"spectrum_{arguments.worst}.png", arguments.worst)
    plot_trim(run / "trim", out / "trim_transfer.png", ["tt", "ss", "ff"])
    plot_clamp(run / "clamp", out / "clamp_ss.png", [("ss_temp_-40", "ss, -40 C"), ("ss_temp_85", "ss, 85 C")])


if __name__ == "__main__":
    main()
