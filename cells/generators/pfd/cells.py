import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen import Sheet

FINGER = 10  # um of hv nmos per 25 uA unit, l = 1u
P = dict(iretm=2, rretm=6000, bleed=1, rl=1000, rcm=500, ilatch=12, rls=600, rcms=300, islave=20, ifol=10, igate=12, rgate=1000, ibuf=12, rbuf=1000,
         nbuf=0, cbuf=0, ifa=6, nfol=4, nfol_note="4x npn: halves offset", iret=3, rret=4000, iconv=1, rconv=12000, rdiv=20000, rrep=10800)


def tail(s, name, d, units, note="", gate="vbn"):
    s.mos("nmos", name, d, gate, "vss", "vss", FINGER * units, 1, units, note)


def pfd_ff(p):
    s = Sheet()
    s.text("master: tracks a one while the clock is low, held or reset while it is high")
    s.res("Rcmm", "vdd25", "topm", p["rcm"], 2, f"R {p['rcm']}: mp high 150 mV under vdd25")
    s.res("Rmp", "topm", "mp", p["rl"], 1, f"R {p['rl']}: 300 mV swing")
    s.res("Rmn", "topm", "mn", p["rl"], 1)
    s.npn("Qckm", "mn", "ck_n", "tm", "4x npn: halves offset", 4)
    s.npn("Qckh", "hm", "ck_p", "tm", "4x npn: halves offset", 4)
    s.npn("Qhmp", "mn", "mp", "hm", "1x npn: static in hold")
    s.npn("Qhmn", "mp", "mn", "hm")
    s.npn("Qrm", "mp", "rst", "hm", "rst high beats mp by 150 mV")
    tail(s, "Mtm", "tm", p["ilatch"], f"{25 * p['ilatch']} uA tail")
    if p["bleed"]:
        tail(s, "Mbm", "hm", 1, "25 uA bleed: hm must not float up while idle")
    s.newrow()
    s.text("slave: passes the master while the clock is high")
    s.res("Rcms", "vdd25", "tops", p["rcms"], 2, f"R {p['rcms']}: q high 150 mV under vdd25")
    s.res("Rqp", "tops", "q_p", p["rls"], 1, f"R {p['rls']}: 300 mV swing")
    s.res("Rqn", "tops", "q_n", p["rls"], 1)
    s.npn("Qcks", "ts", "ck_p", "tl", "4x npn: halves offset", 4)
    s.npn("Qckl", "hs", "ck_n", "tl", "4x npn: halves offset", 4)
    s.npn("Qtp", "q_n", "mp", "ts", "1x npn: master is settled at the edge")
    s.npn("Qtn", "q_p", "mn", "ts")
    s.npn("Qrt", "q_p", "rst", "ts", "rst high beats q_p by 150 mV")
    s.npn("Qhsp", "q_n", "q_p", "hs")
    s.npn("Qhsn", "q_p", "q_n", "hs")
    s.npn("Qrh", "q_p", "rst", "hs")
    tail(s, "Mts", "tl", p["islave"], f"{25 * p['islave']} uA: q settles before reset")
    if p["bleed"]:
        tail(s, "Mbt", "ts", 1, "25 uA bleeds: ts and hs must not float up while idle")
        tail(s, "Mbh", "hs", 1)
    s.newrow()
    s.text("output followers to the pump switches")
    s.npn("Qop", "vdd25", "q_p", "o_p", ("2x npn: light load on q" if p["nfol"] == 2 else p["nfol_note"]), p["nfol"])
    s.npn("Qon", "vdd25", "q_n", "o_n", "", p["nfol"])
    tail(s, "Mop", "o_p", p["ifol"], f"{25 * p['ifol']} uA: slews 20 fF")
    tail(s, "Mon", "o_n", p["ifol"])
    s.wires([("topm", 2), ("mp", 4), ("mn", 4), ("tm", 3), ("hm", 2), ("tops", 2), ("q_p", 3),
             ("q_n", 3), ("ts", 2), ("hs", 2), ("tl", 3), ("o_p", 5), ("o_n", 5), ("ck_p", 6),
             ("ck_n", 6), ("rst", 2)])
    s.write("pfd_ff", [("ck_p", "in"), ("ck_n", "in"), ("rst", "in"), ("q_p", "out"), ("q_n", "out"),
                       ("o_p", "out"), ("o_n", "out"), ("vbn", "inout"), ("vdd25", "inout"),
                       ("vss", "inout")])


def pfd_and(p):
    s = Sheet()
    s.text("bias master and reference for the gate")
    s.mos("nmos", "Mbias", "ibias", "ibias", "vss", "vss", 40, 1, 4, "100 uA master, l 1u for the mirrors")
    s.cmim("Cbias", "ibias", "vss", 12, "decouples the tail gates")
    tail(s, "Mref", "vref", 1, "25 uA replica", gate="ibias")
    s.res("Rref", "vdd25", "vref", p["rrep"], 0.5, "R 10k: vref 250 mV under vdd25")
    s.cmim("Cref", "vref", "vss", 10)
    s.newrow()
    s.text("followers keep the gate off the flop outputs")
    s.npn("Qfa", "vdd25", "a", "af", "a, b: flop q_n")
    s.npn("Qfb", "vdd25", "b", "bf")
    s.npn("Qfr", "vdd25", "vref", "rf")
    s.npn("Qfd", "vdd25", "dis", "df")
    tail(s, "Mfa", "af", p["ifa"], f"{25 * p['ifa']} uA: slews the gate input", gate="ibias")
    tail(s, "Mfb", "bf", p["ifa"], "", gate="ibias")
    tail(s, "Mfr", "rf", 1, "25 uA: static", gate="ibias")
    tail(s, "Mfd", "df", 1, "", gate="ibias")
    s.newrow()
    s.text("reset = (a and b) or dis, single level against vref")
    xnode = "x" if p["nbuf"] else "rst"
    s.npn("Qa", xnode, "af", "ge")
    s.npn("Qb", xnode, "bf", "ge")
    s.npn("Qref", "y", "rf", "ge")
    s.npn("Qdis", "y", "df", "ge", "dis high wins over any input")
    s.res("Rx", "vdd25", xnode, p["rgate"], 1, f"R {p['rgate']}: 300 mV swing")
    s.res("Ry", "vdd25", "y", p["rgate"], 1)
    tail(s, "Mg", "ge", p["igate"], f"{25 * p['igate']} uA tail", gate="ibias")
    nets = [("ibias", 8), ("vref", 3), ("a", 2), ("b", 2), ("dis", 2), ("af", 3), ("bf", 3), ("rf", 2),
            ("df", 2), ("x" if p["nbuf"] else "rst", 8 if not p["nbuf"] else 3), ("y", 3), ("ge", 2)]
    s.newrow()
    s.text("reset delay")
    inp, inn = "x", "y"
    for k in range(p["nbuf"]):
        op, on = (f"d{k + 1}p", f"d{k + 1}n") if k < p["nbuf"] - 1 else ("rst", "rstb")
        s.npn(f"Qd{k + 1}p", on, inp, f"de{k + 1}", "one stage: full-swing rst")
        s.npn(f"Qd{k + 1}n", op, inn, f"de{k + 1}")
        s.res(f"Rd{k + 1}p", "vdd25", op, p["rbuf"], 1, f"R {p['rbuf']}: 370 mV, rst low well under mp")
        s.res(f"Rd{k + 1}n", "vdd25", on, p["rbuf"], 1)
        tail(s, f"Md{k + 1}", f"de{k + 1}", p["ibuf"], f"{25 * p['ibuf']} uA tail", gate="ibias")
        if p["cbuf"]:
            s.cmim(f"Cd{k + 1}p", op, "vss", p["cbuf"], "sets the reset delay")
            s.cmim(f"Cd{k + 1}n", on, "vss", p["cbuf"])
        nets += [(op, 4 if op == "rst" else 3), (on, 3), (f"de{k + 1}", 2)]
        inp, inn = op, on
    s.wires(nets)
    s.write("pfd_and", [("a", "in"), ("b", "in"), ("dis", "in"), ("rst", "out"), ("vref", "out"),
                        ("ibias", "inout"), ("vdd25", "inout"), ("vss", "inout")])


def pfd_retime(p):
    s = Sheet()
    s.text("input: en_h against vref, halfway to vdd25")
    s.res("Rdiva", "en_h", "eh", p["rdiv"], 0.5, "20k pair: 31 uA only while disabled")
    s.res("Rdivb", "vdd25", "eh", p["rdiv"], 0.5)
    s.npn("Qip", "d_n", "eh", "ie")
    s.npn("Qin", "d_p", "vref", "ie")
    s.res("Rip", "vdd25", "d_p", p["rconv"], 0.5, f"R {p['rconv']}: 300 mV swing")
    s.res("Rin", "vdd25", "d_n", p["rconv"], 0.5)
    tail(s, "Mi", "ie", p["iconv"], f"{25 * p['iconv']} uA: enable is static")
    s.newrow()
    s.text("master, open while ck is high")
    s.npn("Qcmd", "md", "ck_p", "mt", "1x npn: off the compare path")
    s.npn("Qcmh", "mh", "ck_n", "mt")
    s.npn("Qdmp", "m_n", "d_p", "md")
    s.npn("Qdmn", "m_p", "d_n", "md")
    s.npn("Qhmp", "m_n", "m_p", "mh")
    s.npn("Qhmn", "m_p", "m_n", "mh")
    s.res("Rmp", "vdd25", "m_p", p["rretm"], 0.5, f"R {p['rretm']}: 300 mV swing")
    s.res("Rmn", "vdd25", "m_n", p["rretm"], 0.5)
    tail(s, "Mm", "mt", p["iretm"], f"{25 * p['iretm']} uA tail")
    s.newrow()
    s.text("slave, open while ck is low, so en changes on the falling edge")
    s.npn("Qcsd", "sd", "ck_n", "st", "1x npn: off the compare path")
    s.npn("Qcsh", "sh", "ck_p", "st")
    s.npn("Qdsp", "en_n", "m_p", "sd")
    s.npn("Qdsn", "en_p", "m_n", "sd")
    s.npn("Qhsp", "en_n", "en_p", "sh")
    s.npn("Qhsn", "en_p", "en_n", "sh")
    s.res("Rsp", "vdd25", "en_p", p["rret"], 0.5, f"R {p['rret']}: 300 mV swing")
    s.res("Rsn", "vdd25", "en_n", p["rret"], 0.5)
    tail(s, "Ms", "st", p["iret"], f"{25 * p['iret']} uA tail")
    s.wires([("en_h", 5), ("eh", 2), ("d_p", 2), ("d_n", 2), ("ie", 1), ("md", 1), ("mh", 1),
             ("mt", 2), ("m_p", 3), ("m_n", 3), ("sd", 1), ("sh", 1), ("st", 2), ("en_p", 2),
             ("en_n", 4), ("ck_p", 4), ("ck_n", 4), ("vref", 4)])
    s.write("pfd_retime", [("ck_p", "in"), ("ck_n", "in"), ("en_h", "in"), ("vref", "in"),
                           ("en_p", "out"), ("en_n", "out"), ("vbn", "inout"), ("vdd25", "inout"),
                           ("vss", "inout")])


if __name__ == "__main__":
    for arg in sys.argv[1:]:
        k, v = arg.split("=")
        P[k] = type(P[k])(v)
    pfd_ff(P)
    pfd_and(P)
    pfd_retime(P)
