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


# wiring of one wordline a port and one SAE inside one drawn slice, from its extracted netlist (fF)
WL_IN_SLICE = {"A": 1.45, "B": 1.58}
SAE_IN_SLICE = {"A": 5.18, "B": 5.14}

# wiring of each port's bitlines (true, complement) inside one drawn slice, from its extracted
# netlist (fF); port B's pair runs on over port A's amplifier
BL_IN_SLICE = {"A": (18.97, 20.99), "B": (22.53, 26.78)}


def excess_wiring(p):
    """Wiring by which port p's heavier bitline and its wordline exceed the lighter port's (fF)."""
    bitline = max(BL_IN_SLICE[p]) - min(max(pair) for pair in BL_IN_SLICE.values())
    wordline = N * (WL_IN_SLICE[p] - min(WL_IN_SLICE.values()))
    return bitline + wordline


def pair_excess(p):
    """Port p's lighter and heavier bitline, and the wiring by which the heavier exceeds the lighter (fF)."""
    true, comp = BL_IN_SLICE[p]
    lines = (f"BL{p}", f"BLB{p}")
    return (*lines, comp - true) if true < comp else (*lines[::-1], true - comp)


def periphery(n, hdr_n0, hdr_n1):
    """The header, VVDD's decoupling and the two grids, as in the macro."""
    L = n.lines
    n.comment("periphery header")
    L.append(f"XHDR {hdr_n0} {hdr_n1} VVDD VDD header")

    n.comment("VVDD decoupling")
    for i in range(10):
        L.append(f"XDC{i} VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6"
                 " $ 10 of 100 um2 at ~8.5 fF/um2: 8.5 pF, with the periphery's ~3 pF under DR13's 25 pF")
    n.cap("VVDD", 200, "VVDD grid: ~2 mm of power strap over the periphery at 0.1 fF/um")


def port(n, p, columns, din, wlclamp, ready, iso, lumped_replica=False, clock=None):
    """One port's control, decoder, timer, replica row, wire loads and column periphery."""
    L = n.lines
    n.comment(f"port {p}")
    ds = " ".join(f"D{p}{i}" for i in range(N))
    clock = clock or f"CLK{p}"
    L.append(f"XPC{p} {clock} CS{p} WE{p} ADDR{p}0 ADDR{p}1 ADDR{p}2 ADDR{p}3 {' '.join(din)} {ready} {iso} "
             f"TDONE{p} TSENSE{p} RWL{p} AL{p}0 AL{p}1 AL{p}2 AL{p}3 PDEN{p} WLEN{p} WEN{p} PCHN{p} SAE{p} "
             f"{ds} VVDD VDD VSS port_ctrl")
    wls = " ".join(f"WL{p}{r}" for r in range(N))
    L.append(f"XDEC{p} AL{p}0 AL{p}1 AL{p}2 AL{p}3 PDEN{p} WLEN{p} {wlclamp} {wls} RWL{p} "
             f"VVDD VDD VSS decoder")
    L.append(f"XTIM{p} RWL{p} TSENSE{p} TDONE{p} VVDD VDD VSS timer")
    if excess_wiring(p) > 0:
        L.append(f"CTIM{p} TSENSE{p} VSS {excess_wiring(p):.2f}f $ copy of the wiring by which this port's heavier "
                 "bitline and its wordline exceed the other port's, as a dummy run: a fF here buys about the split "
                 "that a fF on the bitline costs (periphery-12)")

    n.comment(f"replica row of port {p}")
    for c in range(0 if lumped_replica else N):
        for s in range(2):
            L.append(f"XRL{p}{c}_{s} VSS RWL{p} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                     f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one cell's access gate, as on a real row")
    if lumped_replica:
        kit_load(n, "n", f"RWL{p}", "VSS", 2 * N, 0.42, "32 access gates, 0.42/0.15 each, as on a real row")
    n.cap(f"RWL{p}", round(10 + N * WL_IN_SLICE[p], 2),
          f"replica wordline wire, as a real one: 10 fF between the slices, {N} x {WL_IN_SLICE[p]} fF in them")
    for r in range(N):
        n.cap(f"WL{p}{r}", 10, "wordline wire between the drawn slices: 16 x ~3.5 um of metal1 at 0.2 fF/um")
    n.cap(f"SAE{p}", 15, "SAE wire between the drawn slices and the turn, 0.2 fF/um")
    n.cap(f"WEN{p}", 12, "WEN wire across 16 write drivers, 0.2 fF/um")
    n.cap(f"PCHN{p}", 12, "PCH_N wire across 16 precharge cells, 0.2 fF/um")
    lighter, heavier, excess = pair_excess(p)
    for c in columns:
        L.append(f"XPRE{p}{c} BL{p}{c} BLB{p}{c} PCHN{p} VVDD precharge")
        L.append(f"CBAL{p}{c} {lighter}{c} VSS {excess:.2f}f $ {heavier}'s extra wiring in the slice, as a dummy run: "
                 "either value then reads with one split (periphery-15)")
        L.append(f"XWD{p}{c} BL{p}{c} BLB{p}{c} D{p}{c} WEN{p} VVDD VSS write_driver")
        L.append(f"XDL{p}{c} Q{p}{c} QB{p}{c} DO{p}{c} VVDD VSS dout_latch")
        L.append(f"XISO{p}{c} DO{p}{c} ISO_{p} VSS VSS VDD VDD DOUT{p}{c} "
                 f"sky130_fd_sc_hd__lpflow_inputiso0p_1 $ always-on: DOUT is 0 while isolated")


def column_instance(c):
    wla = " ".join(f"WLA{r}" for r in range(N))
    wlb = " ".join(f"WLB{r}" for r in range(N))
    return (f"XCOL{c} {wla} {wlb} BLA{c} BLBA{c} BLB{c} BLBB{c} SAEA SAEB QA{c} QBA{c} QB{c} QBB{c} "
            f"FOOT_EN VDD VVDD VGND VSS dpram_slice")


def build():
    n = Netlist()
    L = n.lines
    n.comment("power-mode sequencer, always on")
    L.append("XSEQ CLKA CLKB SLEEP RST_N HDR_N0 HDR_N1 FOOT_EN ISO_A ISO_B WLCLAMP_A WLCLAMP_B "
             "READY_A READY_B ASLEEP CLKA_PORT CLKB_PORT VDD VSS dpram_seq")
    periphery(n, "HDR_N0", "HDR_N1")
    n.cap("VGND", 100, "VGND grid: the array's ground straps, ~1 mm at 0.1 fF/um")

    for p in "AB":
        port(n, p, range(N), [f"DIN{p}{i}" for i in range(N)], f"WLCLAMP_{p}", f"READY_{p}", f"ISO_{p}",
             clock=f"CLK{p}_PORT")

    n.comment("array, mirrored column pairs")
    for c in range(N):
        L.append(column_instance(c))

    n.comment("coupling between neighbouring columns")
    for c in range(N - 1):
        a, b = (f"BLB{c}", f"BLB{c + 1}") if c % 2 == 0 else (f"BLA{c}", f"BLA{c + 1}")
        L.append(f"CX{c} {a} {b} 2.2f $ same port's lines face: ~45 um of metal2 at ~0.05 fF/um")

    n.comment("gated port clocks")
    for p in "AB":
        n.cap(f"CLK{p}_PORT", 10, "from the sequencer's gate to port_ctrl, ~50 um at 0.2 fF/um")
    return n


COLUMN_PINS = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB"]
               + [f"ADDRA{i}" for i in range(4)] + [f"ADDRB{i}" for i in range(4)]
               + ["DINA0", "DINB0", "HDR_N0", "HDR_N1", "FOOT_EN", "ISO_A", "ISO_B", "WLCLAMP_A", "WLCLAMP_B",
                  "READY_A", "READY_B", "DOUTA0", "DOUTB0", "BLA0", "BLBA0", "BLB0", "BLBB0", "SAEA", "SAEB",
                  "VDD", "VSS"])
OTHERS = N - 1



def kit_load(n, kind, gate, rail, fingers, w, why):
    """Gates of the absent columns' devices on one net, as one kit device of their fingers."""
    n.count += 1
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[kind]
    ad, pd = fingers * w * 0.29, fingers * 2 * (w + 0.29)
    n.lines.append(f"XL{n.count} {rail} {gate} {rail} {rail} {model} w={fingers * w:.4g} l=0.15 nf={fingers} "
                   f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g} $ {why}")


def build_column():
    """Column 0 with the whole periphery of both ports, for the slice's read bench."""
    n = Netlist()
    L = n.lines
    periphery(n, "HDR_N0", "HDR_N1")
    n.cap("VGND", 6.25, "one column's share of the VGND grid (100 fF over 16 columns)")

    for p in "AB":
        port(n, p, [0], [f"DIN{p}0"] + ["VSS"] * OTHERS, f"WLCLAMP_{p}", f"READY_{p}", f"ISO_{p}",
             lumped_replica=True)

        n.comment(f"port {p}: the other fifteen columns' gates on the shared lines")
        for r in range(N):
            kit_load(n, "n", f"WL{p}{r}", "VSS", 2 * OTHERS, 0.42, "30 access gates, 0.42/0.15 each")
            n.cap(f"WL{p}{r}", round(OTHERS * WL_IN_SLICE[p], 2),
                  f"their wordline wiring, {OTHERS} x {WL_IN_SLICE[p]} fF")
        kit_load(n, "n", f"SAE{p}", "VSS", OTHERS, 1, "15 sense amplifier tails, 1/0.15")
        n.cap(f"SAE{p}", round(OTHERS * SAE_IN_SLICE[p], 2), f"their SAE wiring, {OTHERS} x {SAE_IN_SLICE[p]} fF")
        kit_load(n, "p", f"SAE{p}", "VVDD", 2 * OTHERS, 1, "their latch resets, 1/0.15")
        kit_load(n, "p", f"SAE{p}", "VVDD", 3 * OTHERS, 0.42, "their input resets and equalisers, 0.42/0.15")
        kit_load(n, "n", f"WEN{p}", "VSS", 2 * OTHERS, 2, "15 write drivers' enables, 2/0.15")
        kit_load(n, "p", f"PCHN{p}", "VVDD", 2 * OTHERS, 0.64, "15 precharge pairs, 0.64/0.15")
        kit_load(n, "p", f"PCHN{p}", "VVDD", OTHERS, 0.42, "15 equalisers, 0.42/0.15")

    n.comment("the column")
    L.append(column_instance(0))
    return n


def write_column(out):
    write_subckt(out, "dpram_column", COLUMN_PINS,
                 "Column 0 of the macro with both ports' whole periphery and the loads of the other columns",
                 build_column().text(), "cells/gen/macro.py")


def main(out):
    write_subckt(out, "dpram_macro", PINS, "The whole macro, the level above the listed cells",
                 build().text(), "cells/gen/macro.py")


if __name__ == "__main__":
    here = os.path.dirname(__file__)
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "..", "dpram_macro.sp"))
    write_column(sys.argv[2] if len(sys.argv) > 2 else os.path.join(here, "..", "..", "benches", "sliceread_dut.sp"))
