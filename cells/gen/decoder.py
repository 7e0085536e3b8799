"""Row decoder netlist generator (writes cells/decoder.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from spice import Netlist, write_subckt  # noqa: E402

PORTS = (["A0", "A1", "A2", "A3", "PDEN", "WLEN", "WLCLAMP"] + [f"WL{r}" for r in range(16)]
         + ["RWL", "VVDD", "VDD", "VSS"])


def build():
    n = Netlist()
    n.comment("address complements")
    for i in range(4):
        n.inv(f"A{i}", f"AN{i}", "VVDD", 0.84, 0.42, why="2 predecode inputs")

    n.comment("predecode, back to zero while PDEN is low")
    for grp, (hi, lo) in (("PA", (1, 0)), ("PB", (3, 2))):
        for k in range(4):
            a_hi = f"A{hi}" if k & 2 else f"AN{hi}"
            a_lo = f"A{lo}" if k & 1 else f"AN{lo}"
            n.nand([a_hi, a_lo, "PDEN"], f"{grp}N{k}", "VVDD", f"{grp}{k}", wp=0.84, wn=1.26,
                   why="nfets 1.26: three in series")
            n.inv(f"{grp}N{k}", f"{grp}{k}", "VVDD", 2.0, 1.0,
                  why="4 row NAND3 gates and ~40 um of wire")
            n.cap(f"{grp}{k}", 8, "~40 um of metal1 along the decoder at 0.2 fF/um")

    n.comment("rows and wordline drivers")
    for r in range(16):
        n.nand([f"PA{r % 4}", f"PB{r // 4}", "WLEN"], f"WLN{r}", "VVDD", f"R{r}", wp=0.84, wn=1.26)
        n.inv(f"WLN{r}", f"WL{r}", "VVDD", 3.0, 1.5, why="~30 fF of access gates and wire in ~100 ps at tt")
        n.mos("nsvt", f"WL{r}", "WLCLAMP", "VSS", 1.0, why="always on: holds the row low while VVDD is off")

    n.comment("replica row, select inputs tied on")
    n.nand(["VVDD", "VVDD", "WLEN"], "RWLN", "VVDD", "RR", wp=2.52, wn=3.78, why="three times a row NAND3")
    n.inv("RWLN", "RWL", "VVDD", 15.0, 7.5, why="five times a row driver: leads the row by ~40 ps at sf (periphery-05)")
    n.mos("nsvt", "RWL", "WLCLAMP", "VSS", 1.0)
    return n


def main(out):
    write_subckt(out, "decoder", PORTS, "One port's 4-to-16 row decoder", build().text(), "cells/gen/decoder.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "decoder.sp"))
