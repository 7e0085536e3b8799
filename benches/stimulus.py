"""Cycle programs of the whole-macro benches."""

N = 16
PERIOD = 10.0     # ns, 100 MHz on both ports
LAUNCH = 0.3      # ns after the edge
EDGE = 0.1        # ns, input rise and fall
STROBE = 8.0      # ns after a read's clock edge

# A bench that times WE's fall at the pins drives its clocks through buf_2, as the hold bench does,
# and starts WE's fall earlier than LAUNCH by WE's buffer delay less the clock's at -20 C (inhold's
# calibration, ss_1v62_m20); at 27 and 70 C, where that skew is smaller, the deck delays WE's
# sources by WE_TD (periphery-16).
WE_FALL_LEAD = 0.048                               # ns
WE_TD = ((0.0, 0.028e-9), (50.0, 0.039e-9))        # (above this temperature in C, delay in s)


class ProgramError(ValueError):
    pass


class Program:
    def __init__(self, cycles, clkb_offsets, clkb_stopped=()):
        self.cycles = cycles
        self.clkb_offsets = clkb_offsets       # ns, CLKB edge less CLKA edge, by cycle modulo
        self.clkb_stopped = set(clkb_stopped)  # cycles without a CLKB edge
        self.ops = []                          # (port, cycle, op, row, word)
        self.sleep = []                        # (cycle whose edge launches it, level)
        self.rst_release_ns = 5.0
        self.rst_pulses = []                   # (t_low_ns, t_high_ns)
        self.sleep_initial = 0
        self.we_at_pins = False                # WE falls LAUNCH after its clock at the pins, clocks on buf_2

    def edge(self, port, k):
        t = PERIOD * (k + 1)
        return t + (self.clkb_offsets[k % len(self.clkb_offsets)] if port == "B" else 0.0)

    def write(self, port, k, row, word, ignored=False):
        # An ignored write is driven on the pins while READY is low and must change nothing.
        self.ops.append((port, k, "w-" if ignored else "w", row, word))

    def read(self, port, k, row, check=True):
        self.ops.append((port, k, "r" if check else "r-", row, None))


def pwl(name, changes, initial, shift=None, lead=None):
    """A PWL source from [(t_ns, level)]; with shift (a .param), every time but 0 is t + shift, and
    with lead ({level: ns}), a change to a level starts that much earlier."""
    # keep the last of several changes at one instant
    last = {}
    for t, v in changes:
        last[round(t, 6)] = v
    pts = [(0.0, initial)]
    level = initial
    for t, v in sorted(last.items()):
        if v == level:
            continue
        if lead:
            t = round(t - lead[v], 6)
        pts.append((t, level))
        pts.append((t + EDGE, v))
        level = v

    def when(t):
        return f"{t:.4f}n" if shift is None or t == 0.0 else f"{{{t:.4f}e-9+{shift}}}"

    items = [f"{when(t)} {'{vdd}' if v else '0'}" for t, v in pts]
    rows = [" ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    return f"V{name} {name}_SRC 0 PWL(\n+ " + "\n+ ".join(rows) + ")"


def we_delay_control():
    """.control lines that delay WE's sources by WE_TD at the run's temperature."""
    (warm, td_warm), (hot, td_hot) = WE_TD
    return [".control",
            "let we_td = 0",
            f"if $temp > {hot:g}",
            f"  let we_td = {td_hot:.4g}",
            "else",
            f"  if $temp > {warm:g}",
            f"    let we_td = {td_warm:.4g}",
            "  end",
            "end",
            "alter vwea td = $&we_td",
            "alter vweb td = $&we_td",
            ".endc"]


def check_program(prog):
    """Raises ProgramError for an access that the datasheet leaves undefined or the bench can't drive."""
    seen = {}
    for port, k, op, row, word in prog.ops:
        where = f"{port}{k}{op}{row}"
        if port not in ("A", "B") or op not in ("w", "w-", "r", "r-"):
            raise ProgramError(f"{where}: unknown port or operation")
        if not 0 <= k < prog.cycles or not 0 <= row < N:
            raise ProgramError(f"{where}: cycle or row out of range")
        if op.startswith("w") and not (isinstance(word, int) and 0 <= word < 1 << N):
            raise ProgramError(f"{where}: word {word!r} is not {N} bits")
        if port == "B" and k in prog.clkb_stopped:
            raise ProgramError(f"{where}: CLKB is stopped in cycle {k}")
        if (port, k) in seen:
            raise ProgramError(f"{where}: port {port} already has an access in cycle {k}")
        seen[(port, k)] = (op, row)
    for (port, k), (op, row) in seen.items():
        other = seen.get(("B" if port == "A" else "A", k))
        if other is None or other[1] != row:
            continue
        if op == "w" and other[0] == "w":
            raise ProgramError(f"{port}{k}: both ports write row {row} in one cycle")
        if op == "r" and other[0] == "w":
            raise ProgramError(f"{port}{k}r{row}: checked read of a row the other port writes")


def expected_reads(prog, mem):
    """Strobes (t_ns, port, word, label) of the checked reads, from a model of the memory."""
    check_program(prog)
    events = sorted(prog.ops, key=lambda o: (prog.edge(o[0], o[1]), not o[2].startswith("w")))
    strobes = []
    for port, k, op, row, word in events:
        if op == "w":
            mem[row] = word
        elif op == "r":
            strobes.append((prog.edge(port, k) + STROBE, port, mem[row], f"{port}{k}r{row}"))
    return strobes


def sources(prog, shift_b=None, pins=None):
    """PWL sources and input buffers; shift_b (a .param) moves port B's clock and inputs, and pins
    (names) keeps only those pins."""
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

    # accesses
    # Take them in edge order: a release and the next access's launch share an instant, and the
    # later entry must be the launch, or CS falls and the access is lost.
    for port, k, op, row, word in sorted(prog.ops, key=lambda o: prog.edge(o[0], o[1])):
        t0 = prog.edge(port, k - 1) + LAUNCH
        t1 = prog.edge(port, k) + LAUNCH
        put(f"CS{port}", t0, 1)
        put(f"CS{port}", t1, 0)
        if op.startswith("w"):
            put(f"WE{port}", t0, 1)
            put(f"WE{port}", t1, 0)
        for i in range(4):
            put(f"ADDR{port}{i}", t0, (row >> i) & 1)
        if op.startswith("w"):
            for i in range(N):
                put(f"DIN{port}{i}", t0, (word >> i) & 1)

    # sleep and reset
    for k, level in prog.sleep:
        put("SLEEP", prog.edge("A", k) + LAUNCH, level)
    put("RST_N", prog.rst_release_ns, 1)
    for t_low, t_high in prog.rst_pulses:
        put("RST_N", t_low, 0)
        put("RST_N", t_high, 1)

    # one source and buffer a pin
    names = (["CLKA", "CLKB", "CSA", "CSB", "WEA", "WEB", "SLEEP", "RST_N"]
             + [f"ADDR{p}{i}" for p in "AB" for i in range(4)]
             + [f"DIN{p}{i}" for p in "AB" for i in range(N)])
    for name in names if pins is None else [n for n in names if n in pins]:
        ch = sorted(sig.get(name, []), key=lambda c: c[0])
        port_b = name in ("CLKB", "CSB", "WEB") or name.startswith(("ADDRB", "DINB"))
        initial = prog.sleep_initial if name == "SLEEP" else 0
        lead = {0: WE_FALL_LEAD, 1: 0.0} if prog.we_at_pins and name in ("WEA", "WEB") else None
        lines.append(pwl(name, ch, initial, shift_b if port_b else None, lead))
        buf = "buf_4" if name.startswith("CLK") and not prog.we_at_pins else "buf_2"
        lines.append(f"XB{name} {name}_SRC VSS VSS VDDT VDDT {name} sky130_fd_sc_hd__{buf}")
    return lines


def cell_ic(mem, vdd_expr="{vdd}", high_only=False, top="xdut", low_expr="0"):
    """.ic of the stored words, bit c of word r in column c, row r (Q high for a 1)."""
    # With high_only the low node is left to settle at VGND, so an operating point can find the
    # clamp's equilibrium. The cell nodes are named as in the slice's extracted netlist (xr0_q),
    # which is flat, because signoff maps schematic names (xr0.q) only for a cell instanced in
    # the deck itself.
    out = []
    for r in range(N):
        for c in range(N):
            b = (mem[r] >> c) & 1
            hi, lo = ("q", "qb") if b else ("qb", "q")
            node = f"{top}.xcol{c}.xr{r}"
            if high_only:
                out.append(f".ic v({node}_{hi})={vdd_expr}")
            else:
                out.append(f".ic v({node}_{hi})={vdd_expr} v({node}_{lo})={low_expr}")
    return out


def write_strobes(path, strobes, header):
    with open(path, "w") as f:
        f.write(f"# {header}\n# t_ns port word_hex label\n")
        for t, port, word, label in strobes:
            f.write(f"{t:.3f} {port} {word:04x} {label}\n")
