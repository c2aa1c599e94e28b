import numpy as np
import pytest

from bosun_measure import startup
from tables import printed_figures, write_table


VDD = 1.2
TAU = 0.4e-6
RAMPS = {"10ns": 10e-9, "1us": 1e-6, "100us": 100e-6}


def waveforms(ramp, settling=True, glitch_at=None, final_error=0.0):
    """Supply ramp, VPC and tap; VPC starts 0.5 V low at the end of the ramp when settling."""
    time = np.union1d(np.linspace(0, ramp, 201), np.linspace(ramp, ramp + 7e-6, 7001))
    supply = np.clip(time / ramp, 0, 1) * VDD
    tap = 0.75 * supply
    vpc = tap + final_error
    if settling:
        vpc = vpc - 0.5 * np.exp(-np.clip(time - ramp, 0, None) / TAU)
    if glitch_at is not None:
        vpc = vpc - 0.05 * ((time > glitch_at) & (time < glitch_at + 50e-9))
    return time, supply, vpc, tap


def write_ramp(folder, ramp, fast, margin=None):
    time, supply, vpc, tap = fast
    margin = (vpc, tap) if margin is None else margin
    columns = [("v(VDD)", supply), ("v(VPC_FAST)", vpc), ("vtap_fast", tap),
               ("v(VPC_MARGIN)", margin[0]), ("vtap_margin", margin[1])]
    write_table(folder / f"startup_{ramp}.txt", "time", time, columns)


def run(folder, capsys):
    code = startup.main([str(folder), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    return code, printed_figures(out), err


def expected_us(ramp):
    return (ramp + TAU * np.log(0.5 / 0.020) - 0.9 * ramp) * 1e6


def test_exponential_settling_after_fast_ramp(tmp_path, capsys):
    write_ramp(tmp_path, "10ns", waveforms(10e-9))
    write_ramp(tmp_path, "1us", waveforms(1e-6, settling=False))
    write_ramp(tmp_path, "100us", waveforms(100e-6, settling=False))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["settle_ramp_10ns_us"] == pytest.approx(expected_us(10e-9), abs=0.005)
    assert figures["settle_ramp_1us_us"] == 0
    assert figures["settle_ramp_100us_us"] == 0
    assert figures["settle_us"] == pytest.approx(expected_us(10e-9), abs=0.005)


@pytest.mark.parametrize("slow_ramp", list(RAMPS))
def test_worst_ramp_is_picked(tmp_path, capsys, slow_ramp):
    for ramp, seconds in RAMPS.items():
        write_ramp(tmp_path, ramp, waveforms(seconds, settling=(ramp == slow_ramp)))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected_us(RAMPS[slow_ramp]), abs=0.005)
    for ramp in RAMPS:
        if ramp != slow_ramp:
            assert figures[f"settle_ramp_{ramp}_us"] == 0


@pytest.mark.parametrize("late_mode", ["fast", "margin"])
def test_late_excursion_counts_in_either_mode(tmp_path, capsys, late_mode):
    for ramp, seconds in RAMPS.items():
        write_ramp(tmp_path, ramp, waveforms(seconds, settling=False))
    plain = waveforms(1e-6)
    late = waveforms(1e-6, glitch_at=5e-6)
    if late_mode == "fast":
        write_ramp(tmp_path, "1us", late, margin=plain[2:])
    else:
        write_ramp(tmp_path, "1us", plain, margin=late[2:])
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures[f"settle_{late_mode}_us"] == pytest.approx(5.05 - 0.9, abs=0.005)
    assert figures["settle_ramp_1us_us"] == pytest.approx(5.05 - 0.9, abs=0.005)
    assert figures["settle_us"] == pytest.approx(5.05 - 0.9, abs=0.005)


def test_never_settles_fails(tmp_path, capsys):
    for ramp, seconds in RAMPS.items():
        write_ramp(tmp_path, ramp, waveforms(seconds, final_error=0.03 if ramp == "100us" else 0.0))
    code, _, err = run(tmp_path, capsys)
    assert code == 1
    assert "100us ramp" in err and "never settled" in err


def test_supply_that_stays_low_fails(tmp_path, capsys):
    for ramp, seconds in RAMPS.items():
        time, supply, vpc, tap = waveforms(seconds)
        write_ramp(tmp_path, ramp, (time, 0.5 * supply if ramp == "10ns" else supply, vpc, tap))
    code, _, err = run(tmp_path, capsys)
    assert code == 1
    assert "never reaches 90%" in err


def test_missing_vector_fails(tmp_path, capsys):
    for ramp, seconds in RAMPS.items():
        write_ramp(tmp_path, ramp, waveforms(seconds))
    time, supply, vpc, tap = waveforms(1e-6)
    columns = [("v(VDD)", supply), ("v(VPC_FAST)", vpc), ("vtap_fast", tap), ("v(VPC_MARGIN)", vpc)]
    write_table(tmp_path / "startup_1us.txt", "time", time, columns)
    assert startup.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "vtap_margin" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    for ramp, seconds in RAMPS.items():
        write_ramp(tmp_path, ramp, waveforms(seconds))
    path = tmp_path / "startup_10ns.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert startup.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_ramp_fails(tmp_path, capsys):
    write_ramp(tmp_path, "10ns", waveforms(10e-9))
    write_ramp(tmp_path, "1us", waveforms(1e-6))
    assert startup.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "startup_100us.txt: no such file" in capsys.readouterr().err


def test_table_of_another_ramp_fails(tmp_path, capsys):
    write_ramp(tmp_path, "10ns", waveforms(10e-9))
    write_ramp(tmp_path, "1us", waveforms(1e-6))
    write_ramp(tmp_path, "100us", waveforms(1e-6))
    assert startup.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "not after a 100us ramp" in capsys.readouterr().err
