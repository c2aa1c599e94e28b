"""Fits of the real-number model's parameters from block runs, and its parameter file."""

import math

# every parameter of model/bosun_sram_model.sv, in its order
PARAMETERS = (
    "vdd_v", "pc_fast", "pc_margin", "ref_below", "t_gate_ns", "t_wl_ns", "t_clk_sae_ns",
    "i_read_ua", "c_bl_ff", "vos_mv", "dv_fit_mv", "t_sa_one_ns", "t_sa_zero_ns",
    "tau_one_ns", "tau_zero_ns", "t_write_ns",
)

SOURCES = {
    "vdd_v": "supply of the corner",
    "pc_fast": "ladder tap, fast mode (design value)",
    "pc_margin": "ladder tap, margin mode (design value)",
    "ref_below": "VREF tap below the precharge tap (design value)",
    "t_gate_ns": "wordline run: CLK pin to RWL_EN at the row drivers through the array-edge gate",
    "t_wl_ns": "wordline run: RWL_EN to RWL0 at 50%, row loaded as by its 16 columns",
    "t_clk_sae_ns": "sense runs: CLK pin falling to SAE at 50%, 16 amplifiers",
    "i_read_ua": "bitline_read run: cell holding 0, BL held at the fast-mode tap",
    "c_bl_ff": "bitline_ac run: drawn column and its amplifier at 10 MHz",
    "vos_mv": "sense runs: input at which the amplifier on its column turns to 1",
    "dv_fit_mv": "input at which t_sa_one_ns and t_sa_zero_ns are given",
    "t_sa_one_ns": "sense runs: SAE to DOUT at 50%, read of 1",
    "t_sa_zero_ns": "sense runs: SAE to DOUT at 50%, read of 0",
    "tau_one_ns": "sense runs: regeneration time constant, read of 1",
    "tau_zero_ns": "sense runs: regeneration time constant, read of 0",
    "t_write_ns": "write run: WWL at 50% to the cell's flip",
}


class FitError(Exception):
    pass


def search_offset(decides_one, span, steps):
    """Bisect the input at which decides_one turns true, between -span and +span.

    The ends are not simulated, so a threshold beyond them shows as the same answer at every
    step, and that fails rather than returning the end.
    """
    low, high = -span, span
    answers = set()
    for step in range(steps):
        middle = (low + high) / 2
        answer = bool(decides_one(middle))
        answers.add(answer)
        if answer:
            high = middle
        else:
            low = middle
    if len(answers) < 2:
        side = "below" if answers == {True} else "above"
        raise FitError(f"every decision was the same: the threshold lies {side} the search "
                       f"within {(high - low) * 1e3:.2f} mV of its end")
    return (low + high) / 2


def regeneration(samples, reference):
    """t_sa at the reference input and tau from t = t_sa + tau * ln(reference / dv).

    samples holds (dv, t) pairs at two or more distinct inputs in volts, t in ns.
    """
    points = [(dv, t) for dv, t in samples]
    if len(points) < 2 or len({dv for dv, _ in points}) < 2:
        raise FitError("the regeneration fit needs two distinct inputs")
    if any(dv <= 0 or t <= 0 for dv, t in points):
        raise FitError(f"inputs and delays must be positive: {points}")
    xs = [math.log(reference / dv) for dv, _ in points]
    ys = [t for _, t in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    tau = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
           / sum((x - mean_x) ** 2 for x in xs))
    return mean_y - tau * mean_x, tau


def error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise FitError(f"access times must be positive: model {model}, transistors {transistors}")
    return abs(model - transistors) / transistors * 100


def write_params(path, params, corner, temp):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError("no value for " + ", ".join(missing))
    with open(path, "w") as handle:
        handle.write(f"# bosun-sram model parameters at {corner}, {params['vdd_v']:g} V, {temp} C,\n")
        handle.write("# written by model/model_bench.py from its block runs\n")
        for name in PARAMETERS:
            handle.write(f"{name:<13} {params[name]:.6g}   # {SOURCES[name]}\n")
