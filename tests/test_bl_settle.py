import numpy as np
import pytest

from bosun_measure import bl_settle
from tables import printed_figures, write_table


VDD = 1.2
TAP = 0.9
REF = 0.78
STEP = 5e-12
EDGE = 50e-12
# precharge ends at 3.75 ns and then every 10 ns, as in the fast-mode bench: one before the
# first read, eight after the all-zeros reads and four more after mixed cycles
ENDS = [3.75e-9 + 10e-9 * k for k in range(13)]
TIME = np.arange(0, ENDS[-1] + 6e-9, STEP)


def precharge_n():
    signal = np.zeros_like(TIME)
    for end in ENDS:
        rise = np.clip((TIME - end) / EDGE, 0, 1)
        signal = np.maximum(signal, rise * (TIME < end + 5e-9))
    return signal * VDD


def level(base, errors, kick=0.0):
    """base plus errors[k] during precharge k, kicked once PRE_N starts to rise."""
    line = np.full_like(TIME, base)
    for end, error in zip(ENDS, errors):
        line[(TIME > end - 2e-9) & (TIME <= end)] += error
        line[(TIME > end) & (TIME < end + 1e-9)] += error + kick
    return line


def run(tmp_path, capsys, lines, pre=None, vpc=None, samples=None):
    pre = precharge_n() if pre is None else pre
    columns = [("v(PRE_N)", pre)]
    for name, line in zip(["v(BL0)", "v(BL8)", "v(BL15)"], lines):
        columns.append((name, line))
    columns += [("v(VPC)", level(TAP, [0] * 13) if vpc is None else vpc), ("vtap", np.full_like(TIME, TAP)),
                ("v(vpc_tap)", np.full_like(TIME, TAP)), ("v(ref_tap)", np.full_like(TIME, REF))]
    samples = [level(REF, [0] * 13)] * 3 if samples is None else samples
    for name, line in zip(["v(xsense0.ref_sample)", "v(xsense8.ref_sample)", "v(xsense15.ref_sample)"], samples):
        columns.append((name, line))
    path = write_table(tmp_path / "settle.txt", "time", TIME, columns)
    code = bl_settle.main([str(path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    figures = printed_figures(out)
    return code, figures, err


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_last_four_zero_reads_and_of_columns(tmp_path, capsys, swap):
    # column a's 9 mV falls in an early cycle and its 30 mV in a mixed one, both ignored
    a = level(TAP, [0, 9e-3, 0, 0, 0, 1e-3, -5e-3, 2e-3, 3e-3, 30e-3, 0, 0, 0])
    b = level(TAP, [0, 0, 0, 0, 0, 2e-3, 1e-3, 4e-3, 1e-3, 0, 0, 0, 0])
    c = level(TAP, [0] * 13)
    lines = [b, a, c] if swap else [a, b, c]
    code, figures, _ = run(tmp_path, capsys, lines)
    assert code == 0
    assert figures["bl_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_kick_after_precharge_is_reported_apart(tmp_path, capsys):
    line = level(TAP, [2e-3] * 13, kick=0.1)
    code, figures, _ = run(tmp_path, capsys, [line, line, line])
    assert code == 0
    assert figures["bl_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["bl_open_error_mv"] == pytest.approx(102.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_levels_from_the_last_four_ends(tmp_path, capsys, swap):
    # VPC 7 mV high during the zero reads, which the level figure ignores, then 3 mV high;
    # one reference sample ends 6 mV low, another 4 mV high, both after the mixed cycles
    vpc = level(TAP, [0] + [7e-3] * 8 + [1e-3, 3e-3, -2e-3, 1e-3])
    low = level(REF, [0] * 9 + [-2e-3, -6e-3, -1e-3, 0], kick=0.05)
    high = level(REF, [0] * 9 + [1e-3, 2e-3, 4e-3, 0])
    flat = level(REF, [0] * 13)
    samples = [high, low, flat] if swap else [low, high, flat]
    line = level(TAP, [0] * 13)
    code, figures, _ = run(tmp_path, capsys, [line, line, line], vpc=vpc, samples=samples)
    assert code == 0
    assert figures["vpc_level_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["ref_level_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["vpc_error_mv"] == pytest.approx(7.0, abs=0.01)


def test_no_mixed_cycles_fail(tmp_path, capsys):
    pre = precharge_n()
    pre[TIME > ENDS[9] - 1e-9] = 0
    line = level(TAP, [0] * 13)
    code, _, err = run(tmp_path, capsys, [line, line, line], pre=pre)
    assert code == 1
    assert "ends of precharge" in err


def test_too_few_cycles_fail(tmp_path, capsys):
    pre = precharge_n()
    pre[TIME > 40e-9] = 0
    line = level(TAP, [0] * 13)
    code, _, err = run(tmp_path, capsys, [line, line, line], pre=pre)
    assert code == 1
    assert "ends of precharge" in err


def test_missing_bit_line_fails(tmp_path, capsys):
    line = level(TAP, [0] * 13)
    code, _, err = run(tmp_path, capsys, [line, line])
    assert code == 1
    assert "v(bl15)" in err


def test_missing_reference_sample_fails(tmp_path, capsys):
    line = level(TAP, [0] * 13)
    code, _, err = run(tmp_path, capsys, [line, line, line], samples=[level(REF, [0] * 13)] * 2)
    assert code == 1
    assert "ref_sample" in err


def test_missing_file_fails(tmp_path, capsys):
    assert bl_settle.main([str(tmp_path / "none.txt"), "--vdd", str(VDD)]) == 1
    assert "no such file" in capsys.readouterr().err
