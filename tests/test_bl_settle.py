import numpy as np
import pytest

from bosun_measure import bl_settle
from tables import printed_figures, write_table


VDD = 1.2
TAP = 0.9
STEP = 5e-12
TIME = np.arange(0, 86e-9, STEP)
EDGE = 50e-12
# precharge ends at 3.75 ns and then every 10 ns, as in the fast-mode bench
ENDS = [3.75e-9 + 10e-9 * k for k in range(9)]


def precharge_n():
    signal = np.zeros_like(TIME)
    for end in ENDS:
        rise = np.clip((TIME - end) / EDGE, 0, 1)
        signal = np.maximum(signal, rise * (TIME < end + 5e-9))
    return signal * VDD


def bit_line(errors, kick=0.0):
    """BL at the tap plus errors[k] during precharge k, kicked up once PRE_N starts to rise."""
    line = np.full_like(TIME, TAP)
    for end, error in zip(ENDS, errors):
        line[(TIME > end - 2e-9) & (TIME <= end)] += error
        line[(TIME > end) & (TIME < end + 1e-9)] += error + kick
    return line


def run(tmp_path, capsys, lines, pre=None):
    pre = precharge_n() if pre is None else pre
    columns = [("v(PRE_N)", pre)]
    for name, line in zip(["v(BL0)", "v(BL8)", "v(BL15)"], lines):
        columns.append((name, line))
    columns += [("v(VPC)", np.full_like(TIME, TAP)), ("vtap", np.full_like(TIME, TAP))]
    path = write_table(tmp_path / "settle.txt", "time", TIME, columns)
    code = bl_settle.main([str(path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    figures = printed_figures(out)
    return code, figures, err


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_last_four_and_of_columns(tmp_path, capsys, swap):
    # column a's 9 mV falls in an early cycle and is ignored
    a = bit_line([0, 9e-3, 0, 0, 0, 1e-3, -5e-3, 2e-3, 3e-3])
    b = bit_line([0, 0, 0, 0, 0, 2e-3, 1e-3, 4e-3, 1e-3])
    c = bit_line([0] * 9)
    lines = [b, a, c] if swap else [a, b, c]
    code, figures, _ = run(tmp_path, capsys, lines)
    assert code == 0
    assert figures["bl_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_kick_after_precharge_is_reported_apart(tmp_path, capsys):
    line = bit_line([2e-3] * 9, kick=0.1)
    code, figures, _ = run(tmp_path, capsys, [line, line, line])
    assert code == 0
    assert figures["bl_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["bl_open_error_mv"] == pytest.approx(102.0, abs=0.01)


def test_too_few_cycles_fail(tmp_path, capsys):
    pre = precharge_n()
    pre[TIME > 40e-9] = 0
    line = bit_line([0] * 9)
    code, _, err = run(tmp_path, capsys, [line, line, line], pre=pre)
    assert code == 1
    assert "ends of precharge" in err


def test_missing_bit_line_fails(tmp_path, capsys):
    line = bit_line([0] * 9)
    code, _, err = run(tmp_path, capsys, [line, line])
    assert code == 1
    assert "v(bl15)" in err


def test_missing_file_fails(tmp_path, capsys):
    assert bl_settle.main([str(tmp_path / "none.txt"), "--vdd", str(VDD)]) == 1
    assert "no such file" in capsys.readouterr().err
