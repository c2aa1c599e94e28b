#!/usr/bin/env python3
"""Write the schematics of the sense path: SAE driver, word-line driver and sense amplifier."""

import argparse
from pathlib import Path

from labelled import cmim, mos, write

MARK = "written by tools/schematics/sense_path.py, do not edit"

parser = argparse.ArgumentParser()
parser.add_argument("--out", default="xschem")
folder = Path(parser.parse_args().out)
folder.mkdir(parents=True, exist_ok=True)

# SAE driver
ports = [("in", "CLK"), ("in", "SAE_FAST"), ("in", "SAE_MARGIN"), ("out", "SAE"),
         ("inout", "VDD"), ("inout", "VSS")]
d = []
d.append(mos("pmos", "M1", "clk_n", "CLK", "VDD", "VDD", 1.2, 0.13, "local CLK inverse, kept small because CLK also drives two AOI gates"))
d.append(mos("nmos", "M2", "clk_n", "CLK", "VSS", "VSS", 0.6, 0.13, "local CLK inverse"))
# AOI22, the clock inputs sit next to the output because the enables are settled first
d.append(mos("nmos", "M3", "sae_n", "clk_n", "fast_mid", "VSS", 3.0, 0.13, "AOI fast-mode stack, clock on top"))
d.append(mos("nmos", "M4", "fast_mid", "SAE_FAST", "VSS", "VSS", 3.0, 0.13, "AOI fast-mode stack"))
d.append(mos("nmos", "M5", "sae_n", "CLK", "margin_mid", "VSS", 3.0, 0.13, "AOI margin-mode stack, clock on top"))
d.append(mos("nmos", "M6", "margin_mid", "SAE_MARGIN", "VSS", "VSS", 3.0, 0.13, "AOI margin-mode stack"))
d.append(mos("pmos", "M7", "pull_mid", "SAE_FAST", "VDD", "VDD", 3.0, 0.13, "AOI pull-up, SAE fall is not critical"))
d.append(mos("pmos", "M8", "pull_mid", "clk_n", "VDD", "VDD", 3.0, 0.13, "AOI pull-up"))
d.append(mos("pmos", "M9", "sae_n", "CLK", "pull_mid", "VDD", 3.0, 0.13, "AOI pull-up"))
d.append(mos("pmos", "M10", "sae_n", "SAE_MARGIN", "pull_mid", "VDD", 3.0, 0.13, "AOI pull-up"))
# output stage into 16 amplifiers and wire
d.append(mos("pmos", "M11", "SAE", "sae_n", "VDD", "VDD", 16.0, 0.13, "16 amplifiers at 5.6 fF plus wire, SAE at 0.25 ns at ss", ng=8))
d.append(mos("nmos", "M12", "SAE", "sae_n", "VSS", "VSS", 6.0, 0.13, "reset edge, not timed", ng=3))
write(folder / "bosun_sae_driver.sch", ports, d, title=MARK)

# word-line driver
ports = [("in", "SEL"), ("in", "RWL_EN"), ("in", "WWL_EN_L"), ("in", "WWL_EN_H"),
         ("out", "RWL"), ("out", "WWL_L"), ("out", "WWL_H"), ("inout", "VDD"), ("inout", "VSS")]
d = []
for line, enable, wp, wn, load in (("RWL", "RWL_EN", 3.0, 1.5, "16 access gates and wire"),
                                   ("WWL_L", "WWL_EN_L", 2.0, 1.0, "8 access gates and wire"),
                                   ("WWL_H", "WWL_EN_H", 2.0, 1.0, "8 access gates and wire")):
    node = line.lower() + "_n"
    mid = line.lower() + "_mid"
    base = len(d) + 1
    d.append(mos("pmos", f"M{base}", node, "SEL", "VDD", "VDD", 1.0, 0.13, "NAND2"))
    d.append(mos("pmos", f"M{base + 1}", node, enable, "VDD", "VDD", 1.0, 0.13, "NAND2"))
    d.append(mos("nmos", f"M{base + 2}", node, enable, mid, "VSS", 1.0, 0.13, "NAND2, enable is the late input"))
    d.append(mos("nmos", f"M{base + 3}", mid, "SEL", "VSS", "VSS", 1.0, 0.13, "NAND2"))
    d.append(mos("pmos", f"M{base + 4}", line, node, "VDD", "VDD", wp, 0.13, load))
    d.append(mos("nmos", f"M{base + 5}", line, node, "VSS", "VSS", wn, 0.13, "holds the word line low"))
write(folder / "bosun_wl_driver.sch", ports, d, columns=6, title=MARK)

W_IN, L_IN = 4.0, 0.6
ports = [("inout", "BL"), ("inout", "VREF"), ("in", "PRE_N"), ("in", "SAE"), ("out", "DOUT"),
         ("out", "HOLD"), ("inout", "VDD"), ("inout", "VSS")]
d = []
# local PRE
d.append(mos("pmos", "M1", "pre", "PRE_N", "VDD", "VDD", 0.6, 0.13, "local PRE, loaded by M3 and two NOR gates"))
d.append(mos("nmos", "M2", "pre", "PRE_N", "VSS", "VSS", 0.3, 0.13, "local PRE"))
# reference sample gate
WN = 0.6
WP = 6.8
d.append(mos("nmos", "M3", "VREF", "pre", "ref_sample", "VSS", WN, 0.13, "passes 0.5 VDD at ss, -40 C, small to keep its opposite injection low"))
d.append(mos("pmos", "M4", "VREF", "PRE_N", "ref_sample", "VDD", WP, 0.13, "replica of the 6 um precharge switch, so its injection is common mode"))
# charge compensation on the sample, both halves of the gate
# The pMOS dummy is wider than half of M4 because the kick bench is centred with it, between
# fast mode at slow passives and margin mode at fast passives.
d.append(mos("pmos", "M32", "ref_sample", "HOLD", "ref_sample", "VDD", 4.4, 0.13, "dummy of M4, mean offset centred at the passive extremes"))
d.append(mos("nmos", "M33", "ref_sample", "hold_n", "ref_sample", "VSS", WN, 0.13, "dummy of M3, narrows the offset gap between the modes"))
LNW = 4.0
LNL = 0.5
LPW = 2.0
LPL = 0.4
TW = 1.0
TL = 0.13
CW = 2.9
# sample capacitance, part cmim and part n+ junction and overlap
# A cap_cmim alone moved the mean offset by 16 mV between the passive extremes, because BL's
# own load is junctions and wire. M34 gives the sample a share of junction capacitance, so the
# sample's kick follows BL's over the corners. The drawn column's bit line (about 34 fF with
# the amplifier, against 21 fF on the schematic) took the StrongARM's kickback on BL down, and
# the kick bench's mean offset to -23.7 mV at tt in fast mode with 5.4 fF; 12.6 fF gave 0.3 mV
# there and 7.5 mV at most over tt, ss and ff in both modes, 18.4 fF 19.4 mV.
d.append(cmim("C1", "ref_sample", "VSS", CW, CW, "12.6 fF, sized with the drawn bit line"))
d.append(mos("nmos", "M34", "ref_sample", "VSS", "ref_sample", "VSS", 6.0, 0.13, "off, about 11 fF of junction and overlap, halves the passive spread"))
# StrongARM input pair and tail
d.append(mos("nmos", "M5", "drain_bl", "BL", "tail", "VSS", W_IN, L_IN, "2.4 um2 per side for offset sigma"))
d.append(mos("nmos", "M6", "drain_ref", "ref_sample", "tail", "VSS", W_IN, L_IN, "matches M5"))
d.append(mos("nmos", "M7", "tail", "SAE", "VSS", "VSS", TW, TL, "small tail keeps the input overdrive and latch offset down"))
# regeneration
d.append(mos("nmos", "M8", "out_bl", "out_ref", "drain_bl", "VSS", LNW, LNL, "latch n, 2 um2 because its offset reaches the input at 0.86x"))
d.append(mos("nmos", "M9", "out_ref", "out_bl", "drain_ref", "VSS", LNW, LNL, "latch n"))
d.append(mos("pmos", "M10", "out_bl", "out_ref", "VDD", "VDD", LPW, LPL, "latch p, reaches the input at 0.27x"))
d.append(mos("pmos", "M11", "out_ref", "out_bl", "VDD", "VDD", LPW, LPL, "latch p"))
# reset
d.append(mos("pmos", "M12", "out_bl", "SAE", "VDD", "VDD", 0.5, 0.13, "output reset"))
d.append(mos("pmos", "M13", "out_ref", "SAE", "VDD", "VDD", 0.5, 0.13, "output reset"))
d.append(mos("pmos", "M14", "drain_bl", "SAE", "VDD", "VDD", 0.5, 0.13, "drain reset, clears memory"))
d.append(mos("pmos", "M15", "drain_ref", "SAE", "VDD", "VDD", 0.5, 0.13, "drain reset"))
# buffers, so the latch state never loads the StrongARM outputs unequally
d.append(mos("pmos", "M16", "set", "out_bl", "VDD", "VDD", 0.6, 0.13, "output buffer"))
d.append(mos("nmos", "M17", "set", "out_bl", "VSS", "VSS", 0.3, 0.13, "output buffer"))
d.append(mos("pmos", "M18", "reset", "out_ref", "VDD", "VDD", 0.6, 0.13, "output buffer"))
d.append(mos("nmos", "M19", "reset", "out_ref", "VSS", "VSS", 0.3, 0.13, "output buffer"))
# NOR SR latch, qb = nor(set, q), q = nor(reset, qb)
d.append(mos("pmos", "M20", "qb_mid", "set", "VDD", "VDD", 1.2, 0.13, "NOR series pair"))
d.append(mos("pmos", "M21", "qb", "q", "qb_mid", "VDD", 1.2, 0.13, "NOR series pair"))
d.append(mos("nmos", "M22", "qb", "set", "VSS", "VSS", 0.6, 0.13, "NOR, sets the latch"))
d.append(mos("nmos", "M23", "qb", "q", "VSS", "VSS", 0.3, 0.13, "NOR"))
d.append(mos("pmos", "M24", "q_mid", "reset", "VDD", "VDD", 1.2, 0.13, "NOR series pair"))
d.append(mos("pmos", "M25", "q", "qb", "q_mid", "VDD", 1.2, 0.13, "NOR series pair"))
d.append(mos("nmos", "M26", "q", "reset", "VSS", "VSS", 0.6, 0.13, "NOR, resets the latch"))
d.append(mos("nmos", "M27", "q", "qb", "VSS", "VSS", 0.3, 0.13, "NOR"))
# DOUT driver, and its twin on q to balance the latch
d.append(mos("pmos", "M28", "DOUT", "qb", "VDD", "VDD", 1.5, 0.13, "10 fF load"))
d.append(mos("nmos", "M29", "DOUT", "qb", "VSS", "VSS", 0.8, 0.13, "10 fF load"))
d.append(mos("pmos", "M30", "q_load", "q", "VDD", "VDD", 1.5, 0.13, "dummy, balances the latch"))
d.append(mos("nmos", "M31", "q_load", "q", "VSS", "VSS", 0.8, 0.13, "dummy"))
# The bit line's dummy (half of the 6 um precharge switch) sits beside that switch in
# bosun_precharge_switch, on the same bit-line contact; HOLD drives its gate from here.
# dummy hold
# The dummies take the kicks while the word line is up and give them back as SAE rises, so
# the cell is read at VPC and the StrongARM decides at the kicked levels it was sized for.
# A latch set by SAE keeps them released until the next precharge, so they toggle once a
# cycle, and in a write cycle they are released when precharge starts.
d.append(mos("pmos", "M36", "sensed_n_mid", "SAE", "VDD", "VDD", 0.3, 0.13, "NOR series pair, minimum"))
d.append(mos("pmos", "M37", "sensed_n", "sensed", "sensed_n_mid", "VDD", 0.3, 0.13, "NOR series pair, minimum"))
d.append(mos("nmos", "M38", "sensed_n", "SAE", "VSS", "VSS", 0.3, 0.13, "minimum, keeps the SAE load down"))
d.append(mos("nmos", "M39", "sensed_n", "sensed", "VSS", "VSS", 0.3, 0.13, "NOR, minimum"))
d.append(mos("pmos", "M40", "sensed_mid", "pre", "VDD", "VDD", 0.6, 0.13, "NOR series pair, on the release path"))
d.append(mos("pmos", "M41", "sensed", "sensed_n", "sensed_mid", "VDD", 0.6, 0.13, "NOR series pair, on the release path"))
d.append(mos("nmos", "M42", "sensed", "pre", "VSS", "VSS", 0.3, 0.13, "clears the latch, minimum"))
d.append(mos("nmos", "M43", "sensed", "sensed_n", "VSS", "VSS", 0.3, 0.13, "NOR, minimum"))
d.append(mos("pmos", "M44", "hold_n_mid", "pre", "VDD", "VDD", 0.3, 0.13, "NOR series pair, edge after PRE_N is not timed"))
d.append(mos("pmos", "M45", "hold_n", "sensed", "hold_n_mid", "VDD", 0.3, 0.13, "NOR series pair, minimum"))
d.append(mos("nmos", "M46", "hold_n", "pre", "VSS", "VSS", 0.3, 0.13, "NOR, minimum"))
d.append(mos("nmos", "M47", "hold_n", "sensed", "VSS", "VSS", 0.6, 0.13, "release edge, drives M33 and M48"))
d.append(mos("pmos", "M48", "HOLD", "hold_n", "VDD", "VDD", 1.5, 0.13, "release edge into 7.4 um of dummy gates"))
d.append(mos("nmos", "M49", "HOLD", "hold_n", "VSS", "VSS", 0.6, 0.13, "takes the kicks, edge is not timed"))
write(folder / "bosun_sense_amp.sch", ports, d, title=MARK)
