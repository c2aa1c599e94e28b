import os
import random
import subprocess
import sys

import pytest

from bosun_measure import offset

VDD = 1.2
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
HEADER = "# delta_v dout_v out_bl_v out_ref_v vdd_v"


def outputs(one):
    """DOUT, BL-side and reference-side StrongARM outputs of a resolved decision."""
    return (VDD, 1e-6, VDD) if one else (2e-6, VDD, 3e-6)


def step_line(delta, one):
    dout, out_bl, out_ref = outputs(one)
    return f"{delta:.7g} {dout} {out_bl} {out_ref} {VDD}"


def check_line(delta, one, dout=None, dout_before=None, first_one=None):
    """A DOUT check whose first read went to first_one (by default the other way)."""
    resolved_dout, out_bl, out_ref = outputs(one)
    dout = resolved_dout if dout is None else dout
    first_one = (not one) if first_one is None else first_one
    dout_before = outputs(first_one)[0] if dout_before is None else dout_before
    return f"check {delta:.7g} {dout_before} {dout} {out_bl} {out_ref} {VDD}"


def bisection(shift_v, reach=0.0512, halvings=7, balanced_v=None):
    """Step lines as the offset bench writes them, for a StrongARM switching at shift_v.
    An input within balanced_v of shift_v leaves the outputs unresolved and ends the search."""
    low, high = -reach, reach
    lines = []
    for _ in range(halvings):
        delta = (low + high) / 2
        if balanced_v is not None and abs(delta - shift_v) < balanced_v:
            lines.append(f"{delta:.7g} 0.4 0.55 0.62 {VDD}")
            return lines, delta
        one = delta > shift_v
        lines.append(step_line(delta, one))
        if one:
            high = delta
        else:
            low = delta
    return lines, (low + high) / 2


def bench_file(shift_v, **options):
    lines, switch_v = bisection(shift_v, **options)
    lines.append(check_line(switch_v - 5e-3, False))
    lines.append(check_line(switch_v + 5e-3, True))
    return [HEADER, *lines]


def write(tmp_path, lines):
    path = tmp_path / "decisions.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(path, *extra):
    return subprocess.run([sys.executable, "-m", "bosun_measure.offset", "--file", path, *extra],
                          capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def figure(result, name):
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return float(figures[name])


@pytest.mark.parametrize("shift_mv", [7.3, -4.1, 23.9])
def test_known_shift_recovered_with_sign(tmp_path, shift_mv):
    result = run(write(tmp_path, bench_file(shift_mv * 1e-3)))
    assert figure(result, "offset_mv") == pytest.approx(shift_mv, abs=0.4)


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_row_order_does_not_matter(tmp_path, order):
    lines = bench_file(-4.1e-3)
    rows = lines[1:]
    if order == "reversed":
        rows.reverse()
    else:
        random.Random(3).shuffle(rows)
    result = run(write(tmp_path, [HEADER, *rows]))
    assert figure(result, "offset_mv") == pytest.approx(-4.1, abs=0.4)


def test_unequal_brackets_in_both_orders():
    # the highest 0 and the lowest 1 are picked, whichever comes first
    decisions = [(-2e-3, 0), (0.5e-3, 1), (-0.3e-3, 0), (4e-3, 1)]
    assert offset.switching_point(decisions) == pytest.approx(0.1e-3, abs=1e-9)
    assert offset.switching_point(decisions[::-1]) == pytest.approx(0.1e-3, abs=1e-9)


def test_metastable_step_is_the_switching_point(tmp_path):
    lines = bench_file(3.3e-3, balanced_v=0.5e-3)
    assert any(" 0.55 0.62 " in line for line in lines)
    # the search stopped at 3.2 mV, with its bracket still 1.6 mV wide
    result = run(write(tmp_path, lines))
    assert figure(result, "offset_mv") == pytest.approx(3.2, abs=1e-6)


def test_metastable_step_outside_the_interval_fails(tmp_path):
    lines = bench_file(-4.1e-3)
    lines.append(f"0.02 0.4 0.55 0.62 {VDD}")
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "undecided" in result.stderr


@pytest.mark.parametrize("side", [0, 1])
def test_dout_disagreeing_at_five_millivolts_fails(tmp_path, side):
    lines = bench_file(2e-3)
    index = -2 if side == 0 else -1
    wrong_dout = outputs(not side)[0]
    lines[index] = check_line(2e-3 + (5e-3 if side else -5e-3), bool(side), dout=wrong_dout)
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "DOUT is" in result.stderr and "StrongARM decided" in result.stderr


def test_dout_halfway_at_check_fails(tmp_path):
    lines = bench_file(2e-3)
    lines[-1] = check_line(7e-3, True, dout=0.6)
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "DOUT is 0.600 V" in result.stderr


def test_first_read_not_set_fails(tmp_path):
    lines = bench_file(2e-3)
    lines[-1] = check_line(7e-3, True, dout_before=VDD)
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "not the first read's 0" in result.stderr


def test_decision_held_from_first_read_passes(tmp_path):
    # the StrongARM keeps the first read's decision 5 mV past the offset, and DOUT agrees
    lines = bench_file(2e-3)
    lines[-2] = check_line(-3e-3, True, first_one=True)
    result = run(write(tmp_path, lines))
    assert figure(result, "offset_mv") == pytest.approx(2.0, abs=0.4)


def test_undecided_check_fails(tmp_path):
    lines = bench_file(2e-3)
    lines[-1] = f"check 0.007 2e-6 0.6 0.55 0.62 {VDD}"
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "cannot be judged" in result.stderr


def test_check_at_the_wrong_distance_fails(tmp_path):
    lines = bench_file(2e-3)
    lines[-1] = check_line(12e-3, True)
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "from the offset" in result.stderr


def test_missing_checks_fail(tmp_path):
    lines = bench_file(2e-3)[:-1]
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "one DOUT check below and one above" in result.stderr


def test_magnitude_needs_no_checks(tmp_path):
    lines, _ = bisection(-4.1e-3)
    result = run(write(tmp_path, [HEADER, *lines]), "--magnitude")
    assert figure(result, "offset_mean_mv") == pytest.approx(4.1, abs=0.4)
    assert figure(result, "offset_signed_mv") == pytest.approx(-4.1, abs=0.4)


def test_kick_bench_case():
    # decisions written by the kick bench at tt in fast mode
    result = run(os.path.join(CASES, "offset_decisions_tt_fast.txt"), "--magnitude")
    assert figure(result, "offset_signed_mv") == pytest.approx(-0.879, abs=0.01)


@pytest.mark.parametrize("name, offset_mv", [
    # ss, fast mode, sample 1
    ("offset_decisions_ss_fast_sample1.txt", -2.0),
    # fs, fast mode, sample 9: at 3.2 mV the StrongARM is still resolving and DOUT still
    # holds the first read's 1
    ("offset_decisions_fs_fast_sample9.txt", 3.6),
    # fs, margin mode, sample 14: undecided at 1.6 mV, where the search stopped
    ("offset_decisions_fs_margin_sample14.txt", 1.6),
])
def test_offset_bench_cases(name, offset_mv):
    result = run(os.path.join(CASES, name))
    assert figure(result, "offset_mv") == pytest.approx(offset_mv, abs=0.01)


def test_non_monotonic_fails(tmp_path):
    lines = bench_file(2e-3)
    lines.append(step_line(0.05, False))
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "monotonic" in result.stderr


def test_never_switching_fails(tmp_path):
    lines = bench_file(0.15)
    lines.append(step_line(0.1024, False))
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "never switch" in result.stderr


def test_wide_search_fails(tmp_path):
    lines, switch_v = bisection(1e-3, halvings=5)
    lines += [check_line(switch_v - 5e-3, False), check_line(switch_v + 5e-3, True)]
    result = run(write(tmp_path, [HEADER, *lines]))
    assert result.returncode != 0
    assert "wide" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no decisions file" in result.stderr


def test_empty_file_fails(tmp_path):
    result = run(write(tmp_path, [HEADER]))
    assert result.returncode != 0
    assert "no decisions" in result.stderr


@pytest.mark.parametrize("line", [
    "0.01 1.2 1e-6 1.2",
    "0.01 1.2 x 1.2 1.2",
    "0.01 nan 0 1.2 1.2",
    "check 0.007 0 1.2 1e-6 1.2",
    "chek 0.007 0 1.2 1e-6 1.2 1.2",
])
def test_garbled_line_fails(tmp_path, line):
    result = run(write(tmp_path, bench_file(0.0) + [line]))
    assert result.returncode != 0
    assert "offset:" in result.stderr


def test_garbled_binary_file_fails(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_bytes(b"\x00\x9f\x13 garbage\n")
    result = run(str(path))
    assert result.returncode != 0
    assert "not a text file" in result.stderr


def test_bench_failure_line_fails(tmp_path):
    result = run(write(tmp_path, bench_file(0.0) + ["failed no decision sample"]))
    assert result.returncode != 0
    assert "bench reported" in result.stderr


def test_zero_supply_fails(tmp_path):
    lines = bench_file(0.0)
    lines.append("0.05 1.2 1e-6 1.2 0")
    result = run(write(tmp_path, lines))
    assert result.returncode != 0
    assert "supply" in result.stderr
