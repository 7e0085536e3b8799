"""Port control netlist generator (writes cells/port_ctrl.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from spice import Netlist, write_subckt  # noqa: E402

PORTS = (["CLK", "CS", "WE", "A0", "A1", "A2", "A3"] + [f"DIN{i}" for i in range(16)]
         + ["READY", "ISO", "TDONE", "TSENSE", "RWL", "AL0", "AL1", "AL2", "AL3", "PDEN", "WLEN", "WEN",
            "PCH_N", "SAE"]
         + [f"D{i}" for i in range(16)] + ["VVDD", "VDD", "VSS"])


def aoi21_sae(n, a, b, c, y, vdd, tag):
    """Y = !((A & B) | C), pull-up (A || B) in series with C; sized to drive SAE."""
    n.mos("p", f"{tag}_p", c, vdd, 28.0, why="RDENB: on before the wordline rises; 28, not 40, as it is RDENB's load at every read (periphery-14)")
    n.mos("p", y, a, f"{tag}_p", 40.0, shared=True, why="fires SAE as the timer's tap falls")
    n.mos("p", y, b, f"{tag}_p", 4.0, shared=True, why="hold, SAE fed back through SAEB")
    n.mos("n", y, a, f"{tag}_n", 1.0)
    n.mos("n", f"{tag}_n", b, "VSS", 1.0, shared=True)
    n.mos("n", y, c, "VSS", 6.0, why="ends SAE when ACT falls")


def build():
    n = Netlist()
    v = "VVDD"

    n.comment("latch enables, each one gate from the clock (periphery-16)")
    n.nor(["CLK", "ACTD"], "LE", v, "LEG", wp=2.52, wn=0.84, why="drives 23 latch enables")
    n.inv("CLK", "CLKN", v, 1.26, 0.84, why="light: only LEB's gate hangs on it")
    n.mos("p", "LEB", "CLKN", v, 4.0, why="closes the latches' pfet sides as LE closes their nfet sides")
    n.mos("p", "LEB", "ACTN", v, 0.84, why="holds LEB high through a cycle that outlasts the clock's high phase")
    n.mos("n", "LEB", "CLKN", "LEBN", 1.26)
    n.mos("n", "LEBN", "ACTN", "VSS", 1.26, shared=True)
    n.cap("LE", 10, "~50 um along the 23 latches")
    n.cap("LEB", 10, "~50 um along the 23 latches")

    n.comment("input latches")
    n.latch("CS", "CSL", "LE", "LEB", v, "LCS")
    n.latch("READY", "RDYL", "LE", "LEB", v, "LRDY")
    n.latch("WE", "WEL", "LE", "LEB", v, "LWE")
    for i in range(4):
        n.latch(f"A{i}", f"AL{i}", "LE", "LEB", v, f"LA{i}")
    for i in range(16):
        n.latch(f"DIN{i}", f"D{i}", "LE", "LEB", v, f"LD{i}")

    n.comment("set pulse")
    prev = "CLK"
    for i in range(1, 6):
        out = "CKDN" if i == 5 else f"CK{i}"
        n.inv(prev, out, v, 0.84, 0.42, l=0.35,
              why="L=0.35: ~250 ps pulse at tt, flips ACT at ff (periphery-02)" if i == 1 else "")
        prev = out
    n.inv("ISO", "ISON", v, 0.84, 0.42)
    n.comment("READY latched a cycle early gates the start, so an access on the entry edge starts nothing")
    n.nand(["CSL", "RDYL", "ISON"], "GON", v, "GO", wp=0.84, wn=1.26)
    n.inv("GON", "GO", v, 0.84, 0.42)
    n.nand(["CLK", "CKDN", "GO"], "SETPN", v, "SP", wp=0.84, wn=1.26)

    n.comment("cycle latch")
    n.nand(["SETPN", "ACTB"], "ACT", v, "SRA", wp=0.84, wn=0.84)
    n.nand(["ACT", "RSTN"], "ACTB", v, "SRB", wp=0.84, wn=0.84)
    n.inv("ACT", "ACTN", v, 1.26, 0.63)
    n.inv("ACTN", "ACTD", v, 3.0, 1.5, why="LE, PDEN, WEN and PCH_N paths")

    n.comment("timer latch, set by the full timer or by SAE, cleared once PDR is low (periphery-03)")
    n.inv("TDONE", "TDN", v, 0.84, 0.42)
    n.nand(["TDN", "SAEB", "TDB"], "TD", v, "TDA", wp=0.84, wn=1.26)
    n.nand(["TD", "PDR"], "TDB", v, "TDR", wp=0.84, wn=0.84)

    n.comment("end of cycle")
    n.inv("RWL", "RWLN", v, 0.84, 0.42)
    n.nand(["TD", "RWLN"], "ENDN", v, "EN", wp=0.84, wn=0.84)
    prev = "ENDN"
    for i in range(1, 6):
        out = "ENDD" if i == 5 else f"END{i}"
        n.inv(prev, out, v, 0.84, 0.42, l=0.5,
              why="L=0.5: holds SAE >= 1 ns at ss (periphery-04)" if i == 1 else "")
        prev = out
    n.nor(["ENDD", "ISO"], "RSTN", v, "RS", wp=1.26, wn=0.42)

    n.comment("predecode enable and its replica")
    n.inv("ACTD", "ACTN2", v, 1.0, 0.5)
    n.inv("ACTN2", "PDEN", v, 3.0, 1.5, why="8 predecode NAND3 inputs and ~60 um of wire")
    n.nand(["PDEN", v, v], "PDRN", v, "PR", wp=0.84, wn=1.26, why="as a predecode NAND3")
    n.inv("PDRN", "PDR", v, 2.0, 1.0, why="as a predecode line driver")
    n.cap("PDR", 8, "as a predecode line's wire")

    n.comment("wordline enable")
    n.nor(["PDRN", "TD"], "WLENP", v, "WG", wp=1.26, wn=0.42)
    n.inv("WLENP", "WLENB", v, 1.0, 0.5)
    n.inv("WLENB", "WLEN", v, 4.0, 2.0, why="17 row NAND3 inputs and ~60 um of wire")

    n.comment("write enable")
    n.nand(["WEL", "ACTD", "PDR"], "WENN", v, "WN", wp=0.84, wn=1.26)
    n.inv("WENN", "WENA", v, 1.5, 0.75)
    n.inv("WENA", "WENB", v, 1.5, 0.75)
    n.inv("WENB", "WEN", v, 6.0, 3.0, why="16 write drivers and ~60 um of wire")

    n.comment("sense enable on reads, set by the timer's tap and held until ACT falls")
    n.inv("WEL", "WELN", v, 0.84, 0.42)
    n.nand(["ACTD", "WELN"], "RDENB", v, "RD", wp=1.0, wn=1.0)
    aoi21_sae(n, "TSENSE", "SAEB", "RDENB", "SAE", v, "SA")
    n.inv("SAE", "SAEB", v, 1.0, 0.5)

    n.comment("precharge, back on only once ACT and WEN are both low")
    n.nor(["ACTD", "WEN"], "PC1", v, "PN", wp=1.26, wn=0.42)
    n.inv("PC1", "PC2", v, 1.5, 0.75)
    n.inv("PC2", "PC3", v, 1.0, 0.5)
    n.inv("PC3", "PCH_N", v, 3.0, 1.5, why="48 precharge gates (27 um) and ~60 um of wire")
    return n


def main(out):
    write_subckt(out, "port_ctrl", PORTS, "One port's latches and self-timed cycle", build().text(),
                 "cells/gen/port_ctrl.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "port_ctrl.sp"))
