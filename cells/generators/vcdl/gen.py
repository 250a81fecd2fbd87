"""Write the vcdl leaf schematics and symbols (xschem text) from device lists."""
import math
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2]
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "npn": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "t": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


def um(x):
    return f"{x:.4g}u"


class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = [HEAD.rstrip("\n")]
        self.n = 0
        self.x = 0
        self.y = 0
        self.col = 0
        self.nets = set()

    def _slot(self):
        x, y = self.col * 260, self.y
        self.col += 1
        if self.col == 8:
            self.col = 0
            self.y += 200
        return x, y

    def _labels(self, kind, x, y, conn):
        for pin, net in conn.items():
            dx, dy = PINS[kind][pin]
            self.n += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.n} lab={net}}}")
            self.nets.add(net)

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x + 40} {y - 60} 0 0 0.15 0.15 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, ng=1, why=""):
        x, y = self._slot()
        model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
        sym = f"sg13g2_pr/{model}.sym"
        wf = w / ng
        ndiff = math.ceil((ng + 1) / 2)
        area = ndiff * wf * 0.3
        perim = 2 * (wf + 0.3) * ndiff
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng={ng} m=1 model={model} spiceprefix=X\n"
            f'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
            f"as={area:.4g}p ad={area:.4g}p ps={um(perim)} pd={um(perim)}}}")
        self._labels(kind, x, y, {"d": d, "g": g, "s": s, "b": b})
        self.note(x, y, why)

    def npn(self, name, c, b, e, why="", nx=1):
        x, y = self._slot()
        self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx={nx}}}")
        self._labels("npn", x, y, {"c": c, "b": b, "e": e, "t": "vss"})
        self.note(x, y, why)

    def res(self, name, p, m, w, l, why=""):
        x, y = self._slot()
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w:.4g}e-6 l={l:.4g}e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}}")
        self._labels("res", x, y, {"p": p, "m": m})
        self.note(x, y, why)

    def cap(self, name, p, m, w, l, why=""):
        x, y = self._slot()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w:.4g}e-6 l={l:.4g}e-6 m=1 spiceprefix=X}}")
        self._labels("cap", x, y, {"p": p, "m": m})
        self.note(x, y, why)

    def wire(self, net, ff):
        x, y = self._slot()
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name=Cw_{net} m=1 value="\\{{wire*{ff}f\\}}"}}')
        self._labels("capa", x, y, {"p": net, "m": "vss"})

    def write(self, ports):
        y = -300
        for i, (net, kind) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} {-400} {y + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")
        CELLS.joinpath(self.name + ".sch").write_text("\n".join(self.lines) + "\n")
        write_symbol(self.name, ports)


def write_symbol(name, ports):
    left = [p for p in ports if p[1] != "opin"]
    right = [p for p in ports if p[1] == "opin"]
    height = 20 * max(len(left), len(right)) + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -80 -20 80 -20 {{}}",
        f"L 4 80 -20 80 {height} {{}}",
        f"L 4 80 {height} -80 {height} {{}}",
        f"L 4 -80 {height} -80 -20 {{}}",
        "T {@symname} -40 -40 0 0 0.3 0.3 {}",
        "T {@name} -40 -60 0 0 0.2 0.2 {}",
    ]
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = (-80, 20 * i, -100, "in" if p[1] == "ipin" else "inout")
    for i, p in enumerate(right):
        pos[p[0]] = (80, 20 * i, 100, "out")
    for net, _ in ports:
        x, y, xe, d = pos[net]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={d}}}")
        lines.append(f"L 7 {min(x, xe)} {y} {max(x, xe)} {y} {{}}")
        tx = x + 5 if x < 0 else x - 45
        lines.append(f"T {{{net}}} {tx} {y - 5} 0 0 0.15 0.15 {{}}")
    CELLS.joinpath(name + ".sym").write_text("\n".join(lines) + "\n")


# sizes shared by the cells
P = dict(
    load_w=24.0, load_l=0.45, load_ng=4,
    unit_w=6.0, unit_l=1.0, tail_units=8, rep_units=2, master_units=2, icp_units=5,
    ib_w=4.0, ib_l=1.0,
    tap_units=3,
    lsb_w=4.1, lsb_l=4.1, sw_w=8.0, fix_w=3.4, sw_l=0.45,
    rv_w=0.5, rv_l=22.4, i0_w=1.0, i0_l=1.0,
    ref_w=1.0, ref_l=10.9, dec_w=26.0, dec_l=26.0,
)


def dl_stage():
    s = Sheet("dl_stage")
    u = P["unit_w"] * P["tail_units"]
    for k in range(4):
        s.npn(f"Q{k + 1}", "out_n", "in_p", "tail", "4x npn a side: halves offset" if k == 0 else "")
    for k in range(4):
        s.npn(f"Q{k + 5}", "out_p", "in_n", "tail")
    s.mos("pmos", "M1", "out_p", "vpb", "vdd25", "vdd25", P["load_w"], P["load_l"], P["load_ng"], "triode load, about 600 ohm at vpb")
    s.mos("pmos", "M2", "out_n", "vpb", "vdd25", "vdd25", P["load_w"], P["load_l"], P["load_ng"])
    s.mos("nmos", "M3", "tail", "vnt", "vss", "vss", u, P["unit_l"], P["tail_units"], f"{P['tail_units']} units: 0.5 mA at mid-window")
    for side in ("p", "n"):
        s.cap(f"CF{side}", f"out_{side}", "vss", P["fix_w"], P["fix_w"], "fixed cmim: sets band 0" if side == "p" else "")
        for k in range(3):
            m = 2 ** k
            cw, cl = (P["lsb_w"], P["lsb_l"] * m) if m < 4 else (P["lsb_w"] * 2, P["lsb_l"] * 2)
            s.cap(f"C{side}{k}", f"out_{side}", f"bank_{side}{k}", cw, cl, "band bank: binary cmim" if side == "p" and k == 0 else "")
            s.mos("nmos", f"MS{side}{k}", f"bank_{side}{k}", f"band_h{k}", "vss", "vss", P["sw_w"] * m, P["sw_l"], m, "switch: R*C well under a stage delay" if side == "p" and k == 0 else "")
    for net, ff in [("out_p", 3), ("out_n", 3), ("tail", 2), ("vpb", 2), ("vnt", 2), ("band_h0", 2), ("band_h1", 2), ("band_h2", 2)] + \
            [(f"bank_{a}{k}", 1) for a in "pn" for k in range(3)] + [("in_p", 2), ("in_n", 2)]:
        s.wire(net, ff)
    s.write([("in_p", "ipin"), ("in_n", "ipin"), ("vpb", "ipin"), ("vnt", "ipin"), ("band_h0", "ipin"), ("band_h1", "ipin"),
             ("band_h2", "ipin"), ("vdd25", "iopin"), ("vss", "iopin"), ("out_p", "opin"), ("out_n", "opin")])


def dl_tap():
    s = Sheet("dl_tap")
    for k in range(4):
        s.npn(f"Q{k + 1}", "vdd25", "in_p", "out_p", "4x npn a side: halves offset" if k == 0 else "")
    for k in range(4):
        s.npn(f"Q{k + 5}", "vdd25", "in_n", "out_n")
    n = P["tap_units"]
    s.mos("nmos", "M1", "out_p", "ibias", "vss", "vss", P["ib_w"] * n, P["ib_l"], n, f"{n} ibias units: {50 * n} uA a side")
    s.mos("nmos", "M2", "out_n", "ibias", "vss", "vss", P["ib_w"] * n, P["ib_l"], n)
    for net, ff in [("in_p", 2), ("in_n", 2), ("out_p", 2), ("out_n", 2), ("ibias", 2)]:
        s.wire(net, ff)
    s.write([("in_p", "ipin"), ("in_n", "ipin"), ("ibias", "ipin"), ("vdd25", "iopin"), ("vss", "iopin"), ("out_p", "opin"), ("out_n", "opin")])


def dl_replica():
    s = Sheet("dl_replica")
    r = P["rep_units"]
    s.mos("pmos", "M1", "half", "vpb", "vdd25", "vdd25", P["load_w"] / P["load_ng"], P["load_l"], 1, "one load finger at a quarter of the tail")
    s.mos("nmos", "M2", "half", "vnt", "vss", "vss", P["unit_w"] * r, P["unit_l"], r, f"{r} units: a quarter of a stage tail")
    s.res("R1", "vdd25", "ref", P["ref_w"], P["ref_l"], "3k at 100 uA: 0.3 V below vdd25")
    s.mos("nmos", "M3", "ref", "ibias", "vss", "vss", P["ib_w"] * 2, P["ib_l"], 2, "ibias copy, 100 uA")
    s.mos("nmos", "M13", "vdd25", "ref", "fa", "vss", 10.0, 1.0, 1, "followers: room for the pair under the diodes")
    s.mos("nmos", "M14", "vdd25", "half", "fb", "vss", 10.0, 1.0, 1)
    s.mos("nmos", "M11", "fa", "ibias", "vss", "vss", P["ib_w"] / 2, P["ib_l"], 1, "25 uA")
    s.mos("nmos", "M12", "fb", "ibias", "vss", "vss", P["ib_w"] / 2, P["ib_l"], 1)
    s.mos("nmos", "M15", "pa", "fa", "etail", "vss", 20.0, 1.0, 2, "error pair, weak inversion")
    s.mos("nmos", "M16", "pb", "fb", "etail", "vss", 20.0, 1.0, 2)
    s.mos("nmos", "M4", "etail", "ibias", "vss", "vss", P["ib_w"], P["ib_l"], 1, "50 uA: sets the loop bandwidth")
    s.mos("pmos", "M5", "pa", "pa", "vdd25", "vdd25", 8.0, 0.5, 1, "wide diodes keep the pair out of saturation")
    s.mos("pmos", "M6", "pb", "pb", "vdd25", "vdd25", 8.0, 0.5, 1)
    s.mos("pmos", "M7", "mir", "pa", "vdd25", "vdd25", 16.0, 0.5, 2, "mirrors x2")
    s.mos("pmos", "M8", "vpb", "pb", "vdd25", "vdd25", 16.0, 0.5, 2)
    s.mos("nmos", "M9", "mir", "mir", "vss", "vss", 4.0, 1.0, 1)
    s.mos("nmos", "M10", "vpb", "mir", "vss", "vss", 4.0, 1.0, 1)
    s.cap("C1", "vpb", "vdd25", P["dec_w"], P["dec_l"], "1 pF to vdd25: the loads follow the rail")
    for net, ff in [("half", 2), ("ref", 2), ("pa", 1), ("pb", 1), ("etail", 1), ("mir", 1), ("fa", 1), ("fb", 1), ("vpb", 5), ("vnt", 2), ("ibias", 2)]:
        s.wire(net, ff)
    s.write([("vnt", "ipin"), ("ibias", "ipin"), ("vdd25", "iopin"), ("vss", "iopin"), ("vpb", "opin")])


def dl_vi():
    s = Sheet("dl_vi")
    s.mos("nmos", "M1", "ibias", "ibias", "vss", "vss", P["ib_w"] * 2, P["ib_l"], 2, "ibias master, 2 units of 50 uA")
    s.mos("nmos", "M14", "g", "vctrl", "etail", "vss", 20.0, 1.0, 2, "error pair: keeps vctrl across R1, weak inversion")
    s.mos("nmos", "M15", "pd", "x", "etail", "vss", 20.0, 1.0, 2)
    s.mos("nmos", "M2", "etail", "ibias", "vss", "vss", P["ib_w"] / 4, P["ib_l"] * 4, 1, "about 3 uA: slows the loop")
    s.mos("pmos", "M3", "pd", "pd", "vdd25", "vdd25", 4.0, 1.0, 1)
    s.mos("pmos", "M4", "g", "pd", "vdd25", "vdd25", 4.0, 1.0, 1)
    s.mos("pmos", "M5", "x", "g", "vdd25", "vdd25", 60.0, 1.0, 6, "wide: low gate drive leaves the pair room")
    s.res("R1", "x", "vss", P["rv_w"], P["rv_l"], "11.7k: vctrl/R sets the slope")
    s.mos("nmos", "M6", "x", "ibias", "vss", "vss", P["i0_w"], P["i0_l"], 1, "pulls V0/R1 out of x: offset current")
    s.mos("pmos", "M7", "vnt", "g", "vdd25", "vdd25", 60.0, 1.0, 6)
    m = P["master_units"]
    s.mos("nmos", "M8", "vnt", "vnt", "vss", "vss", P["unit_w"] * m, P["unit_l"], m, f"tail master, {m} units")
    for k in range(P["icp_units"]):
        s.mos("nmos", f"M{9 + k}", "icp_ref", "vnt", "vss", "vss", P["unit_w"], P["unit_l"], 1,
              f"{P['icp_units']} units against 8 in a tail" if k == 0 else "")
    s.cap("C1", "g", "vdd25", 10.0, 10.0, "150 fF: compensation")
    for net, ff in [("ibias", 3), ("vctrl", 3), ("x", 2), ("g", 2), ("pd", 1), ("etail", 1), ("vnt", 5), ("icp_ref", 3)]:
        s.wire(net, ff)
    s.write([("vctrl", "ipin"), ("ibias", "iopin"), ("icp_ref", "iopin"), ("vdd25", "iopin"), ("vss", "iopin"), ("vnt", "opin")])


for cell in sys.argv[1:] or ["dl_stage", "dl_tap", "dl_replica", "dl_vi"]:
    globals()[cell]()
    print("wrote", cell)
