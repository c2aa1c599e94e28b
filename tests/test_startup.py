import numpy as np
import pytest

from bosun_measure import startup
from tables import printed_figures, write_table


VDD = 1.2
TIME = np.linspace(0, 8e-6, 8001)
RAMP_END = 1e-6
TAU = 0.4e-6
START = 0.9e-6


def waveforms(glitch_at=None, final_error=0.0):
    supply = np.clip(TIME / RAMP_END, 0, 1) * VDD
    tap = 0.75 * supply
    vpc = tap - 0.5 * np.exp(-np.clip(TIME - RAMP_END, 0, None) / TAU) * (TIME >= 0) + final_error
    if glitch_at is not None:
        vpc = vpc - 0.05 * ((TIME > glitch_at) & (TIME < glitch_at + 50e-9))
    return supply, vpc, tap


def run(tmp_path, capsys, supply, vpc, tap, margin=None):
    margin = (vpc, tap) if margin is None else margin
    columns = [("v(VDD)", supply), ("v(VPC_FAST)", vpc), ("vtap_fast", tap),
               ("v(VPC_MARGIN)", margin[0]), ("vtap_margin", margin[1])]
    path = write_table(tmp_path / "startup.txt", "time", TIME, columns)
    code = startup.main([str(path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    figures = printed_figures(out)
    return code, figures, err


def test_exponential_settling(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, *waveforms())
    expected = RAMP_END + TAU * np.log(0.5 / 0.020) - START
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.005)


@pytest.mark.parametrize("late_mode", ["fast", "margin"])
def test_late_excursion_counts_in_either_mode(tmp_path, capsys, late_mode):
    supply, vpc, tap = waveforms()
    _, late, _ = waveforms(glitch_at=5e-6)
    if late_mode == "fast":
        code, figures, _ = run(tmp_path, capsys, supply, late, tap, margin=(vpc, tap))
    else:
        code, figures, _ = run(tmp_path, capsys, supply, vpc, tap, margin=(late, tap))
    assert code == 0
    assert figures[f"settle_{late_mode}_us"] == pytest.approx(5.05 - 0.9, abs=0.005)
    assert figures["settle_us"] == pytest.approx(5.05 - 0.9, abs=0.005)


def test_never_settles_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, *waveforms(final_error=0.03))
    assert code == 1
    assert "never settled" in err


def test_supply_that_stays_low_fails(tmp_path, capsys):
    supply, vpc, tap = waveforms()
    code, _, err = run(tmp_path, capsys, 0.5 * supply, vpc, tap)
    assert code == 1
    assert "never reaches 90%" in err


def test_missing_vector_fails(tmp_path, capsys):
    supply, vpc, tap = waveforms()
    columns = [("v(VDD)", supply), ("v(VPC_FAST)", vpc), ("vtap_fast", tap), ("v(VPC_MARGIN)", vpc)]
    path = write_table(tmp_path / "startup.txt", "time", TIME, columns)
    assert startup.main([str(path), "--vdd", str(VDD)]) == 1
    assert "vtap_margin" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert startup.main([str(tmp_path / "none.txt"), "--vdd", str(VDD)]) == 1
    assert "no such file" in capsys.readouterr().err
