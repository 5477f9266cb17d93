import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from camis import inl
from camis.rawfile import read_vectors


def plot_inl(folder, out):
    result = inl.measure(Path(folder))
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    transfer.plot(result.vin * 1e3, result.vout * 1e3, "o-")
    transfer.set_ylabel("OUTP - OUTN (mV)")
    transfer.grid(True)
    error.plot(result.vin * 1e3, result.residual / (abs(result.gain) * inl.FULL_SCALE_INPUT) * 100, "o-")
    error.set_xlabel("INP - INN (mV)")
    error.set_ylabel("INL (% of full scale)")
    error.grid(True)
    transfer.set_title(f"Extracted core, tt: gain {result.gain:.4f}, INL {result.inl_pct:.3f} %")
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inl", default="build/signoff/camis/spec/inl/tt")
    parser.add_argument("--cycle", default="build/signoff/camis/spec/cycle/tt/cycle.raw")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    plot_inl(arguments.inl, Path(arguments.out) / "inl_tt.png")
    plot_cycle(arguments.cycle, Path(arguments.out) / "cycle_tt.png")


if __name__ == "__main__":
    main()
