"""xschem schematics of the precharge generator blocks, with devices, pins, labels and size notes."""

MOSFMT = '"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def um(x):
    return f"{x:.4g}u"


def junction(w, ng):
    wf = w / ng
    ns = ng // 2 + 1
    nd = (ng + 1) // 2
    def strips(n, outer):
        lens = []
        for i in range(n):
            lens.append(0.29 if (outer and i in (0, n - 1)) else 0.19)
        return lens
    if ng == 1:
        s = d = [0.29]
    elif ng % 2 == 0:
        s = strips(ns, True)
        d = [0.19] * nd
    else:
        s = [0.29] + [0.19] * (ns - 1)
        d = [0.29] + [0.19] * (nd - 1)
    a_s = sum(wf * x for x in s)
    a_d = sum(wf * x for x in d)
    p_s = sum(2 * (wf + x) for x in s)
    p_d = sum(2 * (wf + x) for x in d)
    return f"{a_s:.4g}p", f"{a_d:.4g}p", f"{p_s:.4g}u", f"{p_d:.4g}u"


class Sch:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0

    def wire(self, x1, y1, x2, y2, lab):
        self.lines.append(f'N {x1} {y1} {x2} {y2} {{lab={lab}}}')

    def label(self, x, y, lab, right):
        self.nlab += 1
        flip = 1 if right else 0
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=p{self.nlab} sig_type=std_logic lab={lab}}}')

    def text(self, x, y, s):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')

    def pin(self, kind, x, y, lab, n):
        self.lines.append(f'C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{100+n} lab={lab}}}')
        self.wire(x, y, x + 40, y, lab)

    def mos(self, x, y, kind, name, d, g, s, b, w, l, ng=1, note=''):
        a_s, a_d, p_s, p_d = junction(w, ng)
        model = f'sg13_lv_{kind}'
        self.lines.append(
            f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={um(l)}\nw={um(w)}\nng={ng}\nm=1\n'
            f'as={a_s}\nad={a_d}\nps={p_s}\npd={p_d}\nmodel={model}\nspiceprefix=X\nformat={MOSFMT}}}')
        dy = -30 if kind == 'nmos' else 30
        self.wire(x + 20, y + dy, x + 60, y + dy, d)
        self.label(x + 60, y + dy, d, True)
        self.wire(x + 20, y - dy, x + 60, y - dy, s)
        self.label(x + 60, y - dy, s, True)
        self.wire(x + 20, y, x + 50, y, b)
        self.label(x + 50, y, b, True)
        self.wire(x - 20, y, x - 50, y, g)
        self.label(x - 50, y, g, False)
        if note:
            self.text(x + 130, y - 45, note)

    def two(self, x, y, sym, name, p, m, params, note=''):
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name}\n{params}}}')
        self.wire(x, y - 30, x, y - 50, p)
        self.label(x, y - 50, p, True)
        self.wire(x, y + 30, x, y + 50, m)
        self.label(x, y + 50, m, True)
        if note:
            self.text(x + 40, y - 12, note)

    def rppd(self, x, y, name, p, m, w, l, note=''):
        self.two(x, y, 'sg13g2_pr/rppd.sym', name, p, m,
                 f'w={um(w)}\nl={um(l)}\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1', note)

    def cmim(self, x, y, name, p, m, w, l, note=''):
        self.two(x, y, 'sg13g2_pr/cap_cmim.sym', name, p, m,
                 f'model=cap_cmim\nw={um(w)}\nl={um(l)}\nm=1\nspiceprefix=X', note)

    def wirecap(self, x, y, name, p, m, value, note):
        self.two(x, y, 'devices/capa.sym', name, p, m, f'm=1\nvalue={value}\nfootprint=1206\ndevice="ceramic capacitor"', note)

    def save(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')
