"""Generates the whole-macro benches' shared parts and stimuli; the files are committed with this
generator (edit this, not them):
  benches/dut.sp                 the macro instance, its bench supplies and the DOUT loads
  benches/macro_stim.sp, benches/macro_strobes.txt      the macro bench (below)
  benches/access_stim.sp, benches/access_strobes.txt    the access bench
  benches/power_stim.sp          the power bench
  benches/retention_stim.sp      the retention bench
  benches/wake_stim.sp, benches/wake_strobes.txt        the wake bench

Every run starts in retention (RST_N low, cells preset by .ic, VVDD from the operating point with the
header off) and wakes by the ordinary sequence: RST_N releases at 5 ns with SLEEP low; the reset
synchroniser passes at CLKA edges 0 and 1, w0 is edge 2, port A is released at edge 3 and port B
after two CLKB edges; the first access of either port is at edge 6.

The macro bench, in CLKA cycles (edge k at 10(k+1) ns):
  0-5    wake from retention; the cells are preset to word r = 1<<r in row r (every address holds
         a different word, so an address fault shows).
  6-21   A reads row r while B reads row r+5: the preset pattern, through both ports.
  22-37  A writes the checkerboard, row r at cycle 22+r, while B reads the row A wrote the cycle
         before (DR3: writes beside reads, CLKB stepped 0, +-0.3, +-0.6, +-1 ns against CLKA).
  38-45  both ports read the same row, rows 0-7.
  46-61  B writes the inverse checkerboard while A reads the row B wrote the cycle before.
  62-65  collisions: A writes a row that B reads in the same cycle, twice at two CLKB phases, then
         the ports exchanged; the colliding reads are not checked, the words are read back later.
  66-81  A writes word 1<<r into row r (second review, case 3: an address or data-bit fault shows
         only with a distinct word in every row, written through the port); B reads back the four
         collision rows, then rows that A has not rewritten yet.
  82-97  both ports read all 16 one-hot words after all of A's writes (A row r, B row r+8).
  98-113 B writes the complement ~(1<<r) into row r while A reads the row B wrote the cycle before.
  114-115 A reads rows 15 and 0; CLKB stops (port B idle a cycle before SLEEP rises).
  116    edge e0 samples SLEEP=1; A writes row 7 on that edge (DR7).
  117-120 entry (ISO/WLCLAMP, then header and footer off, ASLEEP) and retention; RST_N is pulsed
         low for 3 ns after edge 118, in retention (DR10: reset keeps the retention state, is
         released through two CLKA flops, and the wake that follows is the ordinary one).
  120    SLEEP falls after edge 120; w0 = 121; port A released at 122; CLKB restarts at 122.
  124-139 A reads rows 0-15 while B reads rows 15-0: B's complement words after all its writes and
         after the sleep and wake, through both ports.
"""
import os
import random
import sys

sys.path.insert(0, os.path.dirname(__file__))
from stimulus import Program, N, expected_reads, sources, cell_ic, write_strobes, PERIOD  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CB = [0x5555 if r % 2 == 0 else 0xAAAA for r in range(N)]
COLLIDE = {2: 0x1234, 5: 0xBEEF, 9: 0x0F0F, 12: 0xF00D}
SLEEP_WORD = 0xC3A5
CYCLES = 141


def program():
    offsets = [0.0, 0.3, -0.3, 0.6, -0.6, 1.0, -1.0]
    p = Program(CYCLES, offsets, clkb_stopped=range(114, 122))
    for r in range(N):
        p.read("A", 6 + r, r)
        p.read("B", 6 + r, (r + 5) % N)
    for r in range(N):
        p.write("A", 22 + r, r, CB[r])
        if r:
            p.read("B", 22 + r, r - 1)
    for r in range(8):
        p.read("A", 38 + r, r)
        p.read("B", 38 + r, r)
    for r in range(N):
        p.write("B", 46 + r, r, CB[r] ^ 0xFFFF)
        if r:
            p.read("A", 46 + r, r - 1)
    (ra, rb, rc, rd) = COLLIDE
    p.write("A", 62, ra, COLLIDE[ra]); p.read("B", 62, ra, check=False)
    p.write("A", 63, rb, COLLIDE[rb]); p.read("B", 63, rb, check=False)
    p.write("B", 64, rc, COLLIDE[rc]); p.read("A", 64, rc, check=False)
    p.write("B", 65, rd, COLLIDE[rd]); p.read("A", 65, rd, check=False)
    b_rows = [ra, rb, rc, rd] + [r + 1 for r in range(4, N - 1)] + [0]
    for r in range(N):
        p.write("A", 66 + r, r, 1 << r)
        p.read("B", 66 + r, b_rows[r])
    for r in range(N):
        p.read("A", 82 + r, r)
        p.read("B", 82 + r, (r + 8) % N)
    for r in range(N):
        p.write("B", 98 + r, r, (1 << r) ^ 0xFFFF)
        if r:
            p.read("A", 98 + r, r - 1)
    p.read("A", 114, N - 1)
    p.read("A", 115, 0)
    p.sleep.append((115, 1))       # launched after edge 115, sampled by edge 116 (e0)
    p.write("A", 116, 7, SLEEP_WORD)
    p.sleep.append((120, 0))       # falls at clock-to-Q after edge 120; w0 = edge 121
    e2 = p.edge("A", 118)          # the entry's last edge: header and footer off, ASLEEP
    p.rst_pulses.append((e2 + 3.3, e2 + 6.3))   # released 3.7 ns before edge 119
    for r in range(N):
        p.read("A", 124 + r, r)
        p.read("B", 124 + r, N - 1 - r)
    return p


def macro_program():
    return program()


def access_program():
    """Both ports read different rows, every bit toggling each cycle: A reads rows 0 and 1
    (0x0000, 0xFFFF) in turn, B rows 3 and 2 (0x0000, 0xFFFF); four reads a port are timed."""
    p = Program(ACCESS_CYCLES, [0.0])
    for k in range(6, ACCESS_CYCLES - 1):
        p.read("A", k, (k - 6) % 2)
        p.read("B", k, 3 - (k - 6) % 2)
    return p


def power_program():
    """A writes a random word to a random row and B reads another random row, every cycle
    (fixed seed); the power is averaged over the last POWER_AVG cycles."""
    rng = random.Random(20261224)
    p = Program(POWER_CYCLES, [0.0])
    for k in range(6, POWER_CYCLES):
        ra = rng.randrange(N)
        rb = rng.choice([r for r in range(N) if r != ra])
        p.write("A", k, ra, rng.randrange(1 << N))
        p.read("B", k, rb, check=False)
    return p


def stim_file(path, title, prog, preset, strobes):
    stop = PERIOD * (prog.cycles + 1)
    with open(path, "w") as f:
        f.write(f"* {title} stimulus: generated by benches/gen_stimulus.py; edit the generator.\n")
        if strobes is not None:
            f.write(f"* {len(strobes)} checked reads, {16 * len(strobes)} bits\n")
        f.write(f"* cycles: {prog.cycles}; the deck stops at {stop:.0f} ns\n")
        f.write("\n".join(sources(prog)) + "\n")
        f.write("* stored pattern at the start (the macro starts in retention)\n")
        f.write("\n".join(cell_ic(preset)) + "\n")


def dut_file(path):
    pins = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB"]
            + [f"ADDRA{i}" for i in range(4)] + [f"ADDRB{i}" for i in range(4)]
            + [f"DINA{i}" for i in range(N)] + [f"DINB{i}" for i in range(N)]
            + ["SLEEP", "RST_N"]
            + [f"DOUTA{i}" for i in range(N)] + [f"DOUTB{i}" for i in range(N)]
            + ["READY_A", "READY_B", "ASLEEP", "VDD", "VSS"])
    words = ["XDUT"] + pins + ["dpram_macro"]
    lines, cur = [], words[0]
    for w in words[1:]:
        if len(cur) + len(w) > 95:
            lines.append(cur)
            cur = "+ " + w
        else:
            cur += " " + w
    lines.append(cur)
    with open(path, "w") as f:
        f.write("* the macro under test, its supplies and its loads: generated by benches/gen_stimulus.py\n")
        f.write("* VDD feeds the macro alone; VDDT feeds the bench's input buffers and DOUT loads, so\n")
        f.write("* that the macro's own supply current can be measured.\n")
        f.write("VVDD VDD 0 {vdd}\nVVDDT VDDT 0 {vdd}\nVVSS VSS 0 0\n")
        f.write("\n".join(lines) + "\n")
        f.write("* every DOUT drives a sky130_fd_sc_hd__buf_2 and 10 fF (architecture, Benches)\n")
        for p in "AB":
            for i in range(N):
                f.write(f"XLD{p}{i} DOUT{p}{i} VSS VSS VDDT VDDT LD{p}{i} sky130_fd_sc_hd__buf_2\n")
                f.write(f"CLD{p}{i} DOUT{p}{i} VSS 10f\n")


ACCESS_CYCLES = 11
POWER_CYCLES = 16
POWER_AVG = 8
ACCESS_PRESET = [0x0000, 0xFFFF, 0xFFFF, 0x0000] + [0x5555 if r % 2 else 0xAAAA for r in range(4, N)]


def main():
    dut_file(os.path.join(HERE, "dut.sp"))
    p = macro_program()
    preset = [1 << r for r in range(N)]
    strobes = expected_reads(p, list(preset))
    stim_file(os.path.join(HERE, "macro_stim.sp"), "macro bench", p, preset, strobes)
    write_strobes(os.path.join(HERE, "macro_strobes.txt"), strobes,
                  "macro bench read strobes: generated by benches/gen_stimulus.py")
    p = access_program()
    strobes = expected_reads(p, list(ACCESS_PRESET))
    stim_file(os.path.join(HERE, "access_stim.sp"), "access bench", p, ACCESS_PRESET, strobes)
    write_strobes(os.path.join(HERE, "access_strobes.txt"), strobes,
                  "access bench read strobes: generated by benches/gen_stimulus.py")
    p = power_program()
    stim_file(os.path.join(HERE, "power_stim.sp"), "power bench", p, CB, None)
    retention_file(os.path.join(HERE, "retention_stim.sp"))
    p = wake_program()
    strobes = expected_reads(p, list(WAKE_PRESET))
    wake_file(os.path.join(HERE, "wake_stim.sp"), p, strobes)
    write_strobes(os.path.join(HERE, "wake_strobes.txt"), strobes,
                  "wake bench reads (port B's times move with phb): generated by benches/gen_stimulus.py")


WAKE_CYCLES = 10
WAKE_VGND = 0.3   # V, the highest clamp equilibrium of holdnm's five corners (fs, 298 mV), rounded up
WAKE_ROW = {"A": 5, "B": 10}
WAKE_PRESET = [((0xA5C3 << r) | (0xA5C3 >> (N - r))) & 0xFFFF for r in range(N)]


def wake_program():
    """Wake from retention: RST_N releases at 5 ns with SLEEP high, so the macro stays asleep; SLEEP
    falls at clock-to-Q after CLKA edge 2 (30 ns); w0 is edge 3. Both ports read one row every cycle
    from edge 3 on (A row 5, B row 10); reads while READY is low must be ignored. Port B's clock
    and inputs are moved by the parameter phb (the deck steps it over four phases)."""
    p = Program(WAKE_CYCLES, [0.0])
    p.sleep_initial = 1
    p.sleep.append((2, 0))
    for k in range(3, WAKE_CYCLES):
        p.read("A", k, WAKE_ROW["A"])
        p.read("B", k, WAKE_ROW["B"])
    return p


def wake_file(path, prog, strobes):
    with open(path, "w") as f:
        f.write("* wake bench stimulus: generated by benches/gen_stimulus.py; edit the generator.\n")
        f.write(f"* SLEEP falls after CLKA edge 2; A reads {WAKE_PRESET[WAKE_ROW['A']]:04x}, "
                f"B reads {WAKE_PRESET[WAKE_ROW['B']]:04x}\n")
        f.write("\n".join(sources(prog, shift_b="phb")) + "\n")
        f.write("* the bounding retention state (DR9): the pattern preset; VVDD, the bitlines and every\n"
                "* other node at 0 (the deck starts with uic); each port's cycle latch set and its write\n"
                "* latched, as if a write were under way when the periphery lost its supply (DR6)\n")
        f.write(f"* VGND and every cell's low node start at {WAKE_VGND} V: at or above the clamp's equilibrium\n"
                "* at every corner (holdnm's vgnd_mv: 202 tt, 260 ss, 199 ff, 213 sf, 298 fs), so the\n"
                "* footer has at least the charge of a real retention to take away before the first read\n")
        f.write(f".ic v(xdut.vgnd)={WAKE_VGND}\n")
        f.write("\n".join(cell_ic(WAKE_PRESET, low_expr=str(WAKE_VGND))) + "\n")
        for port in "AB":
            f.write(f".ic v(xdut.xpc{port.lower()}.act)={{vdd}} v(xdut.xpc{port.lower()}.actb)=0 "
                    f"v(xdut.xpc{port.lower()}.wel)={{vdd}} v(xdut.xpc{port.lower()}.lwe_x)=0\n")


def retention_file(path):
    """Retention: RST_N low and SLEEP high, clocks stopped low, every other input low, each through
    its buffer; RST_N low holds the sequencer in the retention state that sleep entry ends in."""
    names = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB", "SLEEP", "RST_N"]
             + [f"ADDR{p}{i}" for p in "AB" for i in range(4)]
             + [f"DIN{p}{i}" for p in "AB" for i in range(N)])
    with open(path, "w") as f:
        f.write("* retention bench stimulus: generated by benches/gen_stimulus.py; edit the generator.\n")
        for name in names:
            level = "{vdd}" if name == "SLEEP" else "0"
            buf = "buf_4" if name.startswith("CLK") else "buf_2"
            f.write(f"V{name} {name}_SRC 0 {level}\n")
            f.write(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__{buf}\n")
        f.write("* stored pattern: the checkerboard, each cell's high node set by .ic (a .nodeset alone let\n"
                "* the operating point settle every cell at its metastable point); the low nodes are left\n"
                "* free so that VGND finds the clamp's equilibrium\n")
        f.write("\n".join(cell_ic(CB, high_only=True)) + "\n")
        f.write("* the clamp's worth: one more column (a dpram_slice with its two precharge cells) alone on\n"
                "* its own supply VDDR, in the same retention state (wordlines, VVDD and PCH_N at 0 through\n"
                "* buffers), whose footer enable comes from the bench (VFON: 0, then VDD), so that the\n"
                "* column's current is compared with its footer off (clamp engaged) and on. One column, not\n"
                "* sixteen: each whole-array copy costs about 2 GB in ngspice\n")
        f.write("VVDDR VDDR 0 {vdd}\nVFON FON_SRC 0 0\n"
                "XBFON FON_SRC VSS VSS VDDT VDDT FOONR sky130_fd_sc_hd__buf_2\n"
                "VRZ RZ_SRC 0 0\nXBRZ RZ_SRC VSS VSS VDDT VDDT RZ sky130_fd_sc_hd__buf_2\n")
        wl = " ".join(["RZ"] * 32)
        f.write(f"XARR {wl} BLAR BLBAR BLBR BLBBR RZ RZ QAR QABR QBR QBBR FOONR VDDR RZ VGNDR VSS dpram_slice\n")
        f.write("XPRAR BLAR BLBAR RZ RZ precharge\nXPRBR BLBR BLBBR RZ RZ precharge\n")
        for r in range(N):
            hi = "q" if CB[r] & 1 else "qb"
            f.write(f".ic v(xarr.xr{r}.{hi})={{vdd}}\n")


if __name__ == "__main__":
    main()
