import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "flow_bench.py"
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

SLOW = """worst slack max -0.8848
tns max -23.5625
Startpoint: rwl_en$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk')
Endpoint: row_sel[0] (output port clocked by clk)
                                    -0.885   slack (VIOLATED)
"""
FAST = "worst slack min 0.0786\ntns min 0.0000\n"


def run_folder(tmp_path, slow=SLOW, fast=FAST, violations=0):
    (tmp_path / "timing").mkdir()
    if slow is not None:
        (tmp_path / "timing" / "slow.rpt").write_text(slow)
    (tmp_path / "timing" / "fast.rpt").write_text(fast)
    metrics = tmp_path / "logs" / flow_bench.DESIGN
    metrics.mkdir(parents=True)
    if violations is not None:
        (metrics / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path), "--reuse"],
                          capture_output=True, text=True)


def test_three_figures(tmp_path):
    done = run_folder(tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["setup_slack_ns = -0.8848", "hold_slack_ns = 0.0786", "route_violations = 0"]
    assert "row_sel[0]" in done.stderr


@pytest.mark.parametrize("case", [{"slow": None}, {"violations": None}, {"slow": SLOW.replace("-0.8848", "nan")},
                                  {"fast": "worst slack max 0.1\n"}, {"slow": ""}])
def test_no_figure_without_a_number(tmp_path, case):
    done = run_folder(tmp_path, **case)
    assert done.returncode != 0
    assert " = " not in done.stdout
