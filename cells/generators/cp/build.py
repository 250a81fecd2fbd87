"""Write the cp leaf schematics and symbols."""

import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Cell

OUT = str(Path(__file__).resolve().parents[2])
S = {}  # sizes, overridable


def p(key, default):
    return S.get(key, default)


def core():
    c = Cell("cp_core")
    for name, d in [("up_p", "in"), ("up_n", "in"), ("dn_p", "in"), ("dn_n", "in"), ("vctrl", "inout"),
                    ("dump", "inout"), ("icp_ref", "inout"), ("trim_h0", "in"), ("trim_h1", "in"),
                    ("trim_h2", "in"), ("trim_h3", "in"), ("fallback_h", "in"), ("vfix", "in"),
                    ("ibias", "inout"), ("vdd25", "inout"), ("vss", "inout")]:
        c.port(name, d)

    # bias master
    c.mos("n", "MB0", "ibias", "ibias", "vss", "vss", 10, 1, 2, "master 10u/1u: 100 uA ibias")

    # pump reference
    pu = p("pu_w", 12)
    pl = p("pu_l", 1.2)
    nu = p("nu_w", 10)
    nl = p("nu_l", 1.2)
    swp = p("swp_w", 20)
    swn = p("swn_w", 12)
    rl = p("drv_rl", 20)
    c.mos("p", "MR0", "c0", "icp_ref", "vdd25", "vdd25", 8 * pu, pl, 8, "8 units: icp_ref/8 a unit")
    c.mos("p", "MRC", "icp_ref", "gur", "c0", "vdd25", swp, 0.45, p("swp_ng", 4),
          "switch copy: diode drain at the source drain level")
    c.mos("p", "MR1", "c1", "icp_ref", "vdd25", "vdd25", pu, pl, 1, "1 unit copy for the sink")
    c.mos("p", "MRP", "nref", "gur", "c1", "vdd25", swp / 8, 0.45, 1, "switch copy at 1/8")
    c.mos("n", "MRS", "nref", "gdr", "n1", "vss", swn / 8, 0.45, 1, "switch copy at 1/8")
    c.mos("n", "MR3", "n1", "nref", "vss", "vss", nu, nl, 1, "sink unit master")

    # on levels of the switch gates
    c.res("RR", "vdd25", "cur", 1, p("rlu", 6.3) * p("up_it", 70) / 5 * 1.05, "drop of the drivers at 50 uA, 5% more for the smaller VBE")
    c.mos("n", "MRT", "cur", "ibias", "vss", "vss", 5, 1, 1, "50 uA")
    c.npn("QR1", "vdd25", "cur", "gur")
    c.mos("n", "MRF1", "gur", "ibias", "vss", "vss", 5, 1, 1)
    c.npn("QR2", "vdd25", "br2", "er2")
    c.res("RRB", "vdd25", "br2", 1, 0.8, "200 ohm: a base tied straight to the rail diverges in ngspice")
    c.res("RR2", "er2", "gdr", 1, p("rg_l", 3.8), "1k: matches the follower VBE at 6x the current")
    c.mos("n", "MRF2", "gdr", "ibias", "vss", "vss", 5, 1, 1)

    # always-on unit
    c.mos("p", "MP0", "su", "icp_ref", "vdd25", "vdd25", pu, pl, 1, "always-on unit: trim 0 gives icp_ref/8")
    c.mos("n", "MN0", "sd", "nref", "vss", "vss", nu, nl, 1, "always-on unit")

    # trim segments
    for k in range(4):
        units = 1 << k
        t = f"trim_h{k}"
        tb = f"trim_b{k}"
        c.mos("p", f"MTI{k}", tb, t, "vdd25", "vdd25", 1, 0.45, 1, "small inverter: static bit" if k == 0 else None)
        c.mos("n", f"MTN{k}", tb, t, "vss", "vss", 0.5, 0.45, 1)
        c.mos("p", f"MP{k + 1}", "su", f"pg{k}", "vdd25", "vdd25", units * pu, pl, units,
              f"{units} unit{'s' if units > 1 else ''}: binary trim")
        c.mos("p", f"MPS{k}", f"pg{k}", tb, "icp_ref", "vdd25", 1, 0.45, 1, "gate switch: carries no current" if k == 0 else None)
        c.mos("p", f"MPU{k}", f"pg{k}", t, "vdd25", "vdd25", 1, 0.45, 1)
        c.mos("n", f"MN{k + 1}", "sd", f"ng{k}", "vss", "vss", units * nu, nl, units)
        c.mos("n", f"MNS{k}", "nref", t, f"ng{k}", "vss", 1, 0.45, 1)
        c.mos("n", f"MND{k}", f"ng{k}", tb, "vss", "vss", 1, 0.45, 1)

    # steering switches
    c.mos("p", "MSU1", "vctrl", "gu_v", "su", "vdd25", p("swp_w", 20), 0.45, p("swp_ng", 4),
          "source switch: 20u, node near 2 V")
    c.mos("p", "MSU2", "dump", "gu_d", "su", "vdd25", p("swp_w", 20), 0.45, p("swp_ng", 4))
    c.mos("n", "MSD1", "vctrl", "gd_v", "sd", "vss", p("swn_w", 12), 0.45, p("swn_ng", 3),
          "sink switch: off by 0.9 V swing")
    c.mos("n", "MSD2", "dump", "gd_d", "sd", "vss", p("swn_w", 12), 0.45, p("swn_ng", 3))

    # switch drivers
    for side, (inv, ind, cv, cd, gv, gd, itail, rs) in {
            "U": ("up_p", "up_n", "cu_v", "cu_d", "gu_v", "gu_d", p("up_it", 70), p("rlu", 6.3)),
            "D": ("dn_n", "dn_p", "cd_v", "cd_d", "gd_v", "gd_d", p("dn_it", 45), p("rld", 7.65))}.items():
        low = side.lower()
        swing = itail * 10e-6 * rs * 260
        c.npn(f"Q{side}1", cv, inv, f"t{low}", f"pair: {swing:.2g} V swing at L0")
        c.npn(f"Q{side}2", cd, ind, f"t{low}")
        c.res(f"R{side}1", "vdd25", cv, 1, rs, f"rppd {rs * 0.26:.2g}k: {swing:.2g} V at {itail * 10:g} uA")
        c.res(f"R{side}2", "vdd25", cd, 1, rs)
        c.mos("n", f"M{side}T", f"t{low}", "ibias", "vss", "vss", itail, 1, max(1, int(itail // 5)),
              f"tail {itail * 10:g} uA")
        c.npn(f"Q{side}3", "vdd25", cv, gv, "follower: gate level L0 - VBE")
        c.npn(f"Q{side}4", "vdd25", cd, gd)
        pdw = p("pd_w", 12)
        c.mos("n", f"M{side}F1", gv, f"p{low}v", "vss", "vss", pdw, 0.45, 1,
              "active pull-down: about 0.35 mA at rest")
        c.mos("n", f"M{side}F2", gd, f"p{low}d", "vss", "vss", pdw, 0.45, 1)
        rb = p("rb_l", 38)
        rest = "ibias"
        c.res(f"R{side}3", rest, f"p{low}v", 0.5, rb, "rppd 20k: gate rests at the ibias level")
        c.res(f"R{side}4", rest, f"p{low}d", 0.5, rb)
        cp = p("cpd", 5.5)
        c.cap(f"C{side}1", cd, f"p{low}v", cp, cp, f"{cp * cp * 1.5:.0f} fF: opposite collector kicks the pull-down")
        c.cap(f"C{side}2", cv, f"p{low}d", cp, cp)
        for net in (f"p{low}v", f"p{low}d"):
            c.wire(net, 1)

    # fallback switch to vfix
    c.mos("p", "MFI", "fb_b", "fallback_h", "vdd25", "vdd25", 1, 0.45, 1, "small inverter: static bit")
    c.mos("n", "MFN0", "fb_b", "fallback_h", "vss", "vss", 0.5, 0.45, 1)
    c.mos("n", "MFN", "dump", "fallback_h", "vfix", "vss", p("fb_w", 10), 0.45, 2, "fallback: dump to vfix")
    c.mos("p", "MFP", "dump", "fb_b", "vfix", "vdd25", p("fb_w", 10) * 2, 0.45, 4)

    # dump hold capacitor
    cd = p("cdump", 14)
    c.cap("CD", "dump", "vss", cd, cd, "holds dump through an edge")

    for net, ff in [("su", 5), ("sd", 5), ("gu_v", 4), ("gu_d", 4), ("gd_v", 4), ("gd_d", 4),
                    ("cu_v", 2), ("cu_d", 2), ("cd_v", 2), ("cd_d", 2), ("tu", 1), ("td", 1),
                    ("c0", 2), ("c1", 1), ("n1", 1), ("cur", 1), ("gur", 2), ("gdr", 2), ("er2", 1), ("nref", 3), ("dump", 5), ("fb_b", 1)]:
        c.wire(net, ff)
    for k in range(4):
        c.wire(f"trim_b{k}", 1)
        c.wire(f"pg{k}", 1)
        c.wire(f"ng{k}", 1)
    c.write(OUT)


def amp():
    c = Cell("cp_amp")
    for name, d in [("vctrl", "in"), ("dump", "inout"), ("fallback_h", "in"), ("ibias", "in"),
                    ("vdd25", "inout"), ("vss", "inout")]:
        c.port(name, d)

    # off switch
    c.mos("p", "MI1", "fb_b", "fallback_h", "vdd25", "vdd25", 1, 0.45, 1)
    c.mos("n", "MI2", "fb_b", "fallback_h", "vss", "vss", 0.5, 0.45, 1)
    c.mos("n", "MB1", "ibias", "fb_b", "nb", "vss", 1, 0.45, 1, "bias line cut in fallback")
    c.mos("n", "MB2", "nb", "fallback_h", "vss", "vss", 1, 0.45, 1)
    c.mos("p", "MB3", "x", "fb_b", "vdd25", "vdd25", 1, 0.45, 1, "output device off in fallback")

    # input stage
    c.mos("n", "M1", "a", "dump", "ta", "vss", p("in_w", 20), 1, 4, "wide pair: weak inversion down to 0.9 V")
    c.mos("n", "M2", "x", "vctrl", "ta", "vss", p("in_w", 20), 1, 4)
    c.mos("n", "MT", "ta", "nb", "vss", "vss", p("tail_w", 2), 1, 1, "tail 20 uA")
    c.mos("p", "M3", "a", "a", "vdd25", "vdd25", 4, 1, 1)
    c.mos("p", "M4", "x", "a", "vdd25", "vdd25", 4, 1, 1)

    # output stage
    ratio = p("out_i", 10) / p("tail_w", 2) * 2
    c.mos("p", "M6", "dump", "x", "vdd25", "vdd25", 4 * ratio, 1, int(ratio),
          "load width times the current ratio: no systematic offset")
    c.mos("n", "M7", "dump", "nb", "vss", "vss", p("sink_w", 5), 1, 1, f"standing sink {p('sink_w', 5) * 10:g} uA")
    c.mos("p", "M8", "sfd", "fallback_h", "vdd25", "vdd25", 2, 0.45, 1)
    c.mos("n", "M9", "sfd", "x", "y", "vss", 2, 1, 1, "follower: x shifted down one VGS")
    c.mos("n", "M10", "y", "nb", "vss", "vss", 1, 1, 1)
    c.mos("n", "M11", "y", "fallback_h", "vss", "vss", 1, 0.45, 1)
    c.mos("n", "M12", "dump", "y", "vss", "vss", p("pull_w", 40), 1, 8,
          "push-pull sink: absorbs the idle source current")
    c.res("RZ", "x", "xc", 1, p("rz_l", 8), "zero at the output pole")
    cc = p("cc", 20)
    c.cap("CC", "xc", "dump", cc, cc, "Miller: 70 MHz closed loop, 1 dB peak")

    for net, ff in [("a", 2), ("x", 2), ("xc", 1), ("ta", 1), ("nb", 2), ("fb_b", 1), ("y", 1), ("sfd", 1)]:
        c.wire(net, ff)
    c.write(OUT)


def comparator(c, k):
    ref = f"vref{k}"
    a, b, t, o1, o, o2 = (f"{n}{k}" for n in ("a", "b", "t", "m", "o", "ob"))
    note = (lambda s: s) if k == 0 else (lambda s: None)
    c.mos("n", f"M{k}1", a, "vctrl", t, "vss", 10, 1, 2, note("pair 10u/1u: 5 uA a side"))
    c.mos("n", f"M{k}2", b, ref, t, "vss", 10, 1, 2)
    c.mos("n", f"M{k}T", t, "ibias", "vss", "vss", 1, 1, 1, note("tail 10 uA"))
    c.mos("p", f"M{k}3", a, a, "vdd25", "vdd25", 2, 1, 1)
    c.mos("p", f"M{k}4", b, b, "vdd25", "vdd25", 2, 1, 1)
    c.mos("p", f"M{k}5", a, b, "vdd25", "vdd25", p("cross_w", 2.6), 1, 1, note("cross pair 1.3x the diode: hysteresis"))
    c.mos("p", f"M{k}6", b, a, "vdd25", "vdd25", p("cross_w", 2.6), 1, 1)
    c.mos("p", f"M{k}7", o1, b, "vdd25", "vdd25", 2, 1, 1)
    c.mos("n", f"M{k}8", o1, o1, "vss", "vss", 1, 1, 1)
    c.mos("p", f"M{k}9", o, a, "vdd25", "vdd25", 2, 1, 1)
    c.mos("n", f"M{k}10", o, o1, "vss", "vss", 1, 1, 1)
    c.mos("p", f"M{k}11", o2, o, "vdd25", "vdd25", 1, 0.45, 1)
    c.mos("n", f"M{k}12", o2, o, "vss", "vss", 0.5, 0.45, 1)
    c.mos("p", f"M{k}13", f"vc{k}", o2, "vdd12", "vdd12", 2, 0.45, 1, note("hv inverter on vdd12: 2.5 V input"))
    c.mos("n", f"M{k}14", f"vc{k}", o2, "vss", "vss", 1, 0.45, 1)
    for net, ff in [(a, 1), (b, 1), (t, 1), (o1, 1), (o, 1), (o2, 1)]:
        c.wire(net, ff)


def window():
    c = Cell("cp_window")
    for name, d in [("vctrl", "in"), ("vref0", "in"), ("vref1", "in"), ("vref2", "in"), ("vref3", "in"),
                    ("vc0", "out"), ("vc1", "out"), ("vc2", "out"), ("vc3", "out"), ("ibias", "in"),
                    ("vdd25", "inout"), ("vdd12", "inout"), ("vss", "inout")]:
        c.port(name, d)
    for k in range(4):
        comparator(c, k)
    c.write(OUT)


def preset():
    c = Cell("cp_preset")
    for name, d in [("vctrl", "inout"), ("vpre", "in"), ("preset_h", "in"), ("vdd25", "inout"),
                    ("vss", "inout")]:
        c.port(name, d)
    c.mos("p", "M1", "pb", "preset_h", "vdd25", "vdd25", 1, 0.45, 1)
    c.mos("n", "M2", "pb", "preset_h", "vss", "vss", 0.5, 0.45, 1)
    c.mos("p", "M3", "vctrl", "pb", "vpre", "vdd25", p("pre_w", 10), 0.45, 2, "10u: 0.5 pF to vpre in about 4 ns")
    c.wire("pb", 2)
    c.write(OUT)


if __name__ == "__main__":
    for arg in sys.argv[1:]:
        k, v = arg.split("=")
        S[k] = float(v)
    core()
    amp()
    window()
    preset()
