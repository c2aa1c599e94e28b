import numpy as np
import pytest

from bosun_measure import pregen_offset
from tables import write_table


TIME = np.linspace(0, 1e-6, 501)
TAP = np.full_like(TIME, 0.9)


def run(tmp_path, capsys, vpc, time=TIME, tap=TAP):
    path = write_table(tmp_path / "offset.txt", "time", time, [("v(VPC)", vpc), ("vtap", tap)])
    code = pregen_offset.main([str(path)])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("offset", [3e-3, -2e-3])
def test_signed_offset(tmp_path, capsys, offset):
    vpc = TAP + offset + 0.2 * np.exp(-TIME / 20e-9)
    code, out, _ = run(tmp_path, capsys, vpc)
    assert code == 0
    assert float(out.split(" = ")[1]) == pytest.approx(offset * 1e3, abs=0.01)


def test_drift_fails(tmp_path, capsys):
    vpc = TAP + 2e-3 * TIME / 1e-6
    code, _, err = run(tmp_path, capsys, vpc)
    assert code == 1
    assert "still moves" in err


def test_short_run_fails(tmp_path, capsys):
    short = TIME[:50]
    code, _, err = run(tmp_path, capsys, TAP[:50] + 1e-3, time=short, tap=TAP[:50])
    assert code == 1
    assert "shorter" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "offset.txt"
    path.write_text("time v(VPC) vtap\n0 0.9\n1e-9 0.9 0.9\n2e-9 0.9 0.9\n")
    assert pregen_offset.main([str(path)]) == 1
    assert "fields" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert pregen_offset.main([str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
