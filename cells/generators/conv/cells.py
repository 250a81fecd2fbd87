import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sheet, symbol

ROOT = str(Path(__file__).resolve().parents[2]) + "/"
import os, json
Z = {"wt": "28u", "nt": 14, "wi_n": "1.2u", "wi_p": "3u", "wj_n": "0.7u", "wj_p": "1.4u", "rl": "12e-6", "rf": "40e-6", "wc": "5e-6", "rs": "12.7e-6", "rr": "88e-6", "stages": 2, "wo_n": "0.74u", "wo_p": "1.7u", "wg_n": "0.5u", "wg_p": "0.75u", "wx_n": "0", "wx_p": "0"}
Z.update(json.loads(os.environ.get("SIZES", "{}")))


def cml2cmos():
    s = Sheet()
    ports = [("in_p", "in"), ("in_n", "in"), ("out", "out"), ("outb", "out"), ("guard", "out"),
             ("ibias", "in"), ("vdd25", "inout"), ("vdd12", "inout"), ("vss", "inout")]
    s.ports(-400, 0, ports)
    s.text(-400, -120, "Followers, replica level shift (2.5 V)")
    for side, row in (("p", 0), ("n", 200)):
        for k in range(4):
            note = "4x npn: halves offset, 25 uA each" if k == 0 else None
            s.place("npn", f"Q{side}{k + 1}", 200 * k, row, {"c": "vdd25", "b": f"in_{side}", "e": f"ef_{side}", "s": "vss"}, note)
        s.place("rppd", f"Rs{side}", 900, row, {"p": f"ef_{side}", "m": f"lv_{side}"},
                "R 6.6k: 0.7 V shift at 100 uA", w="0.5e-6", l=Z["rs"])
        s.place("cmim", f"Cs{side}", 1100, row, {"p": f"ef_{side}", "m": f"lv_{side}"},
                "63 fF: bypass, 10x the gate load", w="6.5e-6", l="6.5e-6")
        s.place("lv_nmos", f"Ms{side}", 1300, row, {"d": f"lv_{side}", "g": "sg", "s": "vss", "b": "vss"},
                "4 fingers of the replica master", w="4u", l="1u", ng=4)
    s.place("npn", "Qr", 0, 400, {"c": "vdd25", "b": "b_r", "e": "ef_r", "s": "vss"},
            "one npn at 1/4 current: same VBE")
    s.place("rppd", "Rrb", -200, 400, {"p": "vdd25", "m": "b_r"},
            "R 200: a base tied straight to the rail diverges in ngspice", w="1e-6", l="0.8e-6")
    s.place("rppd", "Rr", 200, 400, {"p": "ef_r", "m": "sg"},
            "R 45k: 4 Rs plus 18k of lift above the master", w="0.5e-6", l=Z["rr"])
    s.place("lv_nmos", "Mr", 400, 400, {"d": "sg", "g": "sg", "s": "vss", "b": "vss"},
            "1u/1u: Vgs near zero TC at 25 uA", w="1u", l="1u")
    s.text(0, 330, "The replica sets the shift current from vdd25 - VBE, which holds lv_p and lv_n at a fixed height above an lv threshold over temperature and supply.")

    s.text(-400, 580, "Differential stage (1.2 V)")
    s.place("rppd", "Rb", 0, 700, {"p": "ibias", "m": "nb"}, "R 15k: lifts the pin above 0.5 V", w="0.5e-6", l="30e-6")
    s.place("lv_nmos", "Mb", 200, 700, {"d": "nb", "g": "nb", "s": "vss", "b": "vss"}, "master, 1/9 of the block ibias", w="2u", l="0.5u")
    s.place("lv_nmos", "Mt", 400, 700, {"d": "tail", "g": "nb", "s": "vss", "b": "vss"},
            "14x master: 140 uA, L 0.5u for headroom", w=Z["wt"], l="0.5u", ng=Z["nt"])
    for side, x in (("p", 600), ("n", 800)):
        s.place("lv_nmos", f"M{side}", x, 700, {"d": f"d_{side}", "g": f"lv_{side}", "s": "tail", "b": "vss"},
                "4u: switches fully on 0.5 V" if side == "p" else None, w="4u", l="0.13u", ng=4)
        s.place("rppd", f"Rl{side}", x, 500, {"p": "vdd12", "m": f"d_{side}"},
                "R 6k: 0.8 V at DC, 0.45 V at 2 GHz" if side == "p" else None, w="0.5e-6", l=Z["rl"])

    s.text(-400, 880, "Self-biased inverters, outputs")
    s.text(0, 900, "The coupling needs a running clock. With the input stopped for more than a few ns, g_p and g_n settle at the trip point and the outputs sit near mid-rail.")
    for side, row in (("p", 1000), ("n", 1200)):
        first = side == "p"
        s.place("cmim", f"Cc{side}", 0, row, {"p": f"d_{side}", "m": f"g_{side}"},
                "37 fF: 0.9 of the swing passes" if first else None, w=Z["wc"], l=Z["wc"])
        s.place("rppd", f"Rf{side}", 200, row, {"p": f"e_{side}", "m": f"g_{side}"},
                "R 20k: holds g at the trip point" if first else None, w="0.5e-6", l=Z["rf"])
        s.place("lv_nmos", f"Mi{side}n", 400, row, {"d": f"e_{side}", "g": f"g_{side}", "s": "vss", "b": "vss"},
                "wide, pmos 2.5x: even edges at ss_cold" if first else None, w=Z["wi_n"], l="0.13u")
        s.place("lv_pmos", f"Mi{side}p", 400, row - 100, {"s": "vdd12", "g": f"g_{side}", "d": f"e_{side}", "b": "vdd12"},
                w=Z["wi_p"], l="0.13u")
        if Z["stages"] == 3:
            s.place("lv_nmos", f"Mj{side}n", 600, row, {"d": f"f_{side}", "g": f"e_{side}", "s": "vss", "b": "vss"},
                    "taper x0.6" if first else None, w=Z["wj_n"], l="0.13u")
            s.place("lv_pmos", f"Mj{side}p", 600, row - 100, {"s": "vdd12", "g": f"e_{side}", "d": f"f_{side}", "b": "vdd12"},
                    w=Z["wj_p"], l="0.13u")
            drive, target, guard = f"f_{side}", ("out" if first else "outb"), ("guard" if first else "gdum")
        else:
            drive, target, guard = f"e_{side}", ("outb" if first else "out"), ("gdum" if first else "guard")
        s.place("lv_nmos", f"Mo{side}n", 800, row, {"d": target, "g": drive, "s": "vss", "b": "vss"},
                "inv_1 with 1.7u pmos: evens rise and fall" if first else None, w=Z["wo_n"], l="0.13u")
        s.place("lv_pmos", f"Mo{side}p", 800, row - 100, {"s": "vdd12", "g": drive, "d": target, "b": "vdd12"},
                w=Z["wo_p"], l="0.13u")
        if first:
            s.place("lv_nmos", "Mgan", 1000, row, {"d": "gb", "g": drive, "s": "vss", "b": "vss"},
                    "guard chain from e_p: sharp edges for the sampler, light load on e_p", w="0.3u", l="0.13u")
            s.place("lv_pmos", "Mgap", 1000, row - 100, {"s": "vdd12", "g": drive, "d": "gb", "b": "vdd12"},
                    w="0.6u", l="0.13u")
            s.place("lv_nmos", "Mgbn", 1200, row, {"d": "guard", "g": "gb", "s": "vss", "b": "vss"},
                    "half an inv_1", w="0.5u", l="0.13u")
            s.place("lv_pmos", "Mgbp", 1200, row - 100, {"s": "vdd12", "g": "gb", "d": "guard", "b": "vdd12"},
                    w="0.9u", l="0.13u")
        else:
            s.place("lv_nmos", "Mgdn", 1000, row, {"d": "gdum", "g": drive, "s": "vss", "b": "vss"},
                    "dummy: same load on e_n", w="0.3u", l="0.13u")
            s.place("lv_pmos", "Mgdp", 1000, row - 100, {"s": "vdd12", "g": drive, "d": "gdum", "b": "vdd12"},
                    w="0.6u", l="0.13u")
        if Z["wx_n"] != "0":
            other = "e_n" if first else "e_p"
            s.place("lv_nmos", f"Mx{side}n", 1200, row, {"d": other, "g": drive, "s": "vss", "b": "vss"},
                    "weak cross pair: aligns e_p and e_n" if first else None, w=Z["wx_n"], l="0.13u")
            s.place("lv_pmos", f"Mx{side}p", 1200, row - 100, {"s": "vdd12", "g": drive, "d": other, "b": "vdd12"},
                    w=Z["wx_p"], l="0.13u")

    s.text(-400, 1380, "Wire loads")
    s.wires(0, 1500, [("ef_p", "3f"), ("ef_n", "3f"), ("lv_p", "3f"), ("lv_n", "3f"), ("ef_r", "2f"), ("sg", "4f"),
                      ("nb", "2f"), ("tail", "2f"), ("d_p", "2f"), ("d_n", "2f"), ("g_p", "1f"), ("g_n", "1f"),
                      ("e_p", "2f"), ("e_n", "2f")] + ([("f_p", "2f"), ("f_n", "2f")] if Z["stages"] == 3 else []) + [("gb", "1f"), ("gdum", "1f")])
    s.write(ROOT + "cml2cmos.sch")
    symbol(ROOT + "cml2cmos.sym", ports)


def lvl_up():
    s = Sheet()
    ports = [("a", "in"), ("y", "out"), ("vdd12", "inout"), ("vdd25", "inout"), ("vss", "inout")]
    s.ports(-400, 0, ports)
    s.text(-400, -120, "Input inverter (1.2 V)")
    s.place("lv_nmos", "Man", 0, 100, {"d": "ab", "g": "a", "s": "vss", "b": "vss"}, "minimum: drives one hv gate", w="0.3u", l="0.13u")
    s.place("lv_pmos", "Map", 0, 0, {"s": "vdd12", "g": "a", "d": "ab", "b": "vdd12"}, w="0.6u", l="0.13u")
    s.text(-400, 220, "Cross-coupled shifter, output inverter (2.5 V)")
    s.place("hv_nmos", "Mn1", 200, 400, {"d": "n1", "g": "a", "s": "vss", "b": "vss"},
            "2u: wins over the pmos at 1.14 V gate drive", w="2u", l="0.45u")
    s.place("hv_nmos", "Mn2", 400, 400, {"d": "n2", "g": "ab", "s": "vss", "b": "vss"}, w="2u", l="0.45u")
    s.place("hv_pmos", "Mp1", 200, 300, {"s": "vdd25", "g": "n2", "d": "n1", "b": "vdd25"},
            "0.5u: a quarter of the nmos pull", w="0.5u", l="0.45u")
    s.place("hv_pmos", "Mp2", 400, 300, {"s": "vdd25", "g": "n1", "d": "n2", "b": "vdd25"}, w="0.5u", l="0.45u")
    s.place("hv_nmos", "Myn", 600, 400, {"d": "y", "g": "n1", "s": "vss", "b": "vss"}, "buffer for the pin load", w="0.6u", l="0.45u")
    s.place("hv_pmos", "Myp", 600, 300, {"s": "vdd25", "g": "n1", "d": "y", "b": "vdd25"}, w="1.2u", l="0.45u")
    s.text(-400, 520, "Wire loads")
    s.wires(0, 640, [("ab", "1f"), ("n1", "1f"), ("n2", "1f")])
    s.write(ROOT + "lvl_up.sch")
    symbol(ROOT + "lvl_up.sym", ports)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        globals()[name]()
