"""Block runs of the error model"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N = 16
PORTS = "AB"
LINES = {"A": ("BLA", "BLBA"), "B": ("BLB", "BLBB")}
BIAS = 0.1                  # V below the supply: a falling line halfway through its split
FREQ = 1e7                  # Hz, capacitance by the ac current
STD_CELLS = ("buf_2", "buf_4", "buf_8", "lpflow_inputiso0p_1")
OFFSET_SPAN = 0.03          # V, the bisection starts from +-30 mV
OFFSET_STEPS = 11
NOISE_DRAIN_DROP = 0.2      # V below the supply on the pair's drains
NOISE_BANDWIDTH = 5e9       # Hz, 1 / (2 x 100 ps of integration)


class RunError(RuntimeError):
    pass


def run_ngspice(deck_path, log_path):
    """Runs one deck in batch mode; a non-zero exit or an ngspice error is a failed run."""
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path], cwd=os.path.dirname(deck_path),
                              stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    text = open(log_path).read()
    if proc.returncode != 0 or re.search(r"^\s*Error|fatal|aborted|Timestep too small", text,
                                         re.MULTILINE | re.IGNORECASE):
        raise RunError(f"{os.path.basename(deck_path)} failed (exit {proc.returncode}); see {log_path}")
    return text


def std_cells(workdir):
    """Copies the kit's subcircuits that the decks use into the run folder."""
    src = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    keep, out = False, []
    for line in open(src):
        head = line.split()
        if head[:1] == [".subckt"]:
            keep = head[1] in {f"sky130_fd_sc_hd__{c}" for c in STD_CELLS}
        if keep:
            out.append(line)
        if head[:1] == [".ends"]:
            keep = False
    if not out:
        raise RunError(f"no standard cells found in {src}")
    path = os.path.join(workdir, "std_cells.sp")
    with open(path, "w") as f:
        f.writelines(out)
    return path


def net_caps(netlist):
    """Extracted capacitance to every other node, by net, from the slice's netlist."""
    caps = {}
    for line in open(netlist):
        w = line.split()
        if len(w) >= 4 and w[0][:1] in "Cc" and not w[0].startswith("*"):
            try:
                value = float(w[3])
            except ValueError:
                raise RunError(f"capacitor line not understood: {line.strip()}")
            for net in w[1:3]:
                caps[net] = caps.get(net, 0.0) + value
    if not caps:
        raise RunError(f"no capacitors in {netlist}")
    return caps


def slice_pins(wl, bl, sae="VSS", foot="VDD"):
    """Instance pins of dpram_slice with wordlines by name and bitlines given."""
    pins = [wl.get(f"WLA{r}", "VSS") for r in range(N)] + [wl.get(f"WLB{r}", "VSS") for r in range(N)]
    pins += [bl[n] for n in ("BLA", "BLBA", "BLB", "BLBB")]
    pins += [sae, sae, "QA", "QAB", "QB", "QBB", foot, "VDD", "VDD", "VGND", "VSS"]
    return " ".join(pins)


def cell_deck(header, vdd):
    """Cell read current against wordline voltage, both ports' wordlines of the row together: one
    cell holding a 0 and one holding a 1, on the column's footer, the falling lines held at the
    bias and the others at the supply."""
    d = ["* error model cell run", f".include {header}", f".include {ROOT}/cells/bitcell.sp",
         f".include {ROOT}/cells/footer_seg.sp", "",
         "* supplies", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0", f"VFOOT FOOT_EN 0 {vdd}", ""]
    for bit in (0, 1):
        lines = [f"{n}{bit}" for n in ("BLA", "BLBA", "BLB", "BLBB")]
        fall = [f"{LINES[p][bit]}{bit}" for p in PORTS]
        d += [f"* cell holding {bit}, its wordlines and bitlines", f"VW{bit} W{bit} 0 0"]
        d += [f"V{n} {n} 0 {vdd - BIAS if n in fall else vdd:.4f}" for n in lines]
        d += [f"X{bit} {' '.join(lines)} W{bit} W{bit} VDD VGND VSS bitcell", ""]
    d += ["* column footer", "XFOOT VGND FOOT_EN VSS footer_seg", "",
          f".nodeset v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0", "",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for bit in (0, 1):
        fall = [f"{LINES[p][bit]}{bit}".lower() for p in PORTS]
        d += [f"dc VW{bit} 0 {vdd} 0.01", f"wrdata cell_bit{bit}.txt " + " ".join(f"i(v{n})" for n in fall)]
    d += [".endc", ".end", ""]
    return "\n".join(d)


def column_bitline_caps():
    """The column's own capacitors on its bitlines (benches/sliceread_dut.sp), on the slice's nets."""
    out = []
    for line in open(os.path.join(ROOT, "benches/sliceread_dut.sp")):
        w = line.split()
        if len(w) >= 4 and w[0][:1] in "Cc" and any(n in ("BLA0", "BLBA0", "BLB0", "BLBB0") for n in w[1:3]):
            nets = [n[:-1] if n in ("BLA0", "BLBA0", "BLB0", "BLBB0") else n for n in w[1:3]]
            out.append(f"{w[0]} {nets[0]} {nets[1]} {w[3]}")
    return out


def bitline_deck(header, netlist, vdd):
    """Capacitance of every bitline pair by the ac currents into its lines: the extracted slice with
    its column's precharge, write drivers (off) and capacitors, every wordline low, the lines biased
    as in the cell run for each stored bit."""
    bl = {n: n for n in ("BLA", "BLBA", "BLB", "BLBB")}
    d = ["* error model bitline run", f".include {header}", f".include {netlist}",
         f".include {ROOT}/cells/precharge.sp", f".include {ROOT}/cells/write_driver.sp", "",
         "* supplies", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0", "", "* bitlines"]
    d += [f"V{n} {n} 0 {vdd} ac 0" for n in bl]
    d += ["", "* slice, its column's precharge (off) and write drivers (off)",
          f"XS {slice_pins({}, bl)} dpram_slice"]
    for p in PORTS:
        t, c = LINES[p]
        d += [f"XPRE{p} {t} {c} VDD VDD precharge", f"XWD{p} {t} {c} VSS VSS VDD VSS write_driver"]
    d += column_bitline_caps()
    d += ["", ".control", "set num_threads=1"]
    for bit in (0, 1):
        fall = [LINES[p][bit] for p in PORTS]
        d += [f"* bit {bit}: the falling lines at the bias"]
        d += [f"alter @v{n.lower()}[dc]={vdd - BIAS if n in fall else vdd:.4f}" for n in bl]
        for n in bl:
            d += [f"alter @v{n.lower()}[acmag]=1", f"ac lin 1 {FREQ:g} {FREQ:g}"]
            d += [f"let c_{o.lower()} = imag(i(v{o.lower()}))/(2*pi*{FREQ:g})" for o in bl]
            d += ["echo " + " ".join(f"cap_b{bit}_{n.lower()}_{o.lower()}=$&c_{o.lower()}" for o in bl)]
            d += [f"alter @v{n.lower()}[acmag]=0"]
    d += [".endc", ".end", ""]
    return "\n".join(d)


def parse_cell(workdir):
    """Read current tables: V_WL and each port's current, for each stored bit."""
    cells = {}
    for bit in (0, 1):
        rows = read_table(os.path.join(workdir, f"cell_bit{bit}.txt"), 3)
        cells[bit] = {"vwl": [r[0] for r in rows], "A": [-r[1] for r in rows], "B": [-r[2] for r in rows]}
    return cells


def parse_caps(log_text):
    """Capacitance matrices of the pairs, keyed b<bit>_<driven line>_<line read>."""
    caps = {key: float(value) for key, value in re.findall(r"cap_(b\d_\w+?_\w+)=(\S+)", log_text)}
    if len(caps) != 32:
        raise RunError(f"bitline run printed {len(caps)} of 32 capacitances")
    return caps


def read_table(path, ncols):
    """A wrdata table with a header line: rows of ncols floats."""
    if not os.path.exists(path):
        raise RunError(f"{path} was not written")
    rows = []
    with open(path) as f:
        next(f, None)
        for line in f:
            w = line.split()
            if not w:
                continue
            try:
                vals = [float(x) for x in w]
            except ValueError:
                raise RunError(f"{path}: line not understood: {line.strip()}")
            if len(vals) != ncols:
                raise RunError(f"{path}: {len(vals)} columns, not {ncols}")
            rows.append(vals)
    if len(rows) < 3:
        raise RunError(f"{path}: too few rows")
    return rows


def column_lines(load_cell):
    """The column from benches/sliceread_dut.sp, its slice replaced by load_cell when given."""
    text = open(os.path.join(ROOT, "benches/sliceread_dut.sp")).read()
    if load_cell:
        text, n = re.subn(r"^(XCOL0 .*) dpram_slice$", r"\1 " + load_cell, text, flags=re.MULTILINE)
        if n != 1:
            raise RunError("the column's slice instance was not found in benches/sliceread_dut.sp")
    return text


def slice_loads(caps):
    """The slice's loads on the periphery without its cells: access gates and extracted wiring on
    each wordline, one sense amplifier and its wiring on each SAE, the footer."""
    pins = ([f"WLA{r}" for r in range(N)] + [f"WLB{r}" for r in range(N)]
            + ["BLA", "BLBA", "BLB", "BLBB", "SAEA", "SAEB", "QA", "QAB", "QB", "QBB",
               "FOOT_EN", "VDD", "VVDD", "VGND", "VSS"])
    d = [".subckt slice_loads " + " ".join(pins)]
    acc = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    for wl in pins[:2 * N]:
        line = "BLA" if wl.startswith("WLA") else "BLB"
        d += [f"XG{wl}L {line} {wl} VGND VSS {acc}", f"XG{wl}H {line} {wl} VDD VSS {acc}",
              f"C{wl} {wl} VSS {caps.get(wl, 0.0):.4e}"]
    for n in ("BLA", "BLBA", "BLB", "BLBB"):
        d += [f"C{n} {n} VSS {caps[n]:.4e}"]
    d += ["XSAA VDD VDD SAEA QA QAB VVDD VSS sense_amp", f"CSAEA SAEA VSS {caps['SAEA']:.4e}",
          "XSAB VDD VDD SAEB QB QBB VVDD VSS sense_amp", f"CSAEB SAEB VSS {caps['SAEB']:.4e}",
          "XFOOT VGND FOOT_EN VSS footer_seg", ".ends slice_loads"]
    return "\n".join(d)


def column_deck(header, netlist, stdcells, vdd, caps=None):
    """The column under the error model's stimulus: with caps, its slice is slice_loads (the timer
    run); without, the extracted slice (the transient that the model is compared with)."""
    timer = caps is not None
    d = ["* error model " + ("timer run" if timer else "transient on the extracted slice"),
         f".include {header}", f".include {stdcells}"]
    if timer:
        d += [f".include {ROOT}/cells/sense_amp.sp", f".include {ROOT}/cells/footer_seg.sp"]
    else:
        d += [f".include {netlist}"]
    for c in ("port_ctrl", "decoder", "timer", "precharge", "write_driver", "dout_latch", "header"):
        d += [f".include {ROOT}/cells/{c}.sp"]
    d += [column_lines("slice_loads" if timer else None)]
    if timer:
        d += [slice_loads(caps)]
    d += ["", "* supplies", f"VVDD VDD 0 {vdd}", f"VVDDT VDDT 0 {vdd}", "VVSS VSS 0 0",
          "", "* stimulus", f".include {ROOT}/benches/model_stim.sp", "",
          "* column under test",
          "XDUT CLKA CLKB CSA CSB WEA WEB ADDRA0 ADDRA1 ADDRA2 ADDRA3 ADDRB0 ADDRB1 ADDRB2 ADDRB3",
          "+ DINA0 DINB0 AWAKE_LO AWAKE_LO AWAKE_HI ISO_A ISO_B AWAKE_LO AWAKE_LO AWAKE_HI AWAKE_HI",
          "+ DOUTA DOUTB BLA BLBA BLB BLBB SAEA SAEB VDD VSS dpram_column", "",
          "* output loads",
          "XLDA DOUTA VSS VSS VDDT VDDT LDA sky130_fd_sc_hd__buf_2", "CLDA DOUTA VSS 10f",
          "XLDB DOUTB VSS VSS VDDT VDDT LDB sky130_fd_sc_hd__buf_2", "CLDB DOUTB VSS 10f", ""]
    wls = [f"v(xdut.wl{p.lower()}{r})" for p in PORTS for r in (1, 6, 9, 14)]
    if timer:
        d += [".save v(saea) v(saeb) " + " ".join(wls), ".option klu trtol=1", ".control", "set num_threads=1",
              f"tran 1n {stop_ns()}n uic", "set wr_singlescale", "set wr_vecnames",
              "wrdata timer.txt v(saea) v(saeb) " + " ".join(wls), ".endc"]
    else:
        d += [".save v(vdd) v(douta) v(doutb) v(saea) v(saeb) v(bla) v(blba) v(blb) v(blbb)",
              ".option klu trtol=1", ".control", "set num_threads=1", f"tran 1n {stop_ns()}n uic", ".endc",
              f".include {ROOT}/benches/model_reads.sp", f".include {ROOT}/benches/sliceread_check.sp"]
    d += [".end", ""]
    return "\n".join(d)


def stop_ns():
    """End of the model's stimulus, as its generator states it."""
    m = re.search(r"the deck stops at (\d+) ns", open(os.path.join(ROOT, "benches/model_stim.sp")).read())
    if not m:
        raise RunError("benches/model_stim.sp does not state where the deck stops")
    return int(m.group(1))


def read_list():
    """Port, edge (s) and bit of each read of the model's stimulus."""
    text = open(os.path.join(ROOT, "benches/model_reads.sp")).read()
    cols = {}
    for name in ("read_port", "read_edge", "read_bit"):
        m = re.search(rf"compose {name} values (.*)", text)
        if not m:
            raise RunError(f"benches/model_reads.sp has no {name}")
        cols[name] = [float(x) for x in m.group(1).split()]
    if len({len(v) for v in cols.values()}) != 1:
        raise RunError("benches/model_reads.sp: its columns differ in length")
    return [("AB"[int(p)], e, int(b)) for p, e, b in zip(cols["read_port"], cols["read_edge"], cols["read_bit"])]


def parse_transient(log_text, reads=None):
    """Split at SAE of each read, toward its stored bit, from the slice read check's lines."""
    reads = read_list() if reads is None else reads
    found = re.findall(r"sliceread: read (\d+) on dout([ab]), edge \S+ s: DOUT \S+ V, split (\S+) mV", log_text)
    if len(found) != len(reads):
        raise RunError(f"transient gave {len(found)} splits for {len(reads)} reads")
    out = []
    for i, port, split in found:
        p, edge, bit = reads[int(i)]
        if p != port.upper():
            raise RunError(f"read {i}: port {port} in the log, {p} in the read list")
        out.append((p, bit, float(split) * 1e-3))
    errors = re.search(r"^bit_errors = (\S+)", log_text, re.MULTILINE)
    if not errors:
        raise RunError("transient printed no bit_errors")
    return out, float(errors.group(1))


def noise_deck(header, vdd, vcm):
    """Input-referred noise of the sense amplifier's input pair and tail as they start to integrate
    (SAE high, drains near the supply), from .noise: an estimate for a clocked circuit. The pair's
    devices are those of cells/sense_amp.sp; their drain currents are read as voltages."""
    devices = [l for l in open(os.path.join(ROOT, "cells/sense_amp.sp"))
               if l.split()[:1] and l.split()[0] in ("XMT", "XM1L", "XM2L", "XM2R", "XM1R")]
    if len(devices) != 5:
        raise RunError("cells/sense_amp.sp: its tail and four input fingers were not found")
    d = ["* error model sense amplifier noise", f".include {header}", "",
         "* supplies", f"VVDD VVDD 0 {vdd}", "VSS VSS 0 0", f"VSAE SAE 0 {vdd}", "",
         "* inputs at the firing common mode", f"VINP INP 0 dc {vcm:.4f} ac 1", f"VINN INN 0 dc {vcm:.4f}", "",
         "* input pair and tail", *[l.split("$")[0].rstrip() for l in devices], "",
         "* drains held where integration starts, their currents read as voltages",
         f"VDP VVDD DP {NOISE_DRAIN_DROP}", f"VDN VVDD DN {NOISE_DRAIN_DROP}", "HDP ODP 0 VDP 1", "HDN ODN 0 VDN 1", "",
         ".control", "set num_threads=1", "op",
         f"noise v(odp, odn) VINP dec 20 1meg {NOISE_BANDWIDTH:g}", "setplot noise2",
         "echo noise_in_total=$&inoise_total", ".endc", ".end", ""]
    return "\n".join(d)


def parse_noise(log_text):
    m = re.search(r"noise_in_total=(\S+)", log_text)
    if not m:
        raise RunError("noise run printed no inoise_total")
    value = float(m.group(1))
    if not value > 0:
        raise RunError(f"noise run gave {value} V rms")
    return value


def mismatch_header(header, workdir, seed):
    """The corner's header with the kit's mismatch on and its own seed."""
    text = open(header).read()
    text, n1 = re.subn(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, n2 = re.subn(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.MULTILINE)
    if n1 != 1 or n2 != 1:
        raise RunError(f"{header}: its mismatch switch or seed line was not found")
    path = os.path.join(workdir, f"header_seed{seed}.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def offset_deck(header, stdcells, vdd, vcm):
    """One sample's input offset: the input difference at which the decision flips, by bisection of
    single SAE firings from reset. The inputs and loads are the column's (doc/error-model.md)."""
    d = ["* error model sense amplifier offset sample", f".include {header}", f".include {stdcells}",
         f".include {ROOT}/cells/sense_amp.sp", f".include {ROOT}/cells/dout_latch.sp",
         f".param vd=0", "", "* supplies", f"VDD VDD 0 {vdd}", f"VVDD VVDD 0 {vdd}", "VSS VSS 0 0", "",
         "* bitline-like inputs",
         f"VSP SP 0 {{{vcm:.4f}+vd/2}}", f"VSN SN 0 {{{vcm:.4f}-vd/2}}",
         "RSP SP INP 1k", "RSN SN INN 1k", "CBP INP VSS 30f", "CBN INN VSS 30f", "",
         "* SAE through the port's buffer",
         f"VSAE SAE_SRC 0 PWL(0 0 0.5n 0 0.6n {vdd})",
         "XBSAE SAE_SRC VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8", "CSAE SAE VSS 130f", "",
         "* sense amplifier and its latch", "XSA INP INN SAE OUT OUTB VVDD VSS sense_amp",
         "XDL OUT OUTB DOUT VVDD VSS dout_latch", "CDOUT DOUT VSS 20f", "",
         ".control", "set num_threads=1",
         "* bounds are shell variables, since each tran makes a new plot",
         f"set lo = {-OFFSET_SPAN}", f"set hi = {OFFSET_SPAN}"]
    for end in ("lo", "hi"):
        d += [f"alterparam vd=${end}", "reset", "tran 10p 2n",
              "let d = v(out)[length(v(out))-1] - v(outb)[length(v(out))-1]", f"echo offset_end_{end}=$&d"]
    d += [f"repeat {OFFSET_STEPS}", "  let mid = ($lo + $hi) / 2", "  set mid = \"$&mid\"",
          "  alterparam vd=$mid", "  reset", "  tran 10p 2n",
          "  let d = v(out)[length(v(out))-1] - v(outb)[length(v(out))-1]",
          "  if d > 0", "    set hi = \"$mid\"", "  else", "    set lo = \"$mid\"", "  end", "end",
         "let vos = ($lo + $hi) / 2", "echo offset_vos=$&vos", ".endc", ".end", ""]
    return "\n".join(d)


def parse_offset(log_text, vdd):
    ends = dict(re.findall(r"offset_end_(lo|hi)=(\S+)", log_text))
    m = re.search(r"offset_vos=(\S+)", log_text)
    if len(ends) != 2 or not m:
        raise RunError("offset run printed no decision or no offset")
    if not (float(ends["lo"]) < -0.5 * vdd and float(ends["hi"]) > 0.5 * vdd):
        raise RunError(f"offset outside +-{OFFSET_SPAN * 1e3:.0f} mV, or no full decision: {ends}")
    return float(m.group(1))
