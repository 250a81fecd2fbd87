"""Write the pfd leaf schematics and symbols (xschem text) from compact tables."""
import math
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2]
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PINS = {
    "npn": [("c", 20, -30), ("b", -20, 0), ("e", 20, 30), ("s", 20, 0)],
    "nmos": [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)],
    "pmos": [("s", 20, -30), ("g", -20, 0), ("d", 20, 30), ("b", 20, 0)],
    "res": [("p", 0, -30), ("m", 0, 30)],
    "cmim": [("p", 0, -30), ("m", 0, 30)],
    "wire": [("p", 0, -30), ("m", 0, 30)],
}


def rppd_len(ohms, w):
    return (ohms * w - 70.0) / 257.0


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0
        self.col = 0
        self.row = 0

    def place(self):
        x, y = self.col * 260, self.row * 220
        self.col += 1
        if self.col == 10:
            self.col = 0
            self.row += 1
        return x, y

    def newrow(self):
        if self.col:
            self.col = 0
            self.row += 1

    def labels(self, kind, x, y, nets):
        for (pin, dx, dy), net in zip(PINS[kind], nets):
            self.label += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.label} lab={net}}}")

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x - 20} {y + 45} 0 0 0.15 0.15 {{}}")

    def npn(self, name, c, b, e, note="", count=1):
        for k in range(count):
            x, y = self.place()
            suffix = str(k + 1) if count > 1 else ""
            self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 "
                              f"{{name={name}{suffix} model=npn13G2 spiceprefix=X Nx=1}}")
            self.labels("npn", x, y, [c, b, e, "vss"])
            if k == 0:
                self.note(x, y, note)

    def mos(self, kind, name, d, g, s, b, w, l, ng, note=""):
        x, y = self.place()
        diff = math.ceil((ng + 1) / 2)
        area = diff * w / ng * 0.3
        perim = 2 * (w / ng + 0.3) * diff
        model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 "
            f"model={model} spiceprefix=X\n"
            f"format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\n"
            f"as={area:.4g}p ad={area:.4g}p ps={perim:.4g}u pd={perim:.4g}u}}")
        nets = [d, g, s, b] if kind == "nmos" else [s, g, d, b]
        self.labels(kind, x, y, nets)
        self.note(x, y, note)

    def res(self, name, p, m, ohms, w, note=""):
        x, y = self.place()
        l = rppd_len(ohms, w)
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                          f"{{name={name} w={w:.3g}e-6 l={l:.3g}e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}}")
        self.labels("res", x, y, [p, m])
        self.note(x, y, note)

    def cmim(self, name, p, m, side, note=""):
        x, y = self.place()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}")
        self.labels("cmim", x, y, [p, m])
        self.note(x, y, note)

    def wires(self, loads):
        self.newrow()
        for k, (net, ff) in enumerate(loads):
            x, y = self.place()
            self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cw{k + 1} m=1 value=\"\\{{wire*{ff}f\\}}\"}}")
            self.labels("wire", x, y, [net, "vss"])

    def pins(self, ports):
        self.newrow()
        for k, (net, kind) in enumerate(ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
            self.lines.append(f"C {{{sym}}} {-400} {k * 40} 0 0 {{name=p{k + 1} lab={net}}}")

    def text(self, text):
        self.newrow()
        x, y = self.place()
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")
        self.newrow()

    def write(self, cell, ports):
        self.pins(ports)
        (CELLS / f"{cell}.sch").write_text(HEAD + "\n".join(self.lines) + "\n")
        symbol(cell, ports)


def symbol(cell, ports):
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    half = 10 * max(len(left), len(right)) + 20
    place = {}
    for side, group in ((-1, left), (1, right)):
        for k, (net, kind) in enumerate(group):
            place[net] = (80 * side, -half + 20 + 20 * k, side)
    out = [HEAD.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip()]
    out += [f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 80 {-half} 80 {half} {{}}",
            f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 {-half} {{}}"]
    for net, kind in ports:
        x, y, side = place[net]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={kind}}}")
        out.append(f"L 7 {x + 20 * side} {y} {x} {y} {{}}")
        out.append(f"T {{{net}}} {x - 5 * side} {y - 5} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -40 {-half - 25} 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} -40 {half + 5} 0 0 0.2 0.2 {{}}")
    (CELLS / f"{cell}.sym").write_text("\n".join(out) + "\n")
