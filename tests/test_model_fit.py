import math
import os
import shutil
import subprocess

import pytest

from bosun_measure import model_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# offset search

def test_offset_search_finds_a_known_threshold():
    found = model_fit.search_offset(lambda dv: dv > 0.0123, 0.04, 7)
    assert abs(found - 0.0123) < 0.08 / 2 ** 7


def test_offset_search_finds_a_negative_threshold():
    found = model_fit.search_offset(lambda dv: dv > -0.021, 0.04, 9)
    assert abs(found + 0.021) < 0.08 / 2 ** 9


@pytest.mark.parametrize("threshold", [-0.05, 0.05])
def test_offset_beyond_the_search_fails(threshold):
    with pytest.raises(model_fit.FitError):
        model_fit.search_offset(lambda dv: dv > threshold, 0.04, 7)


# regeneration fit

def delay(dv, t_sa=0.31, tau=0.047, reference=0.1):
    return t_sa + tau * math.log(reference / dv)


@pytest.mark.parametrize("inputs", [(0.06, 0.18), (0.18, 0.06), (0.03, 0.1, 0.3)])
def test_regeneration_recovers_known_constants(inputs):
    t_sa, tau = model_fit.regeneration([(dv, delay(dv)) for dv in inputs], 0.1)
    assert t_sa == pytest.approx(0.31, abs=1e-9)
    assert tau == pytest.approx(0.047, abs=1e-9)


def test_regeneration_tells_the_slower_amplifier():
    fast = model_fit.regeneration([(0.06, delay(0.06, tau=0.02)), (0.18, delay(0.18, tau=0.02))], 0.1)
    slow = model_fit.regeneration([(0.06, delay(0.06, tau=0.04)), (0.18, delay(0.18, tau=0.04))], 0.1)
    assert slow[1] == pytest.approx(2 * fast[1])


@pytest.mark.parametrize("samples", [[(0.06, 0.4)], [(0.06, 0.4), (0.06, 0.5)], [(-0.06, 0.4), (0.18, 0.3)],
                                     [(0.06, 0.4), (0.18, -0.3)]])
def test_regeneration_rejects_bad_samples(samples):
    with pytest.raises(model_fit.FitError):
        model_fit.regeneration(samples, 0.1)


# agreement

def test_error_is_relative_to_the_transistors():
    assert model_fit.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model_fit.error_pct(2.5, 2.0) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [(0.0, 2.5), (2.5, 0.0), (-1.0, 2.0)])
def test_error_rejects_missing_times(model, transistors):
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(model, transistors)


# parameter file

def full_params():
    return {name: 1.0 + index for index, name in enumerate(model_fit.PARAMETERS)}


def test_parameter_file_names_every_parameter_once(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(path, full_params(), "tt", "27")
    names = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert names == list(model_fit.PARAMETERS)


def test_parameter_file_needs_every_parameter(tmp_path):
    params = full_params()
    del params["tau_zero_ns"]
    with pytest.raises(model_fit.FitError):
        model_fit.write_params(tmp_path / "model.params", params, "tt", "27")


# the model reads the file

def run_model(tmp_path, text):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    params = tmp_path / "model.params"
    params.write_text(text)
    binary = tmp_path / "access.vvp"
    sources = [os.path.join(ROOT, p) for p in
               ("model/bosun_access_tb.sv", "model/bosun_sram_model.sv", "rtl/bosun_sequencer.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+bosun_params={params}"],
                          capture_output=True, text=True)


def budget_params():
    return {"vdd_v": 1.2, "pc_fast": 0.75, "pc_margin": 0.6, "ref_below": 0.1, "t_gate_ns": 0.25,
            "t_wl_ns": 0.6, "t_clk_sae_ns": 0.45, "i_read_ua": 10.0, "c_bl_ff": 25.0, "vos_mv": 0.0,
            "dv_fit_mv": 100.0, "t_sa_one_ns": 0.45, "t_sa_zero_ns": 0.45, "tau_one_ns": 0.05,
            "tau_zero_ns": 0.05, "t_write_ns": 0.3}


def access_of(output):
    for line in output.splitlines():
        if line.startswith("access_ns = "):
            return float(line.split("=")[1])
    raise AssertionError("no access_ns in:\n" + output)


def test_model_access_follows_its_parameters(tmp_path):
    params = budget_params()
    model_fit.write_params(tmp_path / "a.params", params, "tt", "27")
    base = run_model(tmp_path, (tmp_path / "a.params").read_text())
    assert base.returncode == 0, base.stdout
    # CLK falls 1.125 ns after the edge at 45% duty, SAE 0.45 ns later, DOUT 0.45 ns plus
    # regeneration after
    assert 1.95 < access_of(base.stdout) < 2.15
    params["t_clk_sae_ns"] = 0.95
    model_fit.write_params(tmp_path / "b.params", params, "tt", "27")
    slower = run_model(tmp_path, (tmp_path / "b.params").read_text())
    assert access_of(slower.stdout) == pytest.approx(access_of(base.stdout) + 0.5, abs=0.002)


@pytest.mark.parametrize("text", [
    "t_gate_ns 0.3\n",                                  # most parameters missing
    "t_gate_ns zero\n",                                 # not a number
    "t_gating_ns 0.3\n",                              # no such parameter
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, text):
    result = run_model(tmp_path, text)
    assert "FATAL" in result.stdout or result.returncode != 0
    assert "access_ns" not in result.stdout
