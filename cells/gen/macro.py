"""Macro netlist generator (writes cells/dpram_macro.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from spice import Netlist, write_subckt  # noqa: E402

N = 16
PINS = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB"]
        + [f"ADDRA{i}" for i in range(4)] + [f"ADDRB{i}" for i in range(4)]
        + [f"DINA{i}" for i in range(N)] + [f"DINB{i}" for i in range(N)]
        + ["SLEEP", "RST_N"]
        + [f"DOUTA{i}" for i in range(N)] + [f"DOUTB{i}" for i in range(N)]
        + ["READY_A", "READY_B", "ASLEEP", "VDD", "VSS"])


def build():
    n = Netlist()
    L = n.lines
    n.comment("power-mode sequencer, always on")
    L.append("XSEQ CLKA CLKB SLEEP RST_N HDR_N0 HDR_N1 FOOT_EN ISO_A ISO_B WLCLAMP_A WLCLAMP_B "
             "READY_A READY_B ASLEEP VDD VSS dpram_seq")

    n.comment("periphery header")
    L.append("XHDR HDR_N0 HDR_N1 VVDD VDD header")

    n.comment("VVDD decoupling")
    for i in range(10):
        L.append(f"XDC{i} VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6"
                 " $ 10 of 100 um2 at ~8.5 fF/um2: 8.5 pF, with the periphery's ~3 pF under DR13's 25 pF")
    n.cap("VVDD", 200, "VVDD grid: ~2 mm of power strap over the periphery at 0.1 fF/um")
    n.cap("VGND", 100, "VGND grid: the array's ground straps, ~1 mm at 0.1 fF/um")

    for p in "AB":
        n.comment(f"port {p}")
        dins = " ".join(f"DIN{p}{i}" for i in range(N))
        ds = " ".join(f"D{p}{i}" for i in range(N))
        L.append(f"XPC{p} CLK{p} CS{p} WE{p} ADDR{p}0 ADDR{p}1 ADDR{p}2 ADDR{p}3 {dins} READY_{p} ISO_{p} "
                 f"TDONE{p} TSENSE{p} RWL{p} AL{p}0 AL{p}1 AL{p}2 AL{p}3 PDEN{p} WLEN{p} WEN{p} PCHN{p} SAE{p} "
                 f"{ds} VVDD VDD VSS port_ctrl")
        wls = " ".join(f"WL{p}{r}" for r in range(N))
        L.append(f"XDEC{p} AL{p}0 AL{p}1 AL{p}2 AL{p}3 PDEN{p} WLEN{p} WLCLAMP_{p} {wls} RWL{p} "
                 f"VVDD VDD VSS decoder")
        L.append(f"XTIM{p} RWL{p} TSENSE{p} TDONE{p} VVDD VDD VSS timer")

        n.comment(f"replica row of port {p}")
        for c in range(N):
            for s in range(2):
                L.append(f"XRL{p}{c}_{s} VSS RWL{p} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                         f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one cell's access gate, as on a real row")
        n.cap(f"RWL{p}", 10, "replica wordline wire, as a real wordline")
        for r in range(N):
            n.cap(f"WL{p}{r}", 10, "wordline wire: 16 cells x ~3 um of metal at 0.2 fF/um")
        n.cap(f"SAE{p}", 15, "SAE wire: ~16 x 3 um across the sense amplifiers and the turn, 0.2 fF/um")
        n.cap(f"WEN{p}", 12, "WEN wire across 16 write drivers, 0.2 fF/um")
        n.cap(f"PCHN{p}", 12, "PCH_N wire across 16 precharge cells, 0.2 fF/um")
        for c in range(N):
            L.append(f"XPRE{p}{c} BL{p}{c} BLB{p}{c} PCHN{p} VVDD precharge")
            L.append(f"XWD{p}{c} BL{p}{c} BLB{p}{c} D{p}{c} WEN{p} VVDD VSS write_driver")
            L.append(f"XDL{p}{c} Q{p}{c} QB{p}{c} DO{p}{c} VVDD VSS dout_latch")
            L.append(f"XISO{p}{c} DO{p}{c} ISO_{p} VSS VSS VDD VDD DOUT{p}{c} "
                     f"sky130_fd_sc_hd__lpflow_inputiso0p_1 $ always-on: DOUT is 0 while isolated")

    n.comment("array, mirrored column pairs")
    for c in range(N):
        wla = " ".join(f"WLA{r}" for r in range(N))
        wlb = " ".join(f"WLB{r}" for r in range(N))
        L.append(f"XCOL{c} {wla} {wlb} BLA{c} BLBA{c} BLB{c} BLBB{c} SAEA SAEB QA{c} QBA{c} QB{c} QBB{c} "
                 f"FOOT_EN VDD VVDD VGND VSS dpram_slice")

    n.comment("coupling between neighbouring columns")
    for c in range(N - 1):
        a, b = (f"BLB{c}", f"BLB{c + 1}") if c % 2 == 0 else (f"BLA{c}", f"BLA{c + 1}")
        L.append(f"CX{c} {a} {b} 2.2f $ same port's lines face: ~45 um of metal2 at ~0.05 fF/um")

    return n


def main(out):
    write_subckt(out, "dpram_macro", PINS, "The whole macro, the level above the listed cells",
                 build().text(), "cells/gen/macro.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "dpram_macro.sp"))
