#!/usr/bin/env python3
"""Joins the transistor segments of one corner into a record and sets the model beside it.

Reads sample_N = CODE from the run.log of every segment run of the corner, writes the record of
128 codes, measures it with model/sndr.py, and runs the real-number model on the same sampling
instants and record length: once without noise and mismatch, as the transient is, and once with
the corner's noise and capacitor mismatch (seed 1), as the sign-off model bench runs it.
"""
import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SNDR = os.path.join(ROOT, "model", "sndr.py")
MODEL = os.path.join(ROOT, "build", "model", "caurel_model")
SAMPLE = re.compile(r"^sample_(\d+) = (\d+)\s*$")


class RecordError(Exception):
    pass


def read_segments(folder, corner, record):
    runs = sorted(glob.glob(os.path.join(folder, f"{corner}_segment_*")))
    if not runs:
        raise RecordError(f"no segment runs of {corner} in {folder}")
    codes = {}
    for run in runs:
        path = os.path.join(run, "run.log")
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error}")
        for line in lines:
            match = SAMPLE.match(line)
            if not match:
                continue
            index, code = int(match.group(1)), int(match.group(2))
            if index in codes:
                raise RecordError(f"{path}: sample {index} appears twice")
            codes[index] = code
    missing = [index for index in range(record) if index not in codes]
    if missing:
        raise RecordError(f"{corner}: {len(missing)} of {record} samples missing, first {missing[0]}")
    extra = sorted(set(codes) - set(range(record)))
    if extra:
        raise RecordError(f"{corner}: samples beyond the record: {extra[:5]}")
    return [codes[index] for index in range(record)], len(runs)


def measure(path, tone_bin):
    result = subprocess.run([sys.executable, SNDR, path, "--bin", str(tone_bin)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"sndr.py on {path}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    if "sndr_db" not in figures:
        raise RecordError(f"sndr.py printed no sndr_db for {path}")
    return figures


def run_model(params, codes_path, record, tone_bin, vppd, vref, noise):
    switches = ["+noise=1", "+mismatch=1"] if noise else ["+noise=0", "+mismatch=0"]
    result = subprocess.run([MODEL, f"+params={params}", f"+codes={codes_path}", "+seed=1",
                             f"+vref={vref}", f"+sine_vppd={vppd}", f"+bin={tone_bin}",
                             f"+samples={record}"] + switches, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"model run for {codes_path} failed: {(result.stdout + result.stderr)[-400:]}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("segments", help="folder of the segment runs (spec/sndr_segment)")
    parser.add_argument("corner")
    parser.add_argument("--params", required=True, help="the model's parameter file at the corner")
    parser.add_argument("--out", required=True, help="folder for the records")
    parser.add_argument("--record", type=int, default=128)
    parser.add_argument("--bin", type=int, default=63)
    parser.add_argument("--vppd", type=float, default=2.0)
    parser.add_argument("--vref", type=float, default=1.0)
    options = parser.parse_args(arguments)
    try:
        codes, runs = read_segments(options.segments, options.corner, options.record)
        os.makedirs(options.out, exist_ok=True)
        transistors = os.path.join(options.out, "transistors.txt")
        with open(transistors, "w", encoding="ascii") as handle:
            handle.write("".join(f"{code}\n" for code in codes))
        results = {"transistors": measure(transistors, options.bin)}
        model_codes = {}
        for name, noise in (("model", False), ("model_noise_mismatch", True)):
            path = os.path.join(options.out, f"{name}.txt")
            run_model(options.params, path, options.record, options.bin, options.vppd, options.vref, noise)
            results[name] = measure(path, options.bin)
            with open(path, encoding="ascii") as handle:
                model_codes[name] = [int(line) for line in handle.read().split()]
    except RecordError as error:
        print(f"sndr_record: {error}", file=sys.stderr)
        return 1
    if len(model_codes["model"]) != len(codes):
        print(f"sndr_record: the model wrote {len(model_codes['model'])} codes, not {len(codes)}", file=sys.stderr)
        return 1
    differences = [abs(a - b) for a, b in zip(codes, model_codes["model"])]
    prefix = options.corner
    print(f"{prefix}: segments = {runs}, codes = {len(codes)}, bin = {options.bin}")
    for name, figures in results.items():
        print(f"{prefix}: {name}_sndr_db = {figures['sndr_db']:.2f} {name}_sfdr_db = {figures['sfdr_db']:.2f} "
              f"{name}_enob = {figures['enob']:.2f}")
    print(f"{prefix}: codes_differing_from_model = {sum(1 for d in differences if d)} "
          f"largest_difference_lsb = {max(differences)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
