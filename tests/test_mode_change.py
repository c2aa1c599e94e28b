import numpy as np
import pytest

from bosun_measure import mode_change
from tables import printed_figures, write_table


VDD = 1.2
TIME = np.linspace(0, 3e-6, 30001)
TAPS = {"vpc": {"fast": 0.902, "margin": 0.718}, "vref": {"fast": 0.781, "margin": 0.598}}


def mode_wave(edges, first="fast"):
    """MODE with 50 ps edges at the given (seconds, new mode) pairs."""
    level = np.full_like(TIME, VDD if first == "margin" else 0.0)
    for start, new in edges:
        step = np.clip((TIME - start) / 50e-12 + 0.5, 0, 1)
        level = level + step * ((VDD if new == "margin" else 0.0) - level)
    return level


def node_wave(node, edges, taus, first="fast"):
    """Node moving exponentially from the old tap to the new one after each edge."""
    value = np.full_like(TIME, TAPS[node][first])
    for start, new in edges:
        after = TIME >= start
        target = TAPS[node][new]
        value[after] = target + (value[after] - target) * np.exp(-(TIME[after] - start) / taus[new])
    return value


def columns(edges, vpc_taus, vref_taus, first="fast"):
    return [("v(MODE)", mode_wave(edges, first)),
            ("v(VPC)", node_wave("vpc", edges, vpc_taus, first)),
            ("v(VREF)", node_wave("vref", edges, vref_taus, first)),
            ("vpc_tap_fast", np.full_like(TIME, TAPS["vpc"]["fast"])),
            ("vpc_tap_margin", np.full_like(TIME, TAPS["vpc"]["margin"])),
            ("vref_tap_fast", np.full_like(TIME, TAPS["vref"]["fast"])),
            ("vref_tap_margin", np.full_like(TIME, TAPS["vref"]["margin"]))]


def run(path, capsys):
    code = mode_change.main([str(path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    return code, printed_figures(out), err


EDGES = [(0.2e-6, "margin"), (1.7e-6, "fast")]


def expected_mv(node, tau):
    return 1e3 * abs(TAPS[node]["fast"] - TAPS[node]["margin"]) * np.exp(-1.28 / tau)


@pytest.mark.parametrize("slow", ["fast", "margin"])
def test_errors_when_busy_falls(tmp_path, capsys, slow):
    quick = "margin" if slow == "fast" else "fast"
    vpc_taus = {slow: 0.3e-6, quick: 0.25e-6}
    vref_taus = {slow: 0.5e-6, quick: 0.4e-6}
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns(EDGES, vpc_taus, vref_taus))
    code, figures, _ = run(path, capsys)
    assert code == 0
    for new in ("fast", "margin"):
        assert figures[f"vpc_error_{new}_mv"] == pytest.approx(expected_mv("vpc", vpc_taus[new] * 1e6), rel=0.01)
        assert figures[f"vref_error_{new}_mv"] == pytest.approx(expected_mv("vref", vref_taus[new] * 1e6), rel=0.01)
    assert figures["vpc_error_mv"] == pytest.approx(expected_mv("vpc", 0.3), rel=0.01)
    assert figures["vref_error_mv"] == pytest.approx(expected_mv("vref", 0.5), rel=0.01)
    assert figures["vref_error_mv"] == pytest.approx(14.14, abs=0.05)


def test_margin_first(tmp_path, capsys):
    edges = [(0.2e-6, "fast"), (1.7e-6, "margin")]
    vpc_taus = {"fast": 0.3e-6, "margin": 0.2e-6}
    vref_taus = {"fast": 0.35e-6, "margin": 0.5e-6}
    data = columns(edges, vpc_taus, vref_taus, first="margin")
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, data)
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["vpc_error_fast_mv"] == pytest.approx(expected_mv("vpc", 0.3), rel=0.01)
    assert figures["vref_error_margin_mv"] == pytest.approx(expected_mv("vref", 0.5), rel=0.01)
    assert figures["vpc_error_mv"] == pytest.approx(expected_mv("vpc", 0.3), rel=0.01)
    assert figures["vref_error_mv"] == pytest.approx(expected_mv("vref", 0.5), rel=0.01)


def test_error_against_the_old_tap_is_not_taken(tmp_path, capsys):
    taus = {"fast": 5e-6, "margin": 5e-6}
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns(EDGES, taus, taus))
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["vpc_error_margin_mv"] == pytest.approx(184 * np.exp(-1.28 / 5), rel=0.01)


def test_no_mode_edge_fails(tmp_path, capsys):
    taus = {"fast": 0.3e-6, "margin": 0.3e-6}
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns([], taus, taus))
    code, _, err = run(path, capsys)
    assert code == 1
    assert "found none" in err


def test_one_direction_only_fails(tmp_path, capsys):
    taus = {"fast": 0.3e-6, "margin": 0.3e-6}
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns(EDGES[:1], taus, taus))
    code, _, err = run(path, capsys)
    assert code == 1
    assert "found ['margin']" in err


def test_run_ending_before_busy_falls_fails(tmp_path, capsys):
    taus = {"fast": 0.3e-6, "margin": 0.3e-6}
    edges = [(0.2e-6, "margin"), (2.0e-6, "fast")]
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns(edges, taus, taus))
    code, _, err = run(path, capsys)
    assert code == 1
    assert "before BUSY falls after the change to fast mode" in err


def test_second_change_within_busy_fails(tmp_path, capsys):
    taus = {"fast": 0.3e-6, "margin": 0.3e-6}
    edges = [(0.2e-6, "margin"), (1.0e-6, "fast")]
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns(edges, taus, taus))
    code, _, err = run(path, capsys)
    assert code == 1
    assert "changes again" in err


def test_missing_tap_fails(tmp_path, capsys):
    taus = {"fast": 0.3e-6, "margin": 0.3e-6}
    data = [column for column in columns(EDGES, taus, taus) if column[0] != "vref_tap_margin"]
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, data)
    code, _, err = run(path, capsys)
    assert code == 1
    assert "vref_tap_margin" in err


def test_garbled_table_fails(tmp_path, capsys):
    taus = {"fast": 0.3e-6, "margin": 0.3e-6}
    path = write_table(tmp_path / "mode_change.txt", "time", TIME, columns(EDGES, taus, taus))
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run(path, capsys)
    assert code == 1
    assert "fields" in err


def test_missing_file_and_supply_fail(tmp_path, capsys, monkeypatch):
    code, _, err = run(tmp_path / "none.txt", capsys)
    assert code == 1
    assert "no such file" in err
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert mode_change.main([str(tmp_path / "none.txt")]) == 1
    assert "no supply" in capsys.readouterr().err
