"""Stimulus for the whole-macro decks: a cycle program turned into PWL sources behind
sky130_fd_sc_hd buffers, the .ic of the stored pattern, and the list of read strobes.

Every input is launched at a clock edge + 0.3 ns with 100 ps edges, as a SoC flop would launch it
(architecture, Benches), and reaches the macro through a buffer; clocks through sky130_fd_sc_hd__buf_4,
the rest through sky130_fd_sc_hd__buf_2. Each access is (port, cycle, op, row, word); a read is
strobed 8 ns after its clock edge.
"""

N = 16
PERIOD = 10.0     # ns, 100 MHz on both ports
LAUNCH = 0.3      # ns after the edge
EDGE = 0.1        # ns, input rise and fall
STROBE = 8.0      # ns after a read's clock edge


class Program:
    def __init__(self, cycles, clkb_offsets, clkb_stopped=()):
        self.cycles = cycles
        self.clkb_offsets = clkb_offsets      # per cycle, ns; CLKB edge = CLKA edge + offset
        self.clkb_stopped = set(clkb_stopped)  # cycles without a CLKB edge
        self.ops = []                          # (port, cycle, op, row, word)
        self.sleep = []                        # (cycle whose edge launches it, level)
        self.rst_release_ns = 5.0
        self.rst_pulses = []                    # (t_low_ns, t_high_ns): RST_N pulsed low later
        self.sleep_initial = 0                  # SLEEP's level at the start

    def edge(self, port, k):
        t = PERIOD * (k + 1)
        return t + (self.clkb_offsets[k % len(self.clkb_offsets)] if port == "B" else 0.0)

    def write(self, port, k, row, word):
        self.ops.append((port, k, "w", row, word))

    def read(self, port, k, row, check=True):
        self.ops.append((port, k, "r" if check else "r-", row, None))


def pwl(name, changes, initial, shift=None):
    """changes: [(t_ns, level)] in time order; 100 ps edges; returns a PWL source line. With shift
    (a .param name), every time but the first is written as an expression t + shift."""
    last = {}
    for t, v in changes:            # several changes at one instant: the last one stands
        last[round(t, 6)] = v
    pts = [(0.0, initial)]
    level = initial
    for t, v in sorted(last.items()):
        if v == level:
            continue
        pts.append((t, level))
        pts.append((t + EDGE, v))
        level = v
    def when(t):
        return f"{t:.4f}n" if shift is None or t == 0.0 else f"{{{t:.4f}e-9+{shift}}}"
    items = [f"{when(t)} {'{vdd}' if v else '0'}" for t, v in pts]
    rows = [" ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    return f"V{name} {name}_SRC 0 PWL(\n+ " + "\n+ ".join(rows) + ")"


def expected_reads(prog, mem):
    """Runs the program over a model of the memory; returns strobes (t_ns, port, word, label).
    Writes take effect at their edge, in edge order; a read of a row that the other port writes at
    the same cycle is undefined and carries check=False ('r-')."""
    events = sorted(prog.ops, key=lambda o: (prog.edge(o[0], o[1]), o[2] != "w"))
    strobes = []
    for port, k, op, row, word in events:
        if op == "w":
            mem[row] = word
        elif op == "r":
            strobes.append((prog.edge(port, k) + STROBE, port, mem[row], f"{port}{k}r{row}"))
    return strobes


def sources(prog, shift_b=None):
    """PWL sources and buffers for every input. With shift_b (a .param name), port B's clock and
    inputs are all moved by that parameter, so one deck can step CLKB's phase by alterparam."""
    lines = []
    sig = {}

    def put(name, t, v):
        sig.setdefault(name, []).append((t, v))

    # clocks
    for port in "AB":
        for k in range(prog.cycles):
            if port == "B" and k in prog.clkb_stopped:
                continue
            t = prog.edge(port, k)
            put(f"CLK{port}", t, 1)
            put(f"CLK{port}", t + PERIOD / 2, 0)
    # accesses: launched at the previous edge of the same port + LAUNCH, held one cycle
    for port, k, op, row, word in prog.ops:
        t0 = prog.edge(port, k - 1) + LAUNCH
        t1 = prog.edge(port, k) + LAUNCH
        put(f"CS{port}", t0, 1)
        put(f"CS{port}", t1, 0)
        if op == "w":
            put(f"WE{port}", t0, 1)
            put(f"WE{port}", t1, 0)
        for i in range(4):
            put(f"ADDR{port}{i}", t0, (row >> i) & 1)
        if op == "w":
            for i in range(N):
                put(f"DIN{port}{i}", t0, (word >> i) & 1)
    for k, level in prog.sleep:
        put("SLEEP", prog.edge("A", k) + LAUNCH, level)
    put("RST_N", prog.rst_release_ns, 1)
    for t_low, t_high in prog.rst_pulses:
        put("RST_N", t_low, 0)
        put("RST_N", t_high, 1)
    names = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB", "SLEEP", "RST_N"]
             + [f"ADDR{p}{i}" for p in "AB" for i in range(4)]
             + [f"DIN{p}{i}" for p in "AB" for i in range(N)])
    for name in names:
        ch = sorted(sig.get(name, []), key=lambda c: c[0])
        port_b = name in ("CLKB", "CSB", "WEB") or name.startswith(("ADDRB", "DINB"))
        initial = prog.sleep_initial if name == "SLEEP" else 0
        lines.append(pwl(name, ch, initial, shift_b if port_b else None))
        buf = "buf_4" if name.startswith("CLK") else "buf_2"
        lines.append(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__{buf}")
    return lines


def cell_ic(mem, vdd_expr="{vdd}", high_only=False, top="xdut", low_expr="0"):
    """.ic of the stored pattern: bit c of word r in column c, row r (Q high for a 1). With
    high_only, only each cell's high node is set: its low node then settles at VGND through its own
    pull-down, so that an operating point leaves VGND free to find the clamp's equilibrium. low_expr
    is the low node's start (VGND's, in retention)."""
    out = []
    for r in range(N):
        for c in range(N):
            b = (mem[r] >> c) & 1
            hi, lo = ("q", "qb") if b else ("qb", "q")
            node = f"{top}.xcol{c}.xr{r}"
            if high_only:
                out.append(f".ic v({node}.{hi})={vdd_expr}")
            else:
                out.append(f".ic v({node}.{hi})={vdd_expr} v({node}.{lo})={low_expr}")
    return out


def write_strobes(path, strobes, header):
    with open(path, "w") as f:
        f.write(f"# {header}\n# t_ns port word_hex label\n")
        for t, port, word, label in strobes:
            f.write(f"{t:.3f} {port} {word:04x} {label}\n")
