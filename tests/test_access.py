import os
import subprocess
import sys

import numpy as np
import pytest

from bosun_measure import access
from tables import printed_figures

VDD = 1.2
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORDS = [0x0000, 0xFFFF, 0x0000, 0xA5A5]
EDGES = [5e-9, 15e-9, 25e-9, 35e-9]
STEP = 5e-12
RAMP = 100e-12


def waveforms(rise_s, fall_s, slow_bit=None, slow_s=0.0):
    """DOUT columns that follow WORDS, each edge crossing VDD/2 at its given delay after t_edge."""
    time = np.arange(0, 46e-9, STEP)
    douts = []
    for bit in range(16):
        level = np.full_like(time, VDD * (WORDS[0] >> bit & 1))
        for number in range(1, len(WORDS)):
            old, new = WORDS[number - 1] >> bit & 1, WORDS[number] >> bit & 1
            if old == new:
                continue
            delay = (rise_s if new else fall_s) + (slow_s if bit == slow_bit else 0.0)
            cross = EDGES[number] + delay
            share = np.clip((time - cross) / RAMP + 0.5, 0, 1)
            edge = share if new else 1 - share
            start = EDGES[number]
            level = np.where(time >= start, VDD * edge, level)
        douts.append(level)
    return time, douts


def write_case(folder, time, douts, reads=None, drop=None, header=None):
    names = ["time", "v(clk)"] + [f"v(dout{bit})" for bit in range(16)]
    columns = [time, np.zeros_like(time)] + list(douts)
    if drop is not None:
        index = names.index(f"v(dout{drop})")
        del names[index]
        del columns[index]
    with open(os.path.join(folder, "access.dat"), "w") as handle:
        handle.write((header or " ".join(names)) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")
    with open(os.path.join(folder, "access_reads.txt"), "w") as handle:
        handle.write(reads if reads is not None else
                     "".join(f"{edge:.3e} {word:04x}\n" for edge, word in zip(EDGES, WORDS)))


def run(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "bosun_measure.access", *arguments],
                            capture_output=True, text=True, cwd=ROOT, env=env)
    figures = printed_figures(result.stdout) if result.returncode == 0 else {}
    return result, figures


@pytest.mark.parametrize("rise_ns, fall_ns", [(2.1, 2.6), (2.6, 2.1)])
def test_rise_and_fall_kept_apart(tmp_path, rise_ns, fall_ns):
    write_case(tmp_path, *waveforms(rise_ns * 1e-9, fall_ns * 1e-9))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["access_rise_ns"] == pytest.approx(rise_ns, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(fall_ns, abs=0.01)
    assert figures["access_ns"] == pytest.approx(max(rise_ns, fall_ns), abs=0.01)


@pytest.mark.parametrize("slow_bit", [0, 13])
def test_worst_bit_is_taken(tmp_path, slow_bit):
    write_case(tmp_path, *waveforms(2.0e-9, 2.2e-9, slow_bit=slow_bit, slow_s=0.7e-9))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["access_rise_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(2.9, abs=0.01)
    assert figures["access_ns"] == pytest.approx(2.9, abs=0.01)


def test_wrong_bit_fails(tmp_path):
    time, douts = waveforms(2e-9, 2e-9)
    douts[0] = np.where(time > 36e-9, 0.0, douts[0])
    write_case(tmp_path, time, douts)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "expected a5a5" in result.stderr


def test_held_bit_that_moves_fails(tmp_path):
    time, douts = waveforms(2e-9, 2e-9)
    glitch = (time > 37e-9) & (time < 38e-9)
    douts[1] = np.where(glitch, VDD, douts[1])
    write_case(tmp_path, time, douts)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "should hold" in result.stderr


def test_wrong_way_crossing_fails(tmp_path):
    time, douts = waveforms(2e-9, 2e-9)
    early = (time > 14.7e-9) & (time < 15.3e-9)
    douts[2] = np.where(early, VDD, douts[2])
    write_case(tmp_path, time, douts)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "wrong way" in result.stderr


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, *waveforms(2e-9, 2e-9), drop=9)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "dout9" in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def test_read_list_given_by_path(tmp_path):
    write_case(tmp_path, *waveforms(2.1e-9, 2.6e-9))
    moved = tmp_path / "elsewhere.txt"
    os.rename(tmp_path / "access_reads.txt", moved)
    assert run(tmp_path)[0].returncode != 0
    result, figures = run(tmp_path, "--reads", str(moved))
    assert result.returncode == 0, result.stderr
    assert figures["access_ns"] == pytest.approx(2.6, abs=0.02)


def test_garbled_read_line_fails(tmp_path):
    write_case(tmp_path, *waveforms(2e-9, 2e-9), reads="5.000e-09 0000\n1.500e-08 fgff\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "expected 't_edge_s word_hex'" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    write_case(tmp_path, *waveforms(2e-9, 2e-9))
    path = tmp_path / "access.dat"
    text = path.read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.0, 1.0])
    assert access.crossings(time, signal, 0.25, 0.0, 2.0) == [(1.25, 1)]


def margin_case(folder, one_mv, zero_mv, low_bit=0, sae_at=None):
    """DOUT as in waveforms(), plus SAE, bit lines and reference samples.

    At each read's SAE every bit line sits 100 mV from its sample, on the side of the bit
    read, except low_bit, which sits one_mv above it in reads of 1 and zero_mv below it in
    reads of 0.
    """
    time, douts = waveforms(2e-9, 2e-9)
    sae_at = sae_at or [edge + 1.5e-9 for edge in EDGES]
    sae = np.zeros_like(time)
    for at in sae_at:
        sae = np.where((time >= at - RAMP / 2) & (time < at + 1e-9),
                       np.clip((time - at) / RAMP + 0.5, 0, 1) * VDD, sae)
    bit_lines, samples = [], []
    for bit in range(16):
        sample = np.full_like(time, 0.7)
        line = np.full_like(time, 0.7)
        for edge, word in zip(EDGES, WORDS):
            one = (word >> bit) & 1
            if bit == low_bit:
                offset = one_mv if one else -zero_mv
            else:
                offset = 100.0 if one else -100.0
            line = np.where((time >= edge) & (time < edge + 10e-9), 0.7 + offset * 1e-3, line)
        bit_lines.append(line)
        samples.append(sample)
    names = ["time", "v(clk)"] + [f"v(dout{bit})" for bit in range(16)] + ["sae"] + \
            [f"bl{bit}" for bit in range(16)] + [f"ref{bit}" for bit in range(16)]
    columns = [time, np.zeros_like(time)] + list(douts) + [sae] + bit_lines + samples
    with open(os.path.join(folder, "access.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")
    with open(os.path.join(folder, "access_reads.txt"), "w") as handle:
        handle.write("".join(f"{edge:.3e} {word:04x}\n" for edge, word in zip(EDGES, WORDS)))


@pytest.mark.parametrize("one_mv, zero_mv", [(45.0, 70.0), (70.0, 45.0)])
def test_read_margins_kept_apart(tmp_path, one_mv, zero_mv):
    margin_case(tmp_path, one_mv, zero_mv, low_bit=11)
    result, figures = run(tmp_path, "--margins")
    assert result.returncode == 0, result.stderr
    assert figures["read_margin_one_mv"] == pytest.approx(one_mv, abs=0.5)
    assert figures["read_margin_zero_mv"] == pytest.approx(zero_mv, abs=0.5)


def test_read_margin_on_the_wrong_side_is_negative(tmp_path):
    margin_case(tmp_path, -30.0, 80.0, low_bit=4)
    result, figures = run(tmp_path, "--margins")
    assert result.returncode == 0, result.stderr
    assert figures["read_margin_one_mv"] == pytest.approx(-30.0, abs=0.5)


def test_read_margin_needs_sae(tmp_path):
    margin_case(tmp_path, 50.0, 50.0, sae_at=[EDGES[0] + 1.5e-9])
    result, _ = run(tmp_path, "--margins")
    assert result.returncode != 0
    assert "SAE never rises" in result.stderr


def test_read_margin_columns_required(tmp_path):
    write_case(tmp_path, *waveforms(2e-9, 2e-9))
    result, _ = run(tmp_path, "--margins")
    assert result.returncode != 0
    assert "missing columns" in result.stderr


# wrong bits, counted rather than raised, for the model bench

def wrong_bit_case(tmp_path, bits):
    time, douts = waveforms(2e-9, 2e-9)
    for bit in bits:
        douts[bit] = np.where(time > 36e-9, VDD - douts[bit], douts[bit])
    write_case(tmp_path, time, douts)
    reads = access.read_reads(os.path.join(tmp_path, "access_reads.txt"))
    return access.wrong_bits(time, douts, reads, VDD)


@pytest.mark.parametrize("bits", [[], [0], [3, 15], list(range(16))])
def test_wrong_bits_are_counted(tmp_path, bits):
    assert wrong_bit_case(tmp_path, bits) == len(bits)


def test_wrong_bits_need_the_whole_read(tmp_path):
    time, douts = waveforms(2e-9, 2e-9)
    reads = [(5e-9, 0x0000), (40e-9, 0xA5A5)]
    with pytest.raises(access.AccessError):
        access.wrong_bits(time, douts, reads, VDD)
