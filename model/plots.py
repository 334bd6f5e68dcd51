#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sndr import figures, read_codes  # noqa: E402

SAMPLE_RATE_MHZ = 4.0
LIMIT_DB = 46.0
STRESSED_OFFSET_MV = 7.5


def run_model(model, params, folder, name, *arguments):
    codes = os.path.join(folder, name + ".txt")
    command = [model, "+params=" + params, "+codes=" + codes, "+seed=1", *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: the model failed on {name}: {result.stdout}{result.stderr}")
    return read_codes(codes)


def spectrum(codes, tone_bin, path):
    count = len(codes)
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    level = 10 * np.log10(power / power[tone_bin] + 1e-30)
    frequency = np.arange(len(power)) * SAMPLE_RATE_MHZ / count
    result = figures(codes, tone_bin)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency[1:], level[1:], linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-110, 5)
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_title(f"{count} codes, bin {tone_bin}: SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def sndr_against_offset(model, params, folder, tone_bin, samples, path):
    offsets = np.arange(0.0, 16.0, 1.0)
    sndr = []
    for offset in offsets:
        codes = run_model(model, params, folder, f"offset_{offset:g}", f"+offset_mv={offset:g}",
                          "+sine_vppd=2.0", f"+bin={tone_bin}", f"+samples={samples}")
        sndr.append(figures(codes, tone_bin)["sndr_db"])
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(offsets, sndr, marker="o", markersize=3)
    axes.axhline(LIMIT_DB, color="red", linewidth=0.8, linestyle="--", label="46 dB limit")
    axes.axvline(STRESSED_OFFSET_MV, color="grey", linewidth=0.8, linestyle=":",
                 label="7.5 mV (sndr_offset_db)")
    axes.set_xlabel("Comparator offset (mV)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return dict(zip(offsets, sndr))


def transfer(model, params, folder, vref, path):
    inputs = np.linspace(-1.02 * vref, 1.02 * vref, 2048)
    stimulus = os.path.join(folder, "ramp.txt")
    with open(stimulus, "w") as handle:
        handle.write("".join(f"{value:.9f}\n" for value in inputs))
    codes = run_model(model, params, folder, "ramp", f"+dc={stimulus}", f"+vref={vref}")
    if len(codes) != len(inputs):
        sys.exit(f"plots: the model wrote {len(codes)} codes for {len(inputs)} inputs")
    lsb = 2 * vref / 256
    ideal = np.clip(np.floor(inputs / lsb + 128), 0, 255)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(inputs, codes, linewidth=0.8)
    upper.set_ylabel("Code")
    upper.grid(alpha=0.3)
    lower.plot(inputs, codes - ideal, linewidth=0.8)
    lower.set_xlabel("Differential input VINP - VINN (V)")
    lower.set_ylabel("Error (LSB)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from the model at one corner")
    parser.add_argument("--params", required=True, help="parameter file of a model run")
    parser.add_argument("--codes", required=True, help="codes.txt of the same run")
    parser.add_argument("--bin", type=int, default=509)
    parser.add_argument("--samples", type=int, default=1024)
    parser.add_argument("--vref", type=float, default=1.0)
    parser.add_argument("--model", default="build/model/caurel_model")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)

    spectrum(read_codes(options.codes), options.bin, os.path.join(options.out, "spectrum_typical.png"))
    with tempfile.TemporaryDirectory() as folder:
        table = sndr_against_offset(options.model, options.params, folder, options.bin,
                                    options.samples, os.path.join(options.out, "sndr_offset.png"))
        transfer(options.model, options.params, folder, options.vref,
                 os.path.join(options.out, "transfer.png"))
    for offset, sndr in table.items():
        print(f"offset {offset:4.1f} mV: sndr {sndr:.2f} dB")


if __name__ == "__main__":
    main(sys.argv[1:])
