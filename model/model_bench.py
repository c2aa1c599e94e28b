#!/usr/bin/env python3
"""bosun-sram model bench: block runs at one corner, the fitted model, and its access time
against the transistors' in the same run."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bosun_measure import access as access_measure  # noqa: E402
from bosun_measure import model_fit  # noqa: E402

BLOCKS = os.path.join(ROOT, "model", "blocks")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# sense-amplifier inputs for the regeneration fit and the offset search, in volts
TIMING_INPUTS = (0.06, 0.18)
OFFSET_RANGE = 0.02
OFFSET_STEPS = 4
ROWS = 16
FAST_TAP = 0.75


class BenchError(Exception):
    pass


def figures_in(text):
    """The 'name = number' lines of a log."""
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m}


class Ngspice:
    """One ngspice run of a deck in the folder, started at once; finish() waits for it."""

    def __init__(self, path, folder):
        self.log = os.path.splitext(path)[0] + ".log"
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT)

    def finish(self):
        """The log's text, or an error if ngspice stopped or stalled."""
        returncode = self.process.wait()
        with open(self.log) as handle:
            text = handle.read()
        if returncode != 0:
            raise BenchError(f"ngspice exited with {returncode}; see {self.log}")
        if "timestep too small" in text:
            raise BenchError(f"ngspice stopped with timestep too small; see {self.log}")
        return text

    def stop(self):
        """End the run if it is still going (the bench failed elsewhere)."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_ngspice(path, folder):
    """Run one deck in the folder; its log's text, or an error if ngspice stopped or stalled."""
    return Ngspice(path, folder).finish()


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = os.environ["SIGNOFF_DIR"]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def cell_node_names(netlist):
    """The column's storage nodes: xcellN_q in Magic's extraction, xcellN.q in the schematic."""
    with open(netlist) as handle:
        text = handle.read()
    if "xcell0_q" in text:
        return lambda row, node: f"xcell{row}_{node}"
    return lambda row, node: f"xcell{row}.{node}"


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.node = cell_node_names(netlist)
        self.stdcell = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        self.sequencer = os.path.join(ROOT, "build/sequencer/bosun_sequencer.spice")

    def deck(self, block, name, params):
        with open(os.path.join(BLOCKS, block + ".sp")) as handle:
            text = handle.read()
        text = text.replace("@HEADER@", self.header).replace("@NETLIST@", self.netlist)
        text = text.replace("@STDCELL@", self.stdcell)
        text = text.replace("@SEQUENCER@", f".include {self.sequencer}")
        text = text.replace("@PARAMS@", "\n".join(f".param {key} = {value:.6g}"
                                                   for key, value in params.items()))
        text = re.sub(r"@CELL(\d+)_(Q|QB)@", lambda m: self.node(int(m.group(1)), m.group(2).lower()), text)
        if "@" in text:
            raise BenchError(f"{block}: a placeholder is left in the deck")
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run(self, block, name, params, wanted):
        """Run one block deck with ngspice and return the figures it prints."""
        path = self.deck(block, name, params)
        text = run_ngspice(path, self.folder)
        log = os.path.splitext(path)[0] + ".log"
        if re.search(r"^\s*(Error|error):", text, re.MULTILINE):
            raise BenchError(f"{name}: ngspice reported an error; see {log}")
        figures = figures_in(text)
        missing = [key for key in wanted if key not in figures]
        if missing:
            raise BenchError(f"{name}: no {', '.join(missing)} in {log}")
        return {key: figures[key] for key in wanted}


def fit_blocks(runner, vdd):
    tap = {"tap": FAST_TAP}
    figures = {}
    figures.update(runner.run("bitline_ac", "bitline_ac", tap, ["c_bl_ff"]))
    read = runner.run("bitline_read", "bitline_read", tap, ["i_read_ua", "c_rwl_ff"])
    figures["i_read_ua"] = read["i_read_ua"]
    figures.update(runner.run("write", "write", tap, ["t_write_ns"]))
    row = {"c_row": ROWS * read["c_rwl_ff"] * 1e-15}
    wordline = runner.run("wordline", "wordline", row,
                          ["t_gate_ns", "t_wl_ns", "window_lead_ns", "select_lead_ns"])
    if min(wordline["window_lead_ns"], wordline["select_lead_ns"]) <= 0:
        raise BenchError("wordline: the read window or row select comes after CLK rises, so RWL "
                         "does not follow the CLK pin and t_gate_ns would not describe it")
    figures.update({key: wordline[key] for key in ("t_gate_ns", "t_wl_ns")})

    # offset: the input at which the amplifier on its column turns from 0 to 1
    steps = []

    def decides_one(dv):
        steps.append(dv)
        params = dict(tap, dv=dv, dv_first=-0.1 if dv > 0 else 0.1)
        result = runner.run("sense_offset", f"sense_offset_{len(steps)}", params, ["dout_final_v"])
        return result["dout_final_v"] > vdd / 2

    offset = model_fit.search_offset(decides_one, OFFSET_RANGE, OFFSET_STEPS)
    figures["vos_mv"] = offset * 1e3

    # regeneration: SAE to DOUT in a read of 1 and a read of 0 at two input sizes
    samples = {"one": [], "zero": []}
    clk_sae = []
    for size in TIMING_INPUTS:
        params = dict(tap, dv_one=offset + size, dv_zero=offset - size)
        name = f"sense_timing_{int(round(size * 1e3))}mv"
        result = runner.run("sense_timing", name, params,
                            ["t_clk_sae_one_ns", "t_clk_sae_zero_ns", "t_sa_one_ns", "t_sa_zero_ns",
                             "dout_one_v", "dout_zero_v"])
        if result["dout_one_v"] < vdd / 2 or result["dout_zero_v"] > vdd / 2:
            raise BenchError(f"{name}: the amplifier decided a read the wrong way")
        for polarity in ("one", "zero"):
            samples[polarity].append((size, result[f"t_sa_{polarity}_ns"]))
            clk_sae.append(result[f"t_clk_sae_{polarity}_ns"])
    figures["t_clk_sae_ns"] = max(clk_sae)
    reference = 0.1
    for polarity in ("one", "zero"):
        t_sa, tau = model_fit.regeneration(samples[polarity], reference)
        figures[f"t_sa_{polarity}_ns"] = t_sa
        figures[f"tau_{polarity}_ns"] = tau
    figures["dv_fit_mv"] = reference * 1e3

    params = {
        "vdd_v": vdd,
        "pc_fast": FAST_TAP,
        "pc_margin": 0.60,
        "ref_below": 0.10,
    }
    params.update(figures)
    return params


def model_access(folder, params_file):
    """The model's access time in Icarus, on the access bench's reads."""
    binary = os.path.join(folder, "model_access.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("model/bosun_access_tb.sv", "model/bosun_sram_model.sv", "rtl/bosun_sequencer.sv")]
    log = os.path.join(folder, "model_access.log")
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                                  stdout=handle, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on the model; see {log}")
        result = subprocess.run(["vvp", "-n", binary, f"+bosun_params={params_file}"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    figures = figures_in(text)
    if result.returncode != 0 or "FATAL" in text or "read_errors" not in figures:
        raise BenchError(f"the model's access run failed; see {log}")
    if figures["read_errors"] == 0 and "access_ns" not in figures:
        raise BenchError(f"the model read every word right but gave no access time; see {log}")
    return figures


def transistor_deck(runner):
    """The access bench's deck on the whole macro, with the corner's header and cells."""
    def inline(path, skip):
        lines = []
        with open(os.path.join(ROOT, path)) as handle:
            for line in handle:
                if any(line.strip().lower() == s for s in skip):
                    continue
                lines.append(line)
        return "".join(lines)

    harness = inline("benches/macro_harness.spice", [".include spice/bosun_column.spice"])
    text = inline("benches/access.sp", [])
    if text.count(".param duty = 0.55\n") != 1:
        raise BenchError("benches/access.sp no longer sets its CLK duty as expected")
    text = text.replace(".param duty = 0.55\n", ".param duty = 0.45\n")
    title, body = text.split("\n", 1)
    body = body.replace(".include benches/macro_harness.spice\n", harness)
    body = body.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = f"{title}\n.include {runner.header}\n.include {runner.netlist}\n{body}"
    for include in re.findall(r"^\.include\s+(\S+)", deck, re.MULTILINE):
        if "bosun_column" in include:
            raise BenchError("the transistor access deck would include the column's schematic")
    path = os.path.join(runner.folder, "transistor_access.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def transistor_access(runner, vdd, run):
    """The figures of the transistor run, once it has finished."""
    run.finish()
    data = os.path.join(runner.folder, "access.dat")
    time, columns = access_measure.read_columns(data)
    douts = access_measure.pick(data, columns, [f"dout{bit}" for bit in range(access_measure.BITS)])
    reads = access_measure.read_reads(os.path.join(ROOT, "benches/access_reads.txt"))
    figures = {"read_errors": access_measure.wrong_bits(time, douts, reads, vdd)}
    if figures["read_errors"] == 0:
        figures.update(access_measure.measure(time, douts, reads, vdd))
    return figures


def main():
    try:
        folder, header, netlist, vdd = environment()
        runner = Runner(folder, header, netlist)
        # The transistor run needs nothing from the fit, so it runs beside the block runs,
        # which take less time than it does; each ngspice run is one thread.
        run = Ngspice(transistor_deck(runner), runner.folder)
        try:
            params = fit_blocks(runner, vdd)
            params_file = os.path.join(folder, "bosun_sram_model.params")
            model_fit.write_params(params_file, params, os.environ.get("SIGNOFF_CORNER", "?"),
                                   os.environ.get("SIGNOFF_TEMP", "?"))
            for name in model_fit.PARAMETERS:
                print(f"{name} = {params[name]:.5g}")
            model = model_access(folder, params_file)
            transistors = transistor_access(runner, vdd, run)
        finally:
            run.stop()

        # Wrong reads are figures, not failures of the bench: the access times are then
        # left out, and the rows on them have no value.
        print(f"read_errors = {model['read_errors']:.0f}")
        print(f"transistor_read_errors = {transistors['read_errors']:.0f}")
        if model["read_errors"] == 0 and transistors["read_errors"] == 0:
            error = model_fit.error_pct(model["access_ns"], transistors["access_ns"])
            print(f"access_ns = {model['access_ns']:.4f}")
            print(f"transistor_access_ns = {transistors['access_ns']:.4f}")
            print(f"access_error_pct = {error:.3f}")
    except (BenchError, access_measure.AccessError, model_fit.FitError, OSError, ValueError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
