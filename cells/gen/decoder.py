"""Generates cells/decoder.sp: one port's static 4-to-16 row decoder with wordline drivers.

  A[1:0] and A[3:2] each predecode 2-to-4 (NAND3 + inverter), gated by PDEN so that every
  predecode line returns to zero while the port precharges (design review DR2).
  WL[r] = PA[r%4] & PB[r//4] & WLEN: NAND3 then the wordline driver inverter.
  RWL: a replica row (NAND3 with its select inputs tied on, and the same driver); the macro loads
  it like a real wordline and starts the port's timer from its far end (DR4).
  WLCLAMP (always-on domain, VDD level): an nfet_01v8 on every wordline and on RWL that holds it
  at VSS while the periphery supply VVDD is off or ramping (DR6).
"""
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
        n.inv(f"A{i}", f"AN{i}", "VVDD", 0.84, 0.42, why="drives 2 predecode inputs")
    n.comment("predecode, return-to-zero on PDEN (DR2)")
    for grp, (hi, lo) in (("PA", (1, 0)), ("PB", (3, 2))):
        for k in range(4):
            a_hi = f"A{hi}" if k & 2 else f"AN{hi}"
            a_lo = f"A{lo}" if k & 1 else f"AN{lo}"
            n.nand([a_hi, a_lo, "PDEN"], f"{grp}N{k}", "VVDD", f"{grp}{k}", wp=0.84, wn=1.26,
                   why="NAND3 series n 3x a minimum pull-down")
            n.inv(f"{grp}N{k}", f"{grp}{k}", "VVDD", 2.0, 1.0,
                  why="each predecode line drives 4 row NAND3 gates and ~40 um of wire")
            n.cap(f"{grp}{k}", 8, "predecode wire: ~40 um of metal1 along the decoder at 0.2 fF/um")
    n.comment("row decode and wordline drivers")
    for r in range(16):
        n.nand([f"PA{r % 4}", f"PB{r // 4}", "WLEN"], f"WLN{r}", "VVDD", f"R{r}", wp=0.84, wn=1.26,
               why="row NAND3")
        n.inv(f"WLN{r}", f"WL{r}", "VVDD", 3.0, 1.5,
              why="wordline driver: ~30 fF of access gates and wire in ~100 ps at tt")
        n.mos("nsvt", f"WL{r}", "WLCLAMP", "VSS", 1.0,
              why="always-on clamp: holds WL at VSS while VVDD is off or ramping")
    n.comment("replica row: the same NAND3 and driver, select inputs tied on")
    n.nand(["VVDD", "VVDD", "WLEN"], "RWLN", "VVDD", "RR", wp=0.84, wn=1.26, why="replica row NAND3")
    n.inv("RWLN", "RWL", "VVDD", 3.0, 1.5, why="replica driver, sized as a wordline driver")
    n.mos("nsvt", "RWL", "WLCLAMP", "VSS", 1.0, why="always-on clamp, as on every wordline")
    return n


def main(out):
    header = __doc__.strip("\n").split("\n", 1)[1]
    header = "decoder: one port's 4-to-16 row decoder.\n" + header
    write_subckt(out, "decoder", PORTS, header, build().text(), "cells/gen/decoder.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "decoder.sp"))
