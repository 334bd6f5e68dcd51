#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

MINIMUM_CODES = 64
INTEGER = re.compile(r"^[+-]?\d+$")


class MeasurementError(Exception):
    pass


def read_codes(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    codes = []
    for number, line in enumerate(lines, start=1):
        word = line.strip()
        if not INTEGER.match(word):
            raise MeasurementError(f"{path}:{number}: not an integer code: {line!r}")
        code = int(word)
        if not 0 <= code <= 255:
            raise MeasurementError(f"{path}:{number}: code {code} is outside 0 to 255")
        codes.append(code)
    if len(codes) < MINIMUM_CODES:
        raise MeasurementError(f"{path} holds {len(codes)} codes, fewer than {MINIMUM_CODES}")
    return np.array(codes, dtype=float)


def figures(codes, signal_bin):
    count = len(codes)
    last = count // 2
    if not 1 <= signal_bin < last:
        raise MeasurementError(f"bin {signal_bin} is outside 1 to {last - 1}")

    # One-sided power of every bin. Bins below Nyquist stand for both signs of frequency, so they
    # count twice, while an even record's Nyquist bin counts once.
    power = np.abs(np.fft.rfft(codes)) ** 2
    weight = np.full(len(power), 2.0)
    weight[0] = 1.0
    if count % 2 == 0:
        weight[last] = 1.0
    power = power * weight

    others = np.delete(np.arange(1, len(power)), signal_bin - 1)
    signal = power[signal_bin]
    largest_other = power[others].max()
    if largest_other >= signal:
        strongest = others[np.argmax(power[others])]
        raise MeasurementError(f"bin {signal_bin} is not the largest tone (bin {strongest} is)")
    noise = power[others].sum()
    if noise <= 0:
        raise MeasurementError("the record holds no noise or distortion to measure")
    sndr = 10 * np.log10(signal / noise)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * np.log10(signal / largest_other),
        "enob": (sndr - 1.76) / 6.02,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent record of 8-bit codes")
    parser.add_argument("codes", help="file with one integer code a line")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the input tone")
    options = parser.parse_args(arguments)
    try:
        results = figures(read_codes(options.codes), options.bin)
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
