import subprocess
import sys

import numpy as np
import pytest

from bosun_measure import march
from bosun_measure.rawfile import RawFileError, read_raw
from rawwriter import write_raw

VDD = 1.2
EDGES = [10e-9, 20e-9, 30e-9]
CYCLES = [(10e-9, "W", 3, 1, 0x5A), (20e-9, "R", 3, 0, 0x5A00), (30e-9, "R", 4, 0, 0x00FF)]


def waves(words, glitches=()):
    time = np.linspace(0, 40e-9, 4001)
    vectors = {"time": time, "v(clk)": np.zeros_like(time)}
    for bit in range(16):
        wave = np.zeros_like(time)
        for edge, word in zip(EDGES[1:], words):
            if (word >> bit) & 1:
                wave[(time >= edge + 3e-9) & (time < edge + 10e-9)] = VDD
        vectors[f"v(dout{bit})"] = wave
    for row in range(16):
        for kind in ("rwl", "wwl_l", "wwl_h"):
            vectors[f"v(xdut.xcore.{kind}{row})"] = np.zeros_like(time)
    # selected lines high in phase 0 of their cycles
    for edge, op, row, half, _ in CYCLES:
        on = (time >= edge + 0.5e-9) & (time < edge + 2.5e-9)
        vectors[f"v(xdut.xcore.rwl{row})"][on] = VDD
        if op == "W":
            vectors[f"v(xdut.xcore.{'wwl_h' if half else 'wwl_l'}{row})"][on] = VDD
    for name, at, height in glitches:
        vectors[name][(time >= at) & (time < at + 0.1e-9)] = height
    return vectors


def test_clean_run_has_no_errors_and_ignores_selected_lines():
    errors, reads, peak, _ = march.measure(waves([0x5A00, 0x00FF]), CYCLES, VDD)
    assert errors == 0
    assert [word for _, _, word, _ in reads] == [0x5A00, 0x00FF]
    assert peak == pytest.approx(0.0)


def test_each_wrong_bit_counts():
    errors, _, _, _ = march.measure(waves([0x5A01, 0x00FE]), CYCLES, VDD)
    assert errors == 2


def test_unselected_write_line_of_other_half_counts():
    vectors = waves([0x5A00, 0x00FF], [("v(xdut.xcore.wwl_l3)", 11e-9, 0.4)])
    _, _, peak, (edge, key) = march.measure(vectors, CYCLES, VDD)
    assert peak == pytest.approx(0.4)
    assert key == ("wwl_l", 3) and edge == 10e-9


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_highest_glitch_is_taken_in_either_order(first, second):
    vectors = waves([0x5A00, 0x00FF], [("v(xdut.xcore.rwl7)", 21e-9, first),
                                       ("v(xdut.xcore.rwl8)", 31e-9, second)])
    _, _, peak, _ = march.measure(vectors, CYCLES, VDD)
    assert peak == pytest.approx(0.5)


def write_cycles(path):
    lines = ["# edge_s op row half data"]
    lines += [f"{edge:.4e} {op} {row} {half} {data:04x}" for edge, op, row, half, data in CYCLES]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, *extra):
    return subprocess.run([sys.executable, "-m", "bosun_measure.march", "--vdd", str(VDD),
                           "--cycles", str(tmp_path / "cycles.txt"), *extra],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_raw(tmp_path / "march.raw", waves([0x5A00, 0x00FF]))
    write_cycles(tmp_path / "cycles.txt")
    result = run(tmp_path, "--raw", str(tmp_path / "march.raw"))
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "words_read = 2" in result.stdout


def test_ascii_raw_reads_the_same(tmp_path):
    vectors = waves([0x5A00, 0x00FF])
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    back = read_raw(tmp_path / "a.raw")
    assert np.allclose(back["v(dout9)"], vectors["v(dout9)"])


def test_missing_raw_fails(tmp_path):
    write_cycles(tmp_path / "cycles.txt")
    result = run(tmp_path, "--raw", str(tmp_path / "none.raw"))
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n\x00\x01")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "bad.raw")
    write_cycles(tmp_path / "cycles.txt")
    assert run(tmp_path, "--raw", str(tmp_path / "bad.raw")).returncode != 0


def test_missing_vector_fails(tmp_path):
    vectors = waves([0x5A00, 0x00FF])
    del vectors["v(dout15)"]
    write_raw(tmp_path / "march.raw", vectors)
    write_cycles(tmp_path / "cycles.txt")
    result = run(tmp_path, "--raw", str(tmp_path / "march.raw"))
    assert result.returncode != 0 and "dout15" in result.stderr


def test_garbled_cycle_line_fails(tmp_path):
    write_raw(tmp_path / "march.raw", waves([0x5A00, 0x00FF]))
    (tmp_path / "cycles.txt").write_text("1.0e-08 R three 0 0000\n")
    assert run(tmp_path, "--raw", str(tmp_path / "march.raw")).returncode != 0


def test_run_shorter_than_the_reads_fails():
    vectors = waves([0x5A00, 0x00FF])
    short = {name: wave[:3000] for name, wave in vectors.items()}
    with pytest.raises(ValueError):
        march.measure(short, CYCLES, VDD)
