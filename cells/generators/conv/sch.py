"""Write xschem leaf schematics and symbols from compact device lists."""
import math

PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "npn": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "wire": {"p": (0, -30), "m": (0, 30)},
}
SYM = {"lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos"), "lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos"),
       "hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos"), "hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos"),
       "npn": ("sg13g2_pr/npn13G2.sym", "npn"), "rppd": ("sg13g2_pr/rppd.sym", "res"),
       "cmim": ("sg13g2_pr/cap_cmim.sym", "cap"), "wire": ("capa.sym", "wire")}
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def um(x):
    return float(x.rstrip("u"))


def junctions(w, ng):
    w, ng = um(w), int(ng)
    ndiff = 1 if ng == 1 else math.ceil((ng + 1) / 2)
    area = ndiff * w / ng * 0.3
    perim = 2 * (w / ng + 0.3) * ndiff
    return f"{area:.3g}p", f"{perim:.3g}u"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def label(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.count} lab={net}}}")

    def place(self, kind, name, x, y, nets, note=None, **p):
        sym, shape = SYM[kind]
        if kind.endswith("nmos") or kind.endswith("pmos"):
            ng = p.get("ng", 1)
            a, s = junctions(p["w"], ng)
            attr = (f"name={name} l={p['l']} w={p['w']} ng={ng} m=1 model=sg13_{kind} spiceprefix=X\n"
                    f"{FORMAT}\nas={a} ad={a} ps={s} pd={s}")
        elif kind == "npn":
            attr = f"name={name} model=npn13G2 spiceprefix=X Nx=1"
        elif kind == "rppd":
            attr = f"name={name} w={p['w']} l={p['l']} model=rppd spiceprefix=X b=0 m=1 body=vss"
        elif kind == "cmim":
            attr = f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"
        else:
            attr = f'name={name} m=1 value="\\{{wire*{p["c"]}\\}}"'
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attr}}}")
        for pin, net in nets.items():
            dx, dy = PINS[shape][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")

    def wires(self, x, y, loads):
        for k, (net, c) in enumerate(loads):
            self.place("wire", f"Cw{k + 1}", x + 80 * k, y, {"p": net, "m": "vss"}, c=c)

    def ports(self, x, y, ports):
        for k, (net, kind) in enumerate(ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
            self.lines.append(f"C {{{sym}}} {x} {y + 40 * k} 0 0 {{name=p{k + 1} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")


def symbol(path, ports):
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -60 -10 60 -10 {{}}", f"L 4 60 -10 60 {height} {{}}",
             f"L 4 60 {height} -60 {height} {{}}", f"L 4 -60 {height} -60 -10 {{}}"]
    for k, (net, kind) in enumerate(ports):
        y = 20 * k + 10
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={net} dir={kind}}}")
        lines.append(f"L 7 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{net}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -20 {height + 5} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -20 -30 0 0 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(lines) + "\n")
