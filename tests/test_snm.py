import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bosun_measure import snm

ROOT = Path(__file__).resolve().parent.parent
HEADER = " v-sweep v(xforward.qb) v(xbackward.q) v(bl_backward)"


def step(sweep, threshold, supply):
    return np.where(sweep < threshold, supply, 0.0)


def linear(sweep, gain, supply):
    # ideal inverter of gain g around supply/2, clipped at the rails
    return np.clip(supply / 2 - gain * (sweep - supply / 2), 0.0, supply)


def write_butterfly(path, sweep, forward, backward, bit_line=None):
    if bit_line is None:
        bit_line = np.full_like(sweep, 0.7)
    lines = [HEADER] + [f" {s:.10e} {f:.10e} {b:.10e} {l:.10e}"
                        for s, f, b, l in zip(sweep, forward, backward, bit_line)]
    path.write_text("\n".join(lines) + "\n")


def run_main(folder, capsys):
    code = snm.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            figures[parts[0].strip()] = float(parts[1])
    return code, figures, captured.err


# known squares

def test_linear_inverters_give_the_analytic_square():
    # For two clipped linear inverters of gain g the largest square has side
    # (VDD/2) (1 - 1/g), with both corners at the kinks of the curves.
    supply = 1.2
    sweep = np.linspace(0, supply, 1201)
    for gain in (2.0, 4.0, 10.0):
        curve = linear(sweep, gain, supply)
        q_low, q_high = snm.lobes(sweep, curve, curve)
        expected = supply / 2 * (1 - 1 / gain)
        assert q_low == pytest.approx(expected, abs=2e-3)
        assert q_high == pytest.approx(expected, abs=2e-3)


def test_step_inverters_give_rectangular_lobes():
    # Steps at a (QB against Q) and b (Q against QB) leave lobes of
    # min(a, VDD - b) with Q low and min(VDD - a, b) with Q high.
    supply = 1.0
    sweep = np.linspace(0, supply, 2001)
    q_low, q_high = snm.lobes(sweep, step(sweep, 0.3, supply), step(sweep, 0.5, supply))
    assert q_low == pytest.approx(0.3, abs=2e-3)
    assert q_high == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("forward_threshold, expected", [(0.3, (0.3, 0.5)), (0.7, (0.5, 0.3))])
def test_smaller_lobe_is_taken_in_either_order(forward_threshold, expected):
    supply = 1.0
    sweep = np.linspace(0, supply, 2001)
    forward = step(sweep, forward_threshold, supply)
    backward = step(sweep, 0.5, supply)
    assert snm.lobes(sweep, forward, backward) == pytest.approx(expected, abs=2e-3)
    assert snm.snm(sweep, forward, backward) == pytest.approx(0.3, abs=2e-3)


def test_swapped_curves_move_the_lobes():
    supply = 1.0
    sweep = np.linspace(0, supply, 2001)
    forward = step(sweep, 0.3, supply)
    backward = step(sweep, 0.6, supply)
    assert snm.lobes(sweep, forward, backward) == pytest.approx((0.3, 0.6), abs=2e-3)
    assert snm.lobes(sweep, backward, forward) == pytest.approx((0.6, 0.3), abs=2e-3)


def test_closed_lobe_is_not_positive():
    # forward flips at 0.2 but backward never lets Q fall: one stable state only
    supply = 1.0
    sweep = np.linspace(0, supply, 2001)
    q_low, q_high = snm.lobes(sweep, step(sweep, 0.2, supply), np.full_like(sweep, supply))
    assert q_low <= 1e-3
    assert q_high > 0.1


# the bench's post

def test_post_prints_snm_and_gain(tmp_path, capsys):
    supply = 1.2
    sweep = np.linspace(0, supply, 601)
    write_butterfly(tmp_path / "butterfly_tap.txt", sweep, linear(sweep, 8, supply), linear(sweep, 8, supply))
    write_butterfly(tmp_path / "butterfly_vdd.txt", sweep, linear(sweep, 4, supply), linear(sweep, 4, supply))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["snm_mv"] == pytest.approx(600 * (1 - 1 / 8), abs=2)
    assert figures["snm_vdd_mv"] == pytest.approx(600 * (1 - 1 / 4), abs=2)
    assert figures["snm_gain_mv"] == pytest.approx(75, abs=2)


def test_post_gain_keeps_its_sign(tmp_path, capsys):
    supply = 1.2
    sweep = np.linspace(0, supply, 601)
    write_butterfly(tmp_path / "butterfly_tap.txt", sweep, linear(sweep, 4, supply), linear(sweep, 4, supply))
    write_butterfly(tmp_path / "butterfly_vdd.txt", sweep, linear(sweep, 8, supply), linear(sweep, 8, supply))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["snm_gain_mv"] == pytest.approx(-75, abs=2)


# bad input

def test_missing_file_fails(tmp_path, capsys):
    supply = 1.2
    sweep = np.linspace(0, supply, 601)
    write_butterfly(tmp_path / "butterfly_tap.txt", sweep, linear(sweep, 4, supply), linear(sweep, 4, supply))
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "butterfly_vdd.txt: no such file" in error
    assert "snm_mv" not in figures


def test_empty_file_fails(tmp_path, capsys):
    supply = 1.2
    sweep = np.linspace(0, supply, 601)
    write_butterfly(tmp_path / "butterfly_tap.txt", sweep, linear(sweep, 4, supply), linear(sweep, 4, supply))
    (tmp_path / "butterfly_vdd.txt").write_text("")
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "empty file" in error
    assert not figures


def test_garbled_line_fails(tmp_path, capsys):
    supply = 1.2
    sweep = np.linspace(0, supply, 601)
    for name in ("butterfly_tap.txt", "butterfly_vdd.txt"):
        write_butterfly(tmp_path / name, sweep, linear(sweep, 4, supply), linear(sweep, 4, supply))
    path = tmp_path / "butterfly_vdd.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "butterfly_vdd.txt:301: not a number" in error
    assert not figures


def test_short_row_and_missing_column_fail(tmp_path):
    supply = 1.2
    sweep = np.linspace(0, supply, 601)
    path = tmp_path / "butterfly_tap.txt"
    write_butterfly(path, sweep, linear(sweep, 4, supply), linear(sweep, 4, supply))
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.ButterflyError, match="3 fields"):
        snm.read_butterfly(path)
    path.write_text(" v-sweep v(xforward.qb)\n 0 1.2\n")
    with pytest.raises(snm.ButterflyError, match="no v\\(xbackward.q\\)"):
        snm.read_butterfly(path)


def test_module_without_a_folder_fails():
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "bosun_measure.snm"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
