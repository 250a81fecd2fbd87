#!/usr/bin/env python3
"""Netlist and raw-file cases for the sg13_lv terminal check."""

import sys
from pathlib import Path

import numpy as np

DECK = """\
lv stress case, two converter halves and a level shifter
.include sub.spice
.lib /nowhere/cornerMOSlv.lib mos_tt
.param vdd=2.5
Vh vdd25 0 {vdd}
Xa in_a mid_a vdd12 0 half
Xb in_b mid_b vdd12 gnd half
XMs lvl lvl 0 0 sg13_hv_nmos w=1u l=0.45u
Xk lvl kout vdd12 0 sg13g2_fake_1
.control
* an instance line inside .control must be ignored
Xghost a b c d sg13_lv_nmos
.endc
.end
"""

SUB = """\
* halves
.subckt half in out vdd12 vss
XQ1 vdd12 in e vss npn13G2 Nx=1
XMp out in vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
+ as=0.9p ad=0.9p ps=7.8u pd=7.8u
XMl out out vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends half

* a standard cell stand-in, driven from the 2.5 V side
.subckt sg13g2_fake_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""

# nets of the flattened case: xa.e and xb.e carry no lv device
NETS = ["in_a", "mid_a", "in_b", "mid_b", "vdd12", "vdd25", "lvl", "kout", "xa.e", "xb.e"]


def waves(worst_in_a):
    """A 1 ns run where one gate carries 1.45 V against ground and the other 1.30 V."""
    time = np.linspace(0.0, 1e-9, 101)
    pulse = np.where((time > 0.4e-9) & (time < 0.6e-9), 1.0, 0.0)
    high, low = (1.45, 1.30) if worst_in_a else (1.30, 1.45)
    columns = {"time": time}
    columns["in_a"] = 0.7 + (high - 0.7) * pulse
    columns["in_b"] = 0.7 + (low - 0.7) * np.roll(pulse, 20)
    columns["mid_a"] = np.full_like(time, 0.6)
    columns["mid_b"] = np.full_like(time, 0.6)
    columns["vdd12"] = np.full_like(time, 1.2)
    columns["vdd25"] = np.full_like(time, 2.5)
    columns["lvl"] = np.full_like(time, 2.0)
    columns["kout"] = np.full_like(time, 0.0)
    columns["xa.e"] = np.full_like(time, 0.4)
    columns["xb.e"] = np.full_like(time, 0.4)
    return columns


def dipped():
    """mid_a dips to -0.5 V, so the worst pair has its first terminal below the second."""
    columns = waves(True)
    pulse = columns["in_a"] > 1.0
    columns["in_a"] = np.full_like(columns["time"], 0.9)
    columns["mid_a"] = np.where(pulse, -0.5, 0.6)
    return columns


def raw_bytes(columns, binary=True, drop=None, short=False):
    names = [n for n in columns if n != drop]
    points = len(columns["time"])
    lines = ["Title: lv stress case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        shown = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    table = np.column_stack([columns[n] for n in names])
    if binary:
        data = table.astype("<f8").tobytes()
        if short:
            data = data[: len(data) // 2]
        return ("\n".join(lines) + "\nBinary:\n").encode() + data
    body = []
    for index, row in enumerate(table):
        body.append(f"{index}\t{row[0]:.12e}")
        body += [f"\t{value:.12e}" for value in row[1:]]
    if short:
        body = body[: len(body) // 2]
    return ("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n").encode()


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(DECK)
    (folder / "sub.spice").write_text(SUB)
    (folder / "worst_a.raw").write_bytes(raw_bytes(waves(True)))
    (folder / "worst_b.raw").write_bytes(raw_bytes(waves(False)))
    (folder / "dip.raw").write_bytes(raw_bytes(dipped()))
    (folder / "worst_a_ascii.raw").write_bytes(raw_bytes(waves(True), binary=False))
    (folder / "short.raw").write_bytes(raw_bytes(waves(True), short=True))
    (folder / "short_ascii.raw").write_bytes(raw_bytes(waves(True), binary=False, short=True))
    (folder / "no_mid_b.raw").write_bytes(raw_bytes(waves(True), drop="mid_b"))
    (folder / "headless.raw").write_bytes(b"Title: nothing\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
