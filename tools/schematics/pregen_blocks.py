#!/usr/bin/env python3
"""Write the schematics of the ladder, bias and OTA."""

import argparse
from pathlib import Path

from drawing import Sch

MARK = "written by tools/schematics/pregen_blocks.py, do not edit"

parser = argparse.ArgumentParser()
parser.add_argument("--out", default="xschem")
folder = Path(parser.parse_args().out)
folder.mkdir(parents=True, exist_ok=True)

# ladder
s = Sch()
for n, lab in enumerate(['MODE', 'VTAP', 'VREF', 'VDD', 'VSS']):
    kind = {'MODE': 'ipin', 'VTAP': 'opin', 'VREF': 'opin'}.get(lab, 'iopin')
    s.pin(kind, -400, -1400 + 40 * n, lab, n)
nodes = ['VSS'] + [f'TAP{i}' for i in range(1, 20)] + ['VDD']
for i in range(20):
    note = ''
    if i == 0:
        note = '20 equal units, about 8.7 kOhm each (175 kOhm, 7 uA at 1.2 V)'
    s.rppd(0, -100 - 120 * i, f'R{i + 1}', nodes[i + 1], nodes[i], 1.0, 33.9, note)
s.text(-300, -1280, 'taps 10, 12, 13 and 15 units above VSS')
s.mos(500, -1300, 'pmos', 'M1', 'MODE_N', 'MODE', 'VDD', 'VDD', 1.0, 0.13, 1, 'local MODE complement')
s.mos(500, -1150, 'nmos', 'M2', 'MODE_N', 'MODE', 'VSS', 'VSS', 0.5, 0.13, 1, 'drives only the selector gates')
sel = 5.0
gates = [('M3', 'nmos', 'TAP12', 'VTAP', 'MODE'), ('M4', 'pmos', 'TAP12', 'VTAP', 'MODE_N'),
         ('M5', 'nmos', 'TAP15', 'VTAP', 'MODE_N'), ('M6', 'pmos', 'TAP15', 'VTAP', 'MODE'),
         ('M7', 'nmos', 'TAP10', 'VREF', 'MODE'), ('M8', 'pmos', 'TAP10', 'VREF', 'MODE_N'),
         ('M9', 'nmos', 'TAP13', 'VREF', 'MODE_N'), ('M10', 'pmos', 'TAP13', 'VREF', 'MODE')]
for k, (name, kind, tap, out, gate) in enumerate(gates):
    body = 'VSS' if kind == 'nmos' else 'VDD'
    note = ''
    if k == 0:
        note = '5 um selectors: VREF within 1 mV 1 us after a MODE change at ss, -40 C'
    if k == 4:
        note = 'MODE=1 margin: VTAP at 12, VREF at 10; MODE=0 fast: 15 and 13'
    s.mos(500, -950 + 150 * k, kind, name, tap, gate, out, body, sel, 0.13, 1, note)
s.cmim(1300, -900, 'C1', 'VREF', 'VSS', 36.5, 36.5, '2 pF VREF decoupling against sense-amplifier sampling')
s.text(-400, -1500, MARK)
s.save(folder / 'bosun_ladder.sch')

# bias
s = Sch()
for n, (kind, lab) in enumerate([('opin', 'NBIAS'), ('iopin', 'VDD'), ('iopin', 'VSS')]):
    s.pin(kind, -400, -700 + 40 * n, lab, n)
s.mos(0, -400, 'pmos', 'M3', 'PG', 'PG', 'VDD', 'VDD', 4.0, 1.0, 1, 'long L mirror for output resistance')
s.mos(400, -400, 'pmos', 'M4', 'NBIAS', 'PG', 'VDD', 'VDD', 4.0, 1.0, 1, 'matches M3')
s.mos(0, -200, 'nmos', 'M2', 'PG', 'NBIAS', 'RS', 'VSS', 8.0, 1.0, 4, 'K = 4 units of M1')
s.mos(400, -200, 'nmos', 'M1', 'NBIAS', 'NBIAS', 'VSS', 'VSS', 2.0, 1.0, 1, 'unit device, copied by the OTA tail and sink')
s.rppd(0, 0, 'R1', 'RS', 'RMID', 1.0, 20.0, 'RS about 10 kOhm, 10 uA per branch at tt')
s.rppd(0, 160, 'R2', 'RMID', 'VSS', 1.0, 20.0, 'second half of RS')
s.mos(900, -400, 'pmos', 'M5', 'START', 'VSS', 'VDD', 'VDD', 0.3, 10.0, 1, 'start-up: weak pull-up, under 1 uA')
s.mos(900, -200, 'nmos', 'M6', 'START', 'NBIAS', 'VSS', 'VSS', 1.0, 0.5, 1, 'pulls START low once NBIAS is up')
s.mos(900, 0, 'nmos', 'M7', 'PG', 'START', 'NBIAS', 'VSS', 1.0, 0.5, 1, 'kicks current into M1 while START is high')
s.text(-400, -1500, MARK)
s.save(folder / 'bosun_bias.sch')

# ota
s = Sch()
for n, (kind, lab) in enumerate([('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'OUT'), ('ipin', 'NBIAS'),
                                 ('iopin', 'VDD'), ('iopin', 'VSS')]):
    s.pin(kind, -500, -800 + 40 * n, lab, n)
s.mos(0, -450, 'pmos', 'M3', 'MIR', 'MIR', 'VDD', 'VDD', 21.2, 0.4, 8, '4 load units, L = 0.4 um for matching')
s.mos(400, -450, 'pmos', 'M4', 'X', 'MIR', 'VDD', 'VDD', 18.55, 0.4, 7, '3.5 units mirrored, so M5 carries 1/16 of the tail')
s.mos(800, -450, 'pmos', 'M5', 'X', 'X', 'VDD', 'VDD', 2.0, 0.15, 1, 'diode, first-stage gain about 15; L of M6 so the pair tracks')
s.mos(0, -250, 'nmos', 'M2', 'MIR', 'INN', 'TAIL', 'VSS', 20.0, 0.5, 4, 'weak inversion pair, area for offset')
s.mos(400, -250, 'nmos', 'M1', 'X', 'INP', 'TAIL', 'VSS', 20.0, 0.5, 4, 'matches M2')
s.mos(200, -50, 'nmos', 'M8', 'TAIL', 'NBIAS', 'VSS', 'VSS', 10.0, 1.0, 5, '5 bias units, about 50 uA at tt')
s.mos(1200, -450, 'pmos', 'M6', 'OUT', 'X', 'VDD', 'VDD', 32.0, 0.15, 16, '16 copies of M5, so at balance it carries the tail current')
s.mos(1200, -250, 'nmos', 'M7', 'OUT', 'NBIAS', 'VSS', 'VSS', 10.0, 1.0, 5, 'class-A sink equal to the tail, no systematic offset')
s.text(-400, -1500, MARK)
s.save(folder / 'bosun_ota.sch')
