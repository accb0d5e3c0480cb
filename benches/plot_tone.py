"""Plot of a tone run: input, quantizer input and output code over one tone period."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import modulator as mod
from measure import spectrum
from benches.tone import SETTLE_S, TONE_HZ

COLUMNS = ["inp", "inn", "vqp", "vqn", "sum0", "sum1", "sum2", "refp", "refn", "ivdda", "ivddd", "irefp", "irefn"]


def main(run_folder, picture, vddd=1.8):
    table = mod.read_table(Path(run_folder) / "tone.dat", COLUMNS)
    start = mod.RESET_NS * 1e-9 + SETTLE_S
    count = int(round(1.0 / TONE_HZ / mod.PERIOD))
    codes, times = mod.sample_codes(table, start, count, vddd)
    t = table["time"]
    fig, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(1e6 * t, 1e3 * (table["inp"] - table["inn"]), label="input (mV)")
    axes[0].plot(1e6 * t, 1e3 * (table["vqp"] - table["vqn"]) * 2, label="quantizer input x2 (mV)", lw=0.6)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_ylabel("mV")
    axes[1].step(1e6 * times, codes, where="post", lw=0.7)
    axes[1].set_ylabel("output code")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(1e6 * start, 1e6 * (start + 1.0 / TONE_HZ))
    fig.suptitle("HAWCEN at -3 dBFS, 250 kHz, typical corner (transistors)")
    fig.tight_layout()
    fig.savefig(picture, dpi=90)
    return 0


def spectrum_plot(run_folder, picture, vddd=1.8):
    """Output spectrum of the spectrum run, under the measure's window."""
    from benches.spectrum import BAND_BINS, SAMPLES, SETTLE_S as SPECTRUM_SETTLE_S, TONE_BIN
    table = mod.read_table(Path(run_folder) / "spectrum.dat", ["inp", "inn", "sum0", "sum1", "sum2"])
    start = mod.RESET_NS * 1e-9 + SPECTRUM_SETTLE_S
    codes, _ = mod.sample_codes(table, start, SAMPLES, vddd)
    output = (2.0 * codes - 7.0) / 7.0
    window = spectrum.hann(SAMPLES)
    power = np.abs(np.fft.rfft((output - output.mean()) * window)) ** 2
    power = power / (np.sum(window) / 2) ** 2
    freqs = np.arange(len(power)) / (SAMPLES * mod.PERIOD)
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.semilogx(freqs[1:] / 1e6, 10 * np.log10(power[1:] + 1e-20), lw=0.8)
    ax.axvline(BAND_BINS / (SAMPLES * mod.PERIOD) / 1e6, color="grey", ls="--", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS")
    ax.set_title(f"HAWCEN output spectrum, -3 dBFS at {TONE_BIN / (SAMPLES * mod.PERIOD) / 1e3:.1f} kHz, "
                 "typical corner (transistors)", fontsize=9)
    fig.tight_layout()
    fig.savefig(picture, dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "spectrum":
        sys.exit(spectrum_plot(sys.argv[2], sys.argv[3]))
    sys.exit(main(sys.argv[1], sys.argv[2]))
