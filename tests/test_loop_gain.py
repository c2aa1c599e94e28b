import numpy as np
import pytest
from scipy.optimize import brentq

from bosun_measure import loop_gain
from tables import printed_figures, write_table


FREQUENCY = np.logspace(2, 10, 321)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact(gain, first, second):
    def magnitude(f):
        return gain / np.hypot(1, f / first) / np.hypot(1, f / second) - 1
    unity = brentq(magnitude, first, 1e12)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return margin, unity


NAMES = ["loop_fast_open", "loop_fast_closed", "loop_margin_open", "loop_margin_closed"]


def run(tmp_path, capsys, *loops):
    if len(loops) == 1:
        loops = loops * 4
    path = write_table(tmp_path / "loop.txt", "frequency", FREQUENCY, list(zip(NAMES, loops)))
    code = loop_gain.main([str(path)])
    out, err = capsys.readouterr()
    figures = printed_figures(out)
    return code, figures, err


def test_known_two_pole_loop(tmp_path, capsys):
    margin, unity = exact(100, 1e6, 150e6)
    code, figures, _ = run(tmp_path, capsys, two_pole(100, 1e6, 150e6))
    assert code == 0
    assert figures["pm_open_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("narrow_case", range(4))
def test_worst_of_modes_and_switches(tmp_path, capsys, narrow_case):
    loops = [two_pole(100, 1e6, 400e6)] * 4
    loops[narrow_case] = two_pole(100, 1e6, 90e6)
    code, figures, _ = run(tmp_path, capsys, *loops)
    assert code == 0
    low = exact(100, 1e6, 90e6)[0]
    high = exact(100, 1e6, 400e6)[0]
    assert low < high - 10
    assert figures["phase_margin_deg"] == pytest.approx(low, abs=0.3)
    switch = "open" if narrow_case % 2 == 0 else "closed"
    other = "closed" if switch == "open" else "open"
    assert figures[f"pm_{switch}_deg"] == pytest.approx(low, abs=0.3)
    assert figures[f"pm_{other}_deg"] == pytest.approx(high, abs=0.3)


def test_inverted_loop_fails(tmp_path, capsys):
    loops = [two_pole(100, 1e6, 150e6)] * 4
    loops[2] = -loops[2]
    code, _, err = run(tmp_path, capsys, *loops)
    assert code == 1
    assert "feedback sign" in err


def test_loop_that_never_crosses_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, two_pole(1e6, 1e6, 1e12))
    assert code == 1
    assert "never falls below 1" in err


def test_missing_file_fails(tmp_path, capsys):
    assert loop_gain.main([str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    loop = two_pole(100, 1e6, 150e6)
    path = write_table(tmp_path / "loop.txt", "frequency", FREQUENCY, [(name, loop) for name in NAMES])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert loop_gain.main([str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_case_fails(tmp_path, capsys):
    loop = two_pole(100, 1e6, 150e6)
    path = write_table(tmp_path / "loop.txt", "frequency", FREQUENCY, [(name, loop) for name in NAMES[:3]])
    assert loop_gain.main([str(path)]) == 1
    assert "loop_margin_closed" in capsys.readouterr().err
