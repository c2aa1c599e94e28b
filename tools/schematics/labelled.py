"""xschem schematics with every device pin tied to a net label, and the reason for its size beside it."""

HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOSFMT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"

def um(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s + "u"

def mos(kind, name, d, g, s, b, w, l, reason, ng=1):
    return dict(kind=kind, name=name, nets=dict(D=d, G=g, S=s, B=b), w=w, l=l, ng=ng, reason=reason)

def cmim(name, plus, minus, w, l, reason):
    return dict(kind="cmim", name=name, nets=dict(c0=plus, c1=minus), w=w, l=l, reason=reason)

def capa(name, p, m, value, reason):
    return dict(kind="capa", name=name, nets=dict(p=p, m=m), value=value, reason=reason)

def write(path, ports, devices, columns=4, title=None):
    out = [HEAD]
    if title:
        out.append(f"T {{{title}}} -200 -320 0 0 0.4 0.4 {{}}\n")
    for i, (kind, lab) in enumerate(ports):
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}[kind]
        x, y = -200, -200 + 40 * i
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{i + 1} lab={lab}}}\n")
    label = 0
    for i, dev in enumerate(devices):
        x = 100 + (i % columns) * 420
        y = -200 + (i // columns) * 220
        kind = dev["kind"]
        if kind in ("nmos", "pmos"):
            w, l = dev["w"], dev["l"]
            diff = 0.29 * w
            perim = 2 * (w + 0.29)
            sym = f"sg13g2_pr/sg13_lv_{kind}.sym"
            attrs = (f"name={dev['name']}\nl={um(l)}\nw={um(w)}\nng={dev['ng']}\nm=1\n"
                     f"model=sg13_lv_{kind}\nspiceprefix=X\n"
                     f"as={diff:.4f}p\nad={diff:.4f}p\nps={um(perim)}\npd={um(perim)}\n"
                     f"format=\"{MOSFMT}\"")
            if kind == "nmos":
                pins = dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0))
            else:
                pins = dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0))
        elif kind == "cmim":
            sym = "sg13g2_pr/cap_cmim.sym"
            attrs = (f"name={dev['name']}\nmodel=cap_cmim\nw={um(dev['w'])}\nl={um(dev['l'])}\nm=1\n"
                     f"spiceprefix=X")
            pins = dict(c0=(0, -30), c1=(0, 30))
        elif kind == "capa":
            sym = "devices/capa.sym"
            attrs = f"name={dev['name']}\nm=1\nvalue={dev['value']}"
            pins = dict(p=(0, -30), m=(0, 30))
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}\n}}\n")
        for pin, (dx, dy) in pins.items():
            label += 1
            net = dev["nets"][pin]
            flip = 0 if pin == "G" else 1
            rot = 0 if pin == "G" else 2
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {rot} 0 {{name=l{label} lab={net}}}\n")
        out.append(f"T {{{dev['reason']}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}\n")
    with open(path, "w") as f:
        f.write("".join(out))
