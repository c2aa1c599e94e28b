import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bosun_measure import snm

ROOT = Path(__file__).resolve().parent.parent
HEADER = " v-sweep v(xforward.qb) v(xbackward.q) v(bl_backward)"
KICK_HEADER = " time v(column_pre_n) v(column_bl) v(column_vpc) v(column_vref) v(xsense.ref_sample)"
VPC = 0.72
VREF = 0.6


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


def write_held_butterfly(path, sweep, forward, backward, held):
    lines = [HEADER + " v(vpc_source)"] + [f" {s:.10e} {f:.10e} {b:.10e} 0.7 {held:.10e}"
                                            for s, f, b in zip(sweep, forward, backward)]
    path.write_text("\n".join(lines) + "\n")


def pre_n_edge(time, supply, start=1.0e-9, rise=0.1e-9):
    # PRE_N from 0 to supply over rise, mid-supply at start + rise/2
    return supply * np.clip((time - start) / rise, 0.0, 1.0)


def write_kick(path, time, pre_n, bit_line, vpc, vref, ref_sample):
    lines = [KICK_HEADER] + [" ".join(f"{value:.10e}" for value in row)
                             for row in zip(time, pre_n, bit_line, vpc, vref, ref_sample)]
    path.write_text("\n".join(lines) + "\n")


def write_kick_run(folder, supply, bit_line_kick=0.15, reference_kick=0.12):
    time = np.linspace(0, 3e-9, 1501)
    pre_n = pre_n_edge(time, supply)
    rise = np.clip((time - 1.0e-9) / 0.2e-9, 0.0, 1.0)
    write_kick(folder / "kick.txt", time, pre_n, VPC + bit_line_kick * rise, np.full_like(time, VPC),
               np.full_like(time, VREF), VREF + reference_kick * rise)


def write_run(folder, supply, gains=(8, 4, 6), bit_line_kick=0.15, held=None):
    sweep = np.linspace(0, supply, 601)
    tap, vdd, floating = (linear(sweep, gain, supply) for gain in gains)
    write_butterfly(folder / "butterfly_tap.txt", sweep, tap, tap)
    write_butterfly(folder / "butterfly_vdd.txt", sweep, vdd, vdd)
    write_held_butterfly(folder / "butterfly_float.txt", sweep, floating, floating,
                         VPC + bit_line_kick if held is None else held)
    write_kick_run(folder, supply, bit_line_kick)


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
    write_run(tmp_path, supply, gains=(8, 4, 6))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["snm_mv"] == pytest.approx(600 * (1 - 1 / 8), abs=2)
    assert figures["snm_vdd_mv"] == pytest.approx(600 * (1 - 1 / 4), abs=2)
    assert figures["snm_gain_mv"] == pytest.approx(75, abs=2)


def test_post_gain_keeps_its_sign(tmp_path, capsys):
    supply = 1.2
    write_run(tmp_path, supply, gains=(4, 8, 6))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["snm_gain_mv"] == pytest.approx(-75, abs=2)


def test_post_prints_kick_and_floating_snm(tmp_path, capsys):
    supply = 1.2
    write_run(tmp_path, supply, gains=(8, 4, 6), bit_line_kick=0.15)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["kick_mv"] == pytest.approx(150, abs=0.1)
    assert figures["ref_kick_mv"] == pytest.approx(120, abs=0.1)
    assert figures["snm_float_mv"] == pytest.approx(600 * (1 - 1 / 6), abs=2)
    assert figures["kick_cost_mv"] == pytest.approx(25, abs=2)


def test_post_floating_gain_is_taken_over_the_vdd_precharge(tmp_path, capsys):
    # floating 600 (1 - 1/6) = 500 mV against VDD 600 (1 - 1/4) = 450 mV, not against the tap
    supply = 1.2
    write_run(tmp_path, supply, gains=(8, 4, 6))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["snm_float_gain_mv"] == pytest.approx(50, abs=2)

    write_run(tmp_path, supply, gains=(8, 6, 4))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["snm_float_gain_mv"] == pytest.approx(-50, abs=2)


def test_post_cost_keeps_its_sign(tmp_path, capsys):
    # a floating level that helps gives a negative cost
    supply = 1.2
    write_run(tmp_path, supply, gains=(6, 4, 8), bit_line_kick=-0.05)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["kick_mv"] == pytest.approx(-50, abs=0.1)
    assert figures["kick_cost_mv"] == pytest.approx(-25, abs=2)


# kick on the floating bit line

def test_kick_is_read_one_delay_after_the_edge():
    # BL climbs 0.1 V/ns from the mid-supply crossing at 1.05 ns, so the sample
    # 1 ns later gives 100 mV, and a sample at the edge or 2 ns on would not
    supply = 1.2
    time = np.linspace(0, 4e-9, 4001)
    pre_n = pre_n_edge(time, supply)
    bit_line = VPC + 0.1e9 * np.clip(time - 1.05e-9, 0.0, None)
    edge, value = snm.kick(time, pre_n, bit_line, np.full_like(time, VPC), supply)
    assert edge == pytest.approx(1.05e-9, abs=1e-12)
    assert value == pytest.approx(0.1, abs=1e-4)
    _, later = snm.kick(time, pre_n, bit_line, np.full_like(time, VPC), supply, delay=2e-9)
    assert later == pytest.approx(0.2, abs=1e-4)


def test_kick_is_taken_against_vpc_at_the_sample():
    supply = 1.2
    time = np.linspace(0, 3e-9, 1501)
    pre_n = pre_n_edge(time, supply)
    vpc = np.where(time < 1.5e-9, VPC, VPC + 0.01)
    _, value = snm.kick(time, pre_n, np.full_like(time, VPC + 0.15), vpc, supply)
    assert value == pytest.approx(0.14, abs=1e-6)


def test_kick_keeps_its_sign():
    supply = 1.2
    time = np.linspace(0, 3e-9, 1501)
    pre_n = pre_n_edge(time, supply)
    bit_line = VPC - 0.03 * np.clip((time - 1.0e-9) / 0.2e-9, 0.0, 1.0)
    _, value = snm.kick(time, pre_n, bit_line, np.full_like(time, VPC), supply)
    assert value == pytest.approx(-0.03, abs=1e-6)


def test_kick_takes_the_rising_edge():
    # PRE_N low, a rise at 1 ns, a fall at 2 ns and a second rise at 3 ns
    supply = 1.2
    time = np.linspace(0, 5e-9, 2501)
    pre_n = pre_n_edge(time, supply) - pre_n_edge(time, supply, start=2e-9) + pre_n_edge(time, supply, start=3e-9)
    bit_line = np.where(time < 2.5e-9, VPC + 0.15, VPC + 0.05)
    edge, value = snm.kick(time, pre_n, bit_line, np.full_like(time, VPC), supply)
    assert edge == pytest.approx(1.05e-9, abs=1e-12)
    assert value == pytest.approx(0.15, abs=1e-6)


def test_kick_without_a_rising_edge_fails():
    supply = 1.2
    time = np.linspace(0, 3e-9, 1501)
    flat = np.full_like(time, VPC)
    with pytest.raises(snm.ButterflyError, match="never rises"):
        snm.kick(time, np.zeros_like(time), flat, flat, supply)
    with pytest.raises(snm.ButterflyError, match="starts at"):
        snm.kick(time, supply - pre_n_edge(time, supply), flat, flat, supply)


def test_kick_past_the_end_of_the_transient_fails():
    supply = 1.2
    time = np.linspace(0, 1.8e-9, 901)
    flat = np.full_like(time, VPC)
    with pytest.raises(snm.ButterflyError, match="before the sample"):
        snm.kick(time, pre_n_edge(time, supply), flat, flat, supply)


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


def test_missing_kick_or_floating_butterfly_fails(tmp_path, capsys):
    supply = 1.2
    for name in ("kick.txt", "butterfly_float.txt"):
        write_run(tmp_path, supply)
        (tmp_path / name).unlink()
        code, figures, error = run_main(tmp_path, capsys)
        assert code != 0
        assert f"{name}: no such file" in error
        assert not figures


def test_garbled_kick_fails(tmp_path, capsys):
    supply = 1.2
    write_run(tmp_path, supply)
    path = tmp_path / "kick.txt"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "kick.txt:701: not a number" in error
    assert not figures

    write_run(tmp_path, supply)
    path.write_text(path.read_text().replace("v(xsense.ref_sample)", "v(ref_sample)"))
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "no v(xsense.ref_sample)" in error
    assert not figures


def test_floating_butterfly_held_at_another_level_fails(tmp_path, capsys):
    # the deck held BL at VPC, without the kick the post measures
    supply = 1.2
    write_run(tmp_path, supply, held=VPC)
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "VPC plus the kick" in error
    assert not figures

    write_run(tmp_path, supply)
    path = tmp_path / "butterfly_float.txt"
    lines = path.read_text().splitlines()
    fields = lines[400].split()
    fields[-1] = f"{VPC:.10e}"
    lines[400] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main(tmp_path, capsys)
    assert code != 0
    assert "moves by" in error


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
