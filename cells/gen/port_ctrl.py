"""Generates cells/port_ctrl.sp: one port's control, input latches and self-timed cycle.

Cycle, in order (design review DR1, DR2, DR4, DR5, DR6):
  LE = NOR(CLK, ACT): CS, WE, A[3:0] and DIN[15:0] latches are transparent while the clock is low
    and the port is idle, and close at the rising edge (hold time about one NOR delay; DR1).
  SETPn = NAND3(CLK, CLK delayed and inverted, CS latched and not ISO): a short set pulse at the edge.
  ACT (NAND SR latch): set by SETPn, reset by RSTn = NOR(END, ISO). ISO (always-on, VDD level)
    holds the port idle at any VVDD (DR6).
  PDEN = ACT: predecode evaluates; PCH_N = ACT through four inverters: precharge is off before any
    wordline rises and comes back last.
  PDR: a replica of the predecode gate (NAND3 + inverter on PDEN) so that WLEN = PDR & !TDONE rises
    only after the latched address has reached the predecode lines (DR2).
  WEN = WEL & ACT & PDR: rises with WLEN, falls with ACT, after the far-end wordline is low (DR5).
  SAE = TD & !WEL & ACT: fires on reads only, so DOUT holds through writes (DR5).
  TDONE (the timer, started from the replica wordline's far end) ends WLEN; END = TD & !RWL,
    the replica wordline back low, resets ACT; SAE lasts from TD until ACT falls.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from spice import Netlist, write_subckt  # noqa: E402

PORTS = (["CLK", "CS", "WE", "A0", "A1", "A2", "A3"] + [f"DIN{i}" for i in range(16)]
         + ["ISO", "TDONE", "RWL", "AL0", "AL1", "AL2", "AL3", "PDEN", "WLEN", "WEN", "PCH_N", "SAE"]
         + [f"D{i}" for i in range(16)] + ["VVDD", "VDD", "VSS"])


def build():
    n = Netlist()
    v = "VVDD"
    n.comment("latch enable: transparent while CLK low and the port idle")
    n.nor(["CLK", "ACTD"], "LE", v, "LEG", wp=2.52, wn=0.84, why="drives 22 latch enables")
    n.inv("LE", "LEB", v, 2.0, 1.0, why="drives 22 latch enables")
    n.cap("LE", 10, "latch-enable wire: ~50 um along the 22 latches")
    n.cap("LEB", 10, "latch-enable wire: ~50 um along the 22 latches")
    n.comment("input latches (DR1): CS, WE, address, write data")
    n.latch("CS", "CSL", "LE", "LEB", v, "LCS")
    n.latch("WE", "WEL", "LE", "LEB", v, "LWE")
    for i in range(4):
        n.latch(f"A{i}", f"AL{i}", "LE", "LEB", v, f"LA{i}")
    for i in range(16):
        n.latch(f"DIN{i}", f"D{i}", "LE", "LEB", v, f"LD{i}")
    n.comment("set pulse at the rising edge: five long-channel inverters, ~250 ps at tt, wide enough"
              " to flip the ACT latch at ff and short against the 5 ns clock-high time at ss")
    prev = "CLK"
    for i in range(1, 6):
        out = "CKDN" if i == 5 else f"CK{i}"
        n.inv(prev, out, v, 0.84, 0.42, l=0.35, why="pulse-width delay stage" if i == 1 else "")
        prev = out
    n.inv("ISO", "ISON", v, 0.84, 0.42)
    n.nand(["CSL", "ISON"], "GON", v, "GO", wp=0.84, wn=0.84)
    n.inv("GON", "GO", v, 0.84, 0.42, why="GO = CS latched and not isolated")
    n.nand(["CLK", "CKDN", "GO"], "SETPN", v, "SP", wp=0.84, wn=1.26, why="set pulse, active low")
    n.comment("cycle latch ACT: NAND SR latch, lightly loaded; ACTD is its buffered copy for the fan-out;"
              " reset (RSTN) dominates through ISO")
    n.nand(["SETPN", "ACTB"], "ACT", v, "SRA", wp=0.84, wn=0.84)
    n.nand(["ACT", "RSTN"], "ACTB", v, "SRB", wp=0.84, wn=0.84)
    n.inv("ACT", "ACTN", v, 1.26, 0.63)
    n.inv("ACTN", "ACTD", v, 3.0, 1.5, why="ACTD drives LE, PDEN, WEN, SAE and PCH_N paths")
    n.comment("TD: the timer's edge, latched until the predecode replica PDR is back low, so that"
              " WLEN cannot rise a second time when TDONE falls before PDR (a race met at tt)")
    n.inv("TDONE", "TDN", v, 0.84, 0.42)
    n.nand(["TDN", "TDB"], "TD", v, "TDA", wp=0.84, wn=0.84)
    n.nand(["TD", "PDR"], "TDB", v, "TDR", wp=0.84, wn=0.84)
    n.inv("RWL", "RWLN", v, 0.84, 0.42, why="replica wordline low")
    n.nand(["TD", "RWLN"], "ENDN", v, "EN", wp=0.84, wn=0.84)
    n.comment("END delayed by five long-channel stages (~0.5 ns at tt, ~0.9 ns at ss): SAE stays high"
              " for at least 1 ns at ss, which the sense amplifier needs near balance")
    prev = "ENDN"
    for i in range(1, 6):
        out = "ENDD" if i == 5 else f"END{i}"
        n.inv(prev, out, v, 0.84, 0.42, l=0.5, why="sense-time delay stage" if i == 1 else "")
        prev = out
    n.nor(["ENDD", "ISO"], "RSTN", v, "RS", wp=1.26, wn=0.42, why="reset of ACT, active low")
    n.comment("predecode enable, and its replica path to WLEN (DR2)")
    n.inv("ACTD", "ACTN2", v, 1.0, 0.5)
    n.inv("ACTN2", "PDEN", v, 3.0, 1.5, why="PDEN drives 8 predecode NAND3 inputs and ~60 um of wire")
    n.nand(["PDEN", v, v], "PDRN", v, "PR", wp=0.84, wn=1.26, why="replica of a predecode NAND3")
    n.inv("PDRN", "PDR", v, 2.0, 1.0, why="replica of a predecode line driver")
    n.cap("PDR", 8, "replica of a predecode line's wire load")
    n.nor(["PDRN", "TD"], "WLENP", v, "WG", wp=1.26, wn=0.42, why="WLEN = PDR & !TD")
    n.inv("WLENP", "WLENB", v, 1.0, 0.5)
    n.inv("WLENB", "WLEN", v, 4.0, 2.0, why="WLEN drives 17 row NAND3 inputs and ~60 um of wire")
    n.comment("write enable (DR5): rises with WLEN, falls with ACT")
    n.nand(["WEL", "ACTD", "PDR"], "WENN", v, "WN", wp=0.84, wn=1.26)
    n.inv("WENN", "WENA", v, 1.5, 0.75)
    n.inv("WENA", "WENB", v, 1.5, 0.75)
    n.inv("WENB", "WEN", v, 6.0, 3.0, why="WEN drives 16 write drivers and ~60 um of wire")
    n.comment("sense enable on reads only (DR5)")
    n.inv("WEL", "WELN", v, 0.84, 0.42)
    n.nand(["TD", "WELN", "ACTD"], "SAEN", v, "SE", wp=1.26, wn=1.68)
    n.inv("SAEN", "SAE", v, 8.0, 4.0, why="SAE drives 16 sense-amplifier tails and ~60 um of wire")
    n.comment("precharge control: four stages after ACT, so it returns after WEN falls (DR5)")
    n.inv("ACTD", "PC1", v, 0.84, 0.42)
    n.inv("PC1", "PC2", v, 1.5, 0.75)
    n.inv("PC2", "PC3", v, 3.0, 1.5)
    n.inv("PC3", "PCH_N", v, 10.0, 5.0, why="PCH_N drives 48 precharge gates and ~60 um of wire")
    return n


def main(out):
    header = "port_ctrl: one port's control.\n" + __doc__.strip("\n").split("\n", 1)[1]
    write_subckt(out, "port_ctrl", PORTS, header, build().text(), "cells/gen/port_ctrl.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "port_ctrl.sp"))
