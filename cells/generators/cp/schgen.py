"""Write xschem schematics and symbols from a device list."""

import math
from pathlib import Path

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOSFMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def um(x):
    return f"{x:g}u"


class Cell:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.ports = []
        self.wires = {}
        self.count = 0
        self.labels = 0

    def port(self, name, direction):
        self.ports.append((name, direction))

    def wire(self, net, ff):
        self.wires[net] = ff

    def _pos(self):
        i = self.count
        self.count += 1
        return (i % 8) * 320, (i // 8) * 260

    def _lab(self, x, y, net):
        self.labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}"

    def mos(self, kind, name, d, g, s, b, w, l, ng=1, note=None):
        x, y = self._pos()
        wf = w / ng
        if ng == 1:
            area = w * 0.3
        else:
            area = math.ceil((ng + 1) / 2) * wf * 0.3
        perim = 2 * (wf + 0.3) * (math.ceil((ng + 1) / 2))
        sym = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        pins = [(20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, b)] if kind == "n" else \
               [(20, -30, s), (-20, 0, g), (20, 30, d), (20, 0, b)]
        out = [f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng={ng} m=1 "
               f"model={sym} spiceprefix=X\n{MOSFMT}\nas={area:.3g}p ad={area:.3g}p "
               f"ps={perim:.3g}u pd={perim:.3g}u}}"]
        out += [self._lab(x + px, y + py, net) for px, py, net in pins]
        if note:
            out.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.15 0.15 {{}}")
        self.items += out

    def npn(self, name, c, b, e, note=None):
        x, y = self._pos()
        out = [f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=1}}"]
        out += [self._lab(x + px, y + py, net) for px, py, net in
                [(20, -30, c), (-20, 0, b), (20, 30, e), (20, 0, "vss")]]
        if note:
            out.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.15 0.15 {{}}")
        self.items += out

    def res(self, name, p, m, w, l, note=None):
        x, y = self._pos()
        out = [f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w:g}e-6 l={l:g}e-6 model=rppd "
               f"spiceprefix=X b=0 m=1 body=vss}}"]
        out += [self._lab(x, y - 30, p), self._lab(x, y + 30, m)]
        if note:
            out.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.15 0.15 {{}}")
        self.items += out

    def cap(self, name, p, m, w, l, note=None):
        x, y = self._pos()
        out = [f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w:g}e-6 "
               f"l={l:g}e-6 m=1 spiceprefix=X}}"]
        out += [self._lab(x, y - 30, p), self._lab(x, y + 30, m)]
        if note:
            out.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.15 0.15 {{}}")
        self.items += out

    def write(self, folder):
        folder = Path(folder)
        lines = [HEAD.rstrip("\n")]
        lines += self.items
        base = (self.count // 8 + 2) * 260
        for k, (net, ff) in enumerate(self.wires.items()):
            x = (k % 12) * 100
            y = base + (k // 12) * 120
            lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name=Cw{k + 1} m=1 value="\\{{wire*{ff}f\\}}"}}')
            lines.append(self._lab(x, y - 30, net))
            lines.append(self._lab(x, y + 30, "vss"))
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
        for k, (net, direction) in enumerate(self.ports):
            lines.append(f"C {{{symbol[direction]}}} -400 {k * 40} 0 0 {{name=p{k + 1} lab={net}}}")
        (folder / f"{self.name}.sch").write_text("\n".join(lines) + "\n")

        height = 20 * len(self.ports)
        sym = [HEAD.rstrip("\n").replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
                                                 'template="name=x1"\n}'),
               f"L 4 -80 -20 80 -20 {{}}", f"L 4 80 -20 80 {height} {{}}",
               f"L 4 80 {height} -80 {height} {{}}", f"L 4 -80 {height} -80 -20 {{}}",
               "T {@symname} -40 -40 0 0 0.3 0.3 {}", "T {@name} -40 -60 0 0 0.2 0.2 {}"]
        for k, (net, direction) in enumerate(self.ports):
            y = 20 * k
            sym.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir={direction}}}")
            sym.append(f"L 7 -100 {y} -80 {y} {{}}")
            sym.append(f"T {{{net}}} -75 {y - 5} 0 0 0.15 0.15 {{}}")
        (folder / f"{self.name}.sym").write_text("\n".join(sym) + "\n")
