"""Whole-macro bench stimulus generator."""
import os
import random
import sys

sys.path.insert(0, os.path.dirname(__file__))
from stimulus import (Program, N, expected_reads, sources, cell_ic, write_strobes, pwl,  # noqa: E402
                      we_delay_control, PERIOD, STROBE, LAUNCH)

HERE = os.path.dirname(os.path.abspath(__file__))
CB = [0x5555 if r % 2 == 0 else 0xAAAA for r in range(N)]

# macro bench
MACRO_PRESET = [1 << r for r in range(N)]
WORD_A = [CB[r] ^ (1 << r) for r in range(N)]
WORD_B = [w ^ 0xFFFF for w in WORD_A]
CLKB_STEPS = [0.0, 0.3, -0.3, 0.6, -0.6, 1.0, -1.0]
B_WRITE_ORDER = [14, 13, 12, 11, 10, 9, 8, 7, 15, 6, 5, 4, 3, 2, 1, 0]
COLLIDE_A = (27, 35)    # cycles in which B reads the row A writes, CLKB -1.0 and 0 ns
COLLIDE_B = (7, 15)     # B's writes in cycles 44 and 52 that A reads, CLKB -0.3 and +0.3 ns
SLEEP_EDGE = 55
E0_ROW, E1_ROW = 6, 9
MACRO_CYCLES = 79

# access, power and wake benches
ACCESS_CYCLES = 11
ACCESS_PRESET = [0x0000, 0xFFFF, 0xFFFF, 0x0000] + [0x5555 if r % 2 else 0xAAAA for r in range(4, N)]
POWER_FIRST = 5   # port B's first edge after READY_B
POWER_CYCLES = 13
WAKE_CYCLES = 10
WAKE_VGND = 0.3   # V, above holdnm's highest clamp equilibrium (fs, 298 mV)
WAKE_ROW = {"A": 5, "B": 10}
WAKE_PRESET = [((0xA5C3 << r) | (0xA5C3 >> (N - r))) & 0xFFFF for r in range(N)]

# retention bench (ns): reset into retention, clocks stopped, clocks running, then a wake and idle
RET_RST_RELEASE = 5.0
RET_RELEASE_EDGES = 3               # CLKA edges that release the reset synchroniser, then both stop
RET_STOPPED = (1500.0, 2000.0)      # window with both clocks stopped low
RET_RUN_START = 2000.0              # both clocks restart, CLKB RET_CLKB_PHASE after CLKA
RET_CLKB_PHASE = 3.7
RET_RUNNING = (2010.0, 2060.0)      # window with both clocks running: whole periods of both
RET_WAKE_EDGE = 2060.0              # SLEEP falls LAUNCH after this CLKA edge
RET_CLOCKS_STOP = 2100.0            # both clocks low from here, after both ports' release
RET_IDLE = (2150.0, 2200.0)         # window awake, both clocks stopped

# slice read bench: one column, so a word is its bit 0
SLICE_PATTERN = [r % 2 for r in range(N)]
SLICE_CYCLES = 48
SLICE_ISO_RELEASE = 5.0   # ns, before the first edge at 10 ns
# error model's bench: both ports read one row together, two rows of each bit
MODEL_ROWS = (1, 6, 9, 14)
MODEL_CYCLES = 6

SLICE_PINS = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB", "DINA0", "DINB0"]
              + [f"ADDR{p}{i}" for p in "AB" for i in range(4)])


def macro_program():
    """The macro bench's cycle program (benches-06)."""
    e0 = SLEEP_EDGE
    w0 = e0 + 5

    # step CLKB against CLKA
    offsets = [0.0] * MACRO_CYCLES
    for k in range(20, 36):
        offsets[k] = CLKB_STEPS[k % len(CLKB_STEPS)]
    offsets[37 + COLLIDE_B[0]] = -0.3
    offsets[37 + COLLIDE_B[1]] = 0.3
    p = Program(MACRO_CYCLES, offsets, clkb_stopped=range(e0 - 2, w0 + 1))
    p.we_at_pins = True

    # read the preset on both ports after the first wake
    for r in range(N):
        p.read("A", 4 + r, r)
        p.read("B", 5 + r, (r + 8) % N)

    # write every row on A while B reads the row written the cycle before
    for r in range(N):
        p.write("A", 20 + r, r, WORD_A[r])
    for k in range(21, 37):
        if k in COLLIDE_A:
            p.read("B", k, k - 20, check=False)
        else:
            p.read("B", k, k - 21)

    # write every row on B while A reads it the cycle before
    for i, row in enumerate(B_WRITE_ORDER):
        p.write("B", 37 + i, row, WORD_B[row])
        if row != N - 1:
            p.read("A", 36 + i, row)
    for i in COLLIDE_B:
        p.read("A", 37 + i, B_WRITE_ORDER[i], check=False)
    p.read("A", e0 - 2, E0_ROW)
    p.read("A", e0 - 1, E1_ROW)

    # enter sleep with writes on e0 and e1, pulse RST_N in retention, wake
    p.sleep.append((e0 - 1, 1))
    p.write("A", e0, E0_ROW, WORD_B[E0_ROW] ^ 0xFFFF)
    p.write("A", e0 + 1, E1_ROW, WORD_B[E1_ROW] ^ 0xFFFF, ignored=True)
    e2 = p.edge("A", e0 + 2)
    p.rst_pulses.append((e2 + 3.3, e2 + 6.3))
    p.sleep.append((w0 - 1, 0))

    # read back every row on both ports at once
    p.read("A", w0 + 2, E1_ROW)
    for r in range(N):
        p.read("A", w0 + 3 + r, r)
        p.read("B", w0 + 3 + r, r)
    return p


def access_program():
    """Both ports read different rows with every bit toggling each cycle."""
    p = Program(ACCESS_CYCLES, [0.0])
    for k in range(6, ACCESS_CYCLES - 1):
        p.read("A", k, (k - 6) % 2)
        p.read("B", k, 3 - (k - 6) % 2)
    return p


def power_program():
    """Random words in every row; A writes a random row while B reads another, every cycle."""
    rng = random.Random(20261224)
    preset = [rng.randrange(1 << N) for _ in range(N)]
    p = Program(POWER_CYCLES, [0.0])
    last = None
    for k in range(POWER_FIRST, POWER_CYCLES):
        ra = rng.randrange(N)

        # read the row A wrote the cycle before, else another random row
        rb = last if last not in (None, ra) else rng.choice([r for r in range(N) if r != ra])
        p.write("A", k, ra, rng.randrange(1 << N))
        p.read("B", k, rb)
        last = ra
    return p, preset


def wake_program():
    """Wake from retention with SLEEP falling after CLKA edge 2; both ports read every cycle."""
    p = Program(WAKE_CYCLES, [0.0])
    p.sleep_initial = 1
    p.sleep.append((2, 0))
    for k in range(3, WAKE_CYCLES):
        p.read("A", k, WAKE_ROW["A"])
        p.read("B", k, WAKE_ROW["B"])
    return p


def slice_program():
    """Each port writes half the column, then both read it all; the same with the inverse. Where
    the ports read different rows, they read opposite bits."""
    half = N // 2
    p = Program(SLICE_CYCLES, [0.0])
    inverse = [1 - b for b in SLICE_PATTERN]

    # pattern: A writes rows 0-7 while B writes rows 8-15
    for i in range(half):
        p.write("A", i, i, SLICE_PATTERN[i])
        p.write("B", i, half + i, SLICE_PATTERN[half + i])

    # both read rows 0-7 together, then A rows 8-15 while B reads the row after
    for i in range(half):
        p.read("A", 8 + i, i)
        p.read("B", 8 + i, i)
        p.read("A", 16 + i, half + i)
        p.read("B", 16 + i, half + (i + 1) % half)

    # inverse: A writes rows 8-15 while B writes rows 0-7
    for i in range(half):
        p.write("A", 24 + i, half + i, inverse[half + i])
        p.write("B", 24 + i, i, inverse[i])

    # A reads rows 15-8 while B reads the row before, then both read rows 7-0 together
    for i in range(half):
        p.read("A", 32 + i, N - 1 - i)
        p.read("B", 32 + i, half + (half - 2 - i) % half)
        p.read("A", 40 + i, half - 1 - i)
        p.read("B", 40 + i, half - 1 - i)
    return p


def model_program():
    """A and B each write two rows, a 0 and a 1, then both ports read the same row together."""
    bits = {row: row % 2 == 0 for row in MODEL_ROWS}
    p = Program(MODEL_CYCLES, [0.0])
    p.write("A", 0, MODEL_ROWS[0], int(bits[MODEL_ROWS[0]]))
    p.write("B", 0, MODEL_ROWS[2], int(bits[MODEL_ROWS[2]]))
    p.write("A", 1, MODEL_ROWS[1], int(bits[MODEL_ROWS[1]]))
    p.write("B", 1, MODEL_ROWS[3], int(bits[MODEL_ROWS[3]]))
    for i in range(MODEL_CYCLES - 2):
        row = MODEL_ROWS[i % len(MODEL_ROWS)]
        p.read("A", 2 + i, row)
        p.read("B", 2 + i, row)
    return p


def slice_files(stim_path, reads_path, prog, strobes, title="slice read bench"):
    stop = PERIOD * (prog.cycles + 1)
    with open(stim_path, "w") as f:
        f.write(f"* {title} stimulus: generated by benches/gen_stimulus.py; edit the generator.\n")
        f.write(f"* cycles: {prog.cycles}; the deck stops at {stop:.0f} ns\n")
        f.write("\n".join(sources(prog, pins=SLICE_PINS)) + "\n")
        f.write(f"* ISO holds both port controls idle while VVDD comes up, and falls at {SLICE_ISO_RELEASE} ns\n")
        for port in "AB":
            name = f"ISO_{port}"
            f.write(pwl(name, [(SLICE_ISO_RELEASE, 0)], 1) + "\n")
            f.write(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__buf_2\n")
        f.write("* the sequencer's other outputs, held in the awake state: AWAKE_HI for FOOT_EN and READY,\n"
                "* AWAKE_LO for HDR_N and WLCLAMP\n")
        for name, level in (("AWAKE_HI", "{vdd}"), ("AWAKE_LO", "0")):
            f.write(f"V{name} {name}_SRC 0 {level}\n")
            f.write(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__buf_2\n")

    # one entry a checked read: port (0 for A), its clock edge and the bit expected
    with open(reads_path, "w") as f:
        f.write(f"* {title} reads: generated by benches/gen_stimulus.py; edit the generator.\n")
        f.write(f"* {len(strobes)} checked reads of one bit each\n")
        f.write(".control\n")
        cols = [("read_port", [0 if port == "A" else 1 for _, port, _, _ in strobes]),
                ("read_edge", [f"{(t - STROBE) * 1e-9:.4e}" for t, _, _, _ in strobes]),
                ("read_bit", [word & 1 for _, _, word, _ in strobes])]
        for name, values in cols:
            f.write(f"compose {name} values {' '.join(str(v) for v in values)}\n")
        f.write("let read_strobe = read_edge + {:.1e}\n".format(STROBE * 1e-9))
        f.write(".endc\n")


def stim_file(path, title, prog, preset, strobes):
    stop = PERIOD * (prog.cycles + 1)
    with open(path, "w") as f:
        f.write(f"* {title} stimulus: generated by benches/gen_stimulus.py; edit the generator.\n")
        if strobes is not None:
            f.write(f"* {len(strobes)} checked reads, {16 * len(strobes)} bits\n")
        f.write(f"* cycles: {prog.cycles}; the deck stops at {stop:.0f} ns\n")
        f.write("\n".join(sources(prog)) + "\n")
        if prog.we_at_pins:
            f.write("* WE falls LAUNCH after its clock at the pins: its source leads by its buffer's skew to the\n"
                    "* clock's at -20 C, and is delayed at warmer corners, where that skew is smaller\n")
            f.write("\n".join(we_delay_control()) + "\n")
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

    # wrap the instance line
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


def retention_edges():
    """Rising edges of CLKA and CLKB and SLEEP's fall (ns) in the retention bench."""
    clka = [PERIOD * (k + 1) for k in range(RET_RELEASE_EDGES)]
    t = RET_RUN_START
    while t + PERIOD / 2 <= RET_CLOCKS_STOP:
        clka.append(t)
        t += PERIOD
    clkb = []
    t = RET_RUN_START + RET_CLKB_PHASE
    while t + PERIOD / 2 <= RET_CLOCKS_STOP:
        clkb.append(t)
        t += PERIOD
    return clka, clkb, RET_WAKE_EDGE + LAUNCH


def retention_file(path):
    clka, clkb, t_wake = retention_edges()
    clocks = {"CLKA": clka, "CLKB": clkb}
    names = (["CSA", "CSB", "WEA", "WEB"]
             + [f"ADDR{p}{i}" for p in "AB" for i in range(4)]
             + [f"DIN{p}{i}" for p in "AB" for i in range(N)])
    with open(path, "w") as f:
        f.write("* retention bench stimulus: generated by benches/gen_stimulus.py; edit the generator.\n")

        # clocks, reset and SLEEP
        f.write(f"* RST_N rises at {RET_RST_RELEASE} ns with SLEEP high, so the macro stays in the retention\n"
                f"* state that reset forces; {RET_RELEASE_EDGES} CLKA edges release the reset synchroniser. Both\n"
                f"* clocks are stopped low until {RET_RUN_START:.0f} ns, then run at 100 MHz, CLKB {RET_CLKB_PHASE} ns\n"
                f"* after CLKA. SLEEP falls at {t_wake:.1f} ns and the clocks stop again at {RET_CLOCKS_STOP:.0f} ns.\n")
        for name, edges in clocks.items():
            changes = [c for t in edges for c in ((t, 1), (t + PERIOD / 2, 0))]
            f.write(pwl(name, changes, 0) + "\n")
            f.write(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__buf_4\n")
        f.write(pwl("RST_N", [(RET_RST_RELEASE, 1)], 0) + "\n")
        f.write("XBRST_N RST_N_SRC VSS VSS VDDT VDDT RST_N sky130_fd_sc_hd__buf_2\n")
        f.write(pwl("SLEEP", [(t_wake, 0)], 1) + "\n")
        f.write("XBSLEEP SLEEP_SRC VSS VSS VDDT VDDT SLEEP sky130_fd_sc_hd__buf_2\n")

        # static inputs, all low
        for name in names:
            f.write(f"V{name} {name}_SRC 0 0\n")
            f.write(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__buf_2\n")

        # stored pattern
        f.write("* stored pattern: the checkerboard, each cell's high node set by .ic (a .nodeset alone let\n"
                "* the operating point settle every cell at its metastable point); the low nodes are left\n"
                "* free so that VGND finds the clamp's equilibrium\n")
        f.write("\n".join(cell_ic(CB, high_only=True)) + "\n")

        # one column alone with its footer enable from the bench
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

        # windows for the deck's measures, in s
        f.write("* the deck's windows: stopped, running, idle (s); the deck stops at "
                f"{RET_IDLE[1]:.0f} ns\n.control\n")
        for what, idx in (("from", 0), ("to", 1)):
            values = [RET_STOPPED[idx], RET_RUNNING[idx], RET_IDLE[idx]]
            f.write(f"compose win_{what} values {' '.join(f'{v * 1e-9:.4e}' for v in values)}\n")
        f.write(".endc\n")


def main():
    dut_file(os.path.join(HERE, "dut.sp"))

    # macro bench
    p = macro_program()
    strobes = expected_reads(p, list(MACRO_PRESET))
    stim_file(os.path.join(HERE, "macro_stim.sp"), "macro bench", p, MACRO_PRESET, strobes)
    write_strobes(os.path.join(HERE, "macro_strobes.txt"), strobes,
                  "macro bench read strobes: generated by benches/gen_stimulus.py")

    # access bench
    p = access_program()
    strobes = expected_reads(p, list(ACCESS_PRESET))
    stim_file(os.path.join(HERE, "access_stim.sp"), "access bench", p, ACCESS_PRESET, strobes)
    write_strobes(os.path.join(HERE, "access_strobes.txt"), strobes,
                  "access bench read strobes: generated by benches/gen_stimulus.py")

    # power bench
    p, preset = power_program()
    strobes = expected_reads(p, list(preset))
    stim_file(os.path.join(HERE, "power_stim.sp"), "power bench", p, preset, strobes)
    write_strobes(os.path.join(HERE, "power_strobes.txt"), strobes,
                  "power bench read strobes: generated by benches/gen_stimulus.py")

    # retention and wake benches
    retention_file(os.path.join(HERE, "retention_stim.sp"))
    p = wake_program()
    strobes = expected_reads(p, list(WAKE_PRESET))
    wake_file(os.path.join(HERE, "wake_stim.sp"), p, strobes)
    write_strobes(os.path.join(HERE, "wake_strobes.txt"), strobes,
                  "wake bench reads (port B's times move with phb): generated by benches/gen_stimulus.py")

    # slice read bench
    p = slice_program()
    strobes = expected_reads(p, [0] * N)
    slice_files(os.path.join(HERE, "sliceread_stim.sp"), os.path.join(HERE, "sliceread_reads.sp"), p, strobes)

    # error model's transient and timer runs
    p = model_program()
    strobes = expected_reads(p, [0] * N)
    slice_files(os.path.join(HERE, "model_stim.sp"), os.path.join(HERE, "model_reads.sp"), p, strobes,
                "error model")


if __name__ == "__main__":
    main()
