import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[3] / "model" / "sndr.py"
COUNT = 1024
BIN = 509
FIGURE = re.compile(r"^(sndr_db|sfdr_db|enob) = (-?\d+\.\d+)$")


def quantise(signal):
    return np.clip(np.floor(128 + signal), 0, 255).astype(int)


def tone(amplitude, signal_bin, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(COUNT) / COUNT + phase)


def write_codes(folder, name, codes):
    path = folder / name
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def run(path, signal_bin):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--bin", str(signal_bin)],
                          capture_output=True, text=True)


def measure(path, signal_bin):
    result = run(path, signal_bin)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().split("\n")
    assert len(lines) == 3, result.stdout
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    assert list(values) == ["sndr_db", "sfdr_db", "enob"]
    return values


# KNOWN ANSWERS

def test_ideal_quantiser_full_scale(tmp_path):
    values = measure(write_codes(tmp_path, "ideal.txt", quantise(tone(127.99, BIN))), BIN)
    ideal = 6.02 * 8 + 1.76
    assert values["sndr_db"] == pytest.approx(ideal, abs=0.3)
    assert values["enob"] == pytest.approx(8.0, abs=0.05)


def test_third_harmonic_sets_sfdr(tmp_path):
    level_dbc = -40.0
    harmonic = 127 * 10 ** (level_dbc / 20)
    signal = tone(127, BIN) + harmonic * np.sin(3 * (2 * np.pi * BIN * np.arange(COUNT) / COUNT + 0.3))
    values = measure(write_codes(tmp_path, "harmonic.txt", quantise(signal)), BIN)
    assert values["sfdr_db"] == pytest.approx(-level_dbc, abs=0.3)
    assert values["sndr_db"] < values["sfdr_db"]


def test_halved_amplitude_reads_six_db_lower(tmp_path):
    full = measure(write_codes(tmp_path, "full.txt", quantise(tone(127.99, BIN))), BIN)
    half = measure(write_codes(tmp_path, "half.txt", quantise(tone(64, BIN))), BIN)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.5)


# LARGEST TONE, BOTH ORDERS

@pytest.mark.parametrize("large_bin, small_bin", [(101, 301), (301, 101)])
def test_unequal_tones(tmp_path, large_bin, small_bin):
    codes = quantise(tone(100, large_bin) + tone(20, small_bin, phase=1.1))
    path = write_codes(tmp_path, "two_tones.txt", codes)
    values = measure(path, large_bin)
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(100 / 20), abs=0.2)
    result = run(path, small_bin)
    assert result.returncode != 0
    assert result.stdout == ""


# INPUTS THAT MUST FAIL

def test_empty_file(tmp_path):
    assert run(write_codes(tmp_path, "empty.txt", []), 5).returncode != 0


def test_short_record(tmp_path):
    codes = quantise(tone(100, 5))[:63]
    assert run(write_codes(tmp_path, "short.txt", codes), 5).returncode != 0


@pytest.mark.parametrize("line", ["12a", "3.5", "", "1e2", "0x10"])
def test_garbled_line(tmp_path, line):
    lines = [str(code) for code in quantise(tone(100, BIN))]
    lines[17] = line
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    assert run(path, BIN).returncode != 0


@pytest.mark.parametrize("code", [256, -1])
def test_code_out_of_range(tmp_path, code):
    codes = list(quantise(tone(100, BIN)))
    codes[40] = code
    assert run(write_codes(tmp_path, "range.txt", codes), BIN).returncode != 0


@pytest.mark.parametrize("signal_bin", [0, COUNT // 2, COUNT])
def test_bin_out_of_range(tmp_path, signal_bin):
    path = write_codes(tmp_path, "bins.txt", quantise(tone(100, BIN)))
    assert run(path, signal_bin).returncode != 0


def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.txt", BIN).returncode != 0


def test_constant_record(tmp_path):
    assert run(write_codes(tmp_path, "constant.txt", [128] * COUNT), BIN).returncode != 0
