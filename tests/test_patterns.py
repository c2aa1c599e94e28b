import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_patterns  # noqa: E402
import write_patterns  # noqa: E402

STOPPED = """Note: Dynamic gmin stepping completed
doAnalyses: TRAN:  Timestep too small; time = 5.64012e-07, timestep = 2.5e-22: trouble with node "clk"

tran simulation(s) aborted
Total analysis time (seconds) = 312.5
"""
FINISHED = "No. of Data Rows : 41234\nTotal analysis time (seconds) = 1200\n"
POST = "read   342.5 ns  row  3  b200\nerrors = 2\nwords_read = 24\nunselected_wl_peak_mv = 12.0\n"


def replay(cycles):
    """Words each read should return, from the writes before it."""
    stored = {}
    for op, row, half, value in cycles:
        if op == "W":
            shift = 8 * half
            stored[row] = stored.get(row, 0) & ~(0xFF << shift) | value << shift
        else:
            assert value == stored[row]


@pytest.mark.parametrize("seed", [1, 2, 7])
def test_pattern_shape(seed):
    cycles = write_patterns.pattern(seed)
    assert len(cycles) == 62
    assert sum(op == "R" for op, *_ in cycles) == 24
    replay(cycles)

    # every row written in both halves first, every byte written once
    assert {(row, half) for op, row, half, _ in cycles[:32]} == {(r, h) for r in range(16) for h in (0, 1)}
    written = [value for op, _, _, value in cycles if op == "W"]
    assert len(written) == len(set(written)) == 32 + write_patterns.REWRITES

    # each one-half rewrite is read back later
    for index, (op, row, _, _) in enumerate(cycles[32:], 32):
        if op == "W":
            assert ("R", row) in [(later[0], later[1]) for later in cycles[index + 1:]]


def test_seeds_give_fixed_and_different_patterns():
    assert write_patterns.pattern(1) == write_patterns.pattern(1)
    assert write_patterns.pattern(1) != write_patterns.pattern(2)


def run_folder(tmp_path, log, post=None):
    (tmp_path / "run.log").write_text(log)
    if post is not None:
        (tmp_path / "post.log").write_text(post)
    return tmp_path


def test_stopped_run(tmp_path):
    record = run_patterns.run_record(run_folder(tmp_path, STOPPED), 24)
    assert record["status"] == "stopped"
    assert record["stop_ns"] == "564.012"
    assert record["stop_node"] == "clk"
    assert record["cpu_minutes"] == "5.2"
    assert record["errors"] == ""


def test_finished_run_with_errors(tmp_path):
    record = run_patterns.run_record(run_folder(tmp_path, FINISHED, POST), 24)
    assert record["status"] == "finished"
    assert (record["errors"], record["words_read"], record["cpu_minutes"]) == ("2", "24", "20.0")


def test_finished_run_without_figures_or_words(tmp_path):
    assert run_patterns.run_record(run_folder(tmp_path, FINISHED), 24)["status"] == "finished, no figures"
    short = POST.replace("words_read = 24", "words_read = 23")
    assert run_patterns.run_record(run_folder(tmp_path, FINISHED, short), 24)["status"] == "finished, words missing"


def test_interrupted_run(tmp_path):
    record = run_patterns.run_record(run_folder(tmp_path, "Simulation interrupted due to error!\n"), 24)
    assert record["status"] == "did not finish"


def test_missing_log(tmp_path):
    assert run_patterns.run_record(tmp_path, 24)["status"] == "no run.log"


def test_deck_points_at_the_pattern_and_ends_after_the_last_read(tmp_path):
    cycles = write_patterns.pattern(1)
    write_patterns.deck("shuffle1", cycles, tmp_path)
    text = (tmp_path / "march_shuffle1.sp").read_text()
    assert f'input_file = "{tmp_path.resolve()}/shuffle1_stimulus.txt"' in text
    assert "march_stimulus.txt" not in text
    assert "\ntran 200p 632.5n 0 100p\n" in text
    assert "\nrusage all\n.endc" in text
