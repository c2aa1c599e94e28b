import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "logic_bench.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

LOG = """bosun_logic_tb: seed 1, 2000 cycles
FAIL 49.350 ns: row selects 0100, expected 0000 (half clock 4)
coverage: 595 reads (354 in margin mode), 662 writes, 729 idle cycles, 204 requests ignored
failures = 17
checks = 252152
sim/bosun_logic_tb.sv:455: $finish called at 19901450 (1ps)
"""


def test_figures_of_a_log():
    assert logic_bench.read_figures(LOG, ["failures", "checks"]) == {"failures": 17, "checks": 252152}


def test_missing_figure_fails():
    text = LOG.replace("checks = 252152\n", "")
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.read_figures(text, ["failures", "checks"])


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures("", ["unknown_outputs"])


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = ", "failures = 2.5"])
def test_garbled_count_fails(line):
    text = LOG.replace("failures = 17", line)
    with pytest.raises(logic_bench.BenchError, match="no count"):
        logic_bench.read_figures(text, ["failures", "checks"])


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="second time"):
        logic_bench.read_figures(LOG + "failures = 0\n", ["failures", "checks"])


def test_stray_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="no figure"):
        logic_bench.read_figures(LOG + "seed = 4\n", ["failures", "checks"])


def test_simulator_error_fails(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"]
    with pytest.raises(logic_bench.BenchError, match="exit code 1"):
        logic_bench.run(command, tmp_path / "run.log", tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="make sequencer"):
        logic_bench.reset_test(tmp_path, 1)
