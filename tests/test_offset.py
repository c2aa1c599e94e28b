import os
import subprocess
import sys

import pytest

from bosun_measure import offset

VDD = 1.2
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bisection(shift_v, low=-0.1, high=0.1, halvings=10):
    """Decision lines as the offset bench writes them, for an amplifier that switches at shift_v."""
    lines = ["# delta_v dout_v out_bl_v out_ref_v vdd_v"]
    probes = [low, high]
    for probe in range(halvings + 2):
        delta = probes[probe] if probe < 2 else (low + high) / 2
        one = delta > shift_v
        if one:
            lines.append(f"{delta:.7g} {VDD} 1e-6 {VDD} {VDD}")
        else:
            lines.append(f"{delta:.7g} 2e-6 {VDD} 3e-6 {VDD}")
        if probe >= 2:
            if one:
                high = delta
            else:
                low = delta
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    return str(path)


def run(path, *extra):
    return subprocess.run([sys.executable, "-m", "bosun_measure.offset", "--file", path, *extra],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("shift_mv", [7.3, -4.1])
def test_known_shift_recovered_with_sign(tmp_path, shift_mv):
    path = write(tmp_path, bisection(shift_mv * 1e-3))
    result = run(path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "offset_mv"
    assert float(value) == pytest.approx(shift_mv, abs=0.2)


def test_magnitude_for_kickback(tmp_path):
    result = run(write(tmp_path, bisection(-4.1e-3)), "--magnitude")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_mean_mv"]) == pytest.approx(4.1, abs=0.2)
    assert float(figures["offset_signed_mv"]) == pytest.approx(-4.1, abs=0.2)


def test_bench_output_case():
    # decisions written by the kick bench at tt in fast mode
    path = os.path.join(ROOT, "tests", "cases", "offset_decisions_tt_fast.txt")
    rows = offset.read_decisions(path)
    assert offset.switching_point([offset.classify(row) for row in rows]) * 1e3 == \
        pytest.approx(-0.879, abs=0.01)


def test_non_monotonic_fails(tmp_path):
    text = bisection(2e-3) + f"0.05 2e-6 {VDD} 3e-6 {VDD}\n"
    result = run(write(tmp_path, text))
    assert result.returncode != 0
    assert "monotonic" in result.stderr


def test_never_switching_fails(tmp_path):
    result = run(write(tmp_path, bisection(0.15)))
    assert result.returncode != 0
    assert "never switch" in result.stderr


def test_wide_search_fails(tmp_path):
    result = run(write(tmp_path, bisection(1e-3, halvings=3)))
    assert result.returncode != 0
    assert "wide" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no decisions file" in result.stderr


def test_empty_file_fails(tmp_path):
    result = run(write(tmp_path, "# delta_v dout_v out_bl_v out_ref_v vdd_v\n"))
    assert result.returncode != 0
    assert "no decisions" in result.stderr


@pytest.mark.parametrize("line", ["0.01 1.2 1e-6 1.2", "0.01 1.2 x 1.2 1.2", "0.01 nan 0 1.2 1.2"])
def test_garbled_line_fails(tmp_path, line):
    result = run(write(tmp_path, bisection(0.0) + line + "\n"))
    assert result.returncode != 0


def test_bench_failure_line_fails(tmp_path):
    result = run(write(tmp_path, bisection(0.0) + "failed no decision sample\n"))
    assert result.returncode != 0
    assert "bench reported" in result.stderr


def test_unresolved_decision_fails(tmp_path):
    result = run(write(tmp_path, bisection(0.0) + f"0.01 0.6 0.5 0.5 {VDD}\n"))
    assert result.returncode != 0
    assert "not at a rail" in result.stderr


def test_latch_disagreeing_with_strongarm_fails(tmp_path):
    result = run(write(tmp_path, bisection(0.0) + f"0.01 {VDD} {VDD} 1e-6 {VDD}\n"))
    assert result.returncode != 0
    assert "StrongARM" in result.stderr
