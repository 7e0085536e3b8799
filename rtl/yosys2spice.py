#!/usr/bin/env python3
"""Yosys netlist to SPICE subcircuit."""
import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
# physical-only cells
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|tap|diode)")


class NetlistError(Exception):
    pass


def kit_pin_orders(spice_text):
    """Map each .subckt name in the kit's SPICE to its pin list (continuation lines joined)."""
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError("no .subckt found in the kit SPICE")
    return pins


def spice_name(name):
    """A net name that SPICE reads as one token: Yosys escapes and bus brackets flattened."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def net_names(module):
    """Map every bit number to one name: port bits first, then public nets, then hidden ones."""
    names = {}
    ports = module.get("ports", {})

    # Compare names in lower case, because SPICE folds case (foot_en and FOOT_EN are one node).
    for pname, port in ports.items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {pname} bit {i} is the constant {bit}")
            nm = spice_name(pname) + (str(i) if len(bits) > 1 else "")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {nm} are the same net; "
                                   "give each output its own driver")
            if nm.lower() in (n.lower() for n in names.values()):
                raise NetlistError(f"port name {nm} differs from another only in case")
            names[bit] = nm

    # name the internal nets
    taken = {n.lower() for n in names.values()}
    items = sorted(module.get("netnames", {}).items(),
                   key=lambda kv: (kv[1].get("hide_name", 0), kv[0]))
    for nname, net in items:
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(nname) + (f"_{i}" if len(bits) > 1 else "")
            if net.get("hide_name", 0):
                base = "n" + base.lstrip("_")
            nm, k = base, 1
            while nm.lower() in taken or nm.lower() in ("vdd", "vss", "0", "gnd"):
                nm, k = f"{base}_{k}", k + 1
            names[bit] = nm
            taken.add(nm.lower())
    return names


def convert(netlist, kit_pins, top, ports):
    """Return the SPICE text of module `top` of a Yosys JSON netlist (a dict)."""
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    names = net_names(module)

    # check the requested ports
    module_ports = []
    for pname, port in module.get("ports", {}).items():
        n = len(port["bits"])
        module_ports += [spice_name(pname) + (str(i) if n > 1 else "") for i in range(n)]
    want = [p for p in ports if p not in ("VDD", "VSS")]
    if sorted(want) != sorted(module_ports) or len(set(want)) != len(want):
        raise NetlistError(f"--ports {want} do not match the module's ports {module_ports}")
    if "VDD" not in ports or "VSS" not in ports:
        raise NetlistError("--ports must name the rails VDD and VSS")

    # write each cell in the kit's pin order
    out = [f".subckt {top} {' '.join(ports)}"]
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    counts = {}
    for cname, cell in sorted(cells.items()):
        ctype = cell["type"]
        if not ctype.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {cname} is {ctype}, not a {CELL_PREFIX} cell")
        if PHYSICAL_ONLY.match(ctype):
            raise NetlistError(f"cell {cname} is the physical-only {ctype}")
        if ctype not in kit_pins:
            raise NetlistError(f"{ctype} is not in the kit SPICE")
        conns = cell.get("connections", {})
        nets = []
        for pin in kit_pins[ctype]:
            if pin in POWER:
                nets.append(POWER[pin])
                continue
            if pin not in conns:
                if cell.get("port_directions", {}).get(pin) == "output" or pin in ("HI", "LO"):
                    nets.append(f"nc_{spice_name(cname)}_{pin}")  # an unused output
                    continue
                raise NetlistError(f"cell {cname} ({ctype}) has pin {pin} unconnected")
            bits = conns[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cname} pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if bit in ("0", "1"):
                nets.append("VSS" if bit == "0" else "VDD")
            elif isinstance(bit, int):
                nets.append(names[bit])
            else:
                raise NetlistError(f"cell {cname} pin {pin} is driven by {bit!r}")
        extra = set(conns) - set(kit_pins[ctype])
        if extra:
            raise NetlistError(f"cell {cname} ({ctype}) has pins {sorted(extra)} the kit lacks")
        out.append(f"X{spice_name(cname)} {' '.join(nets)} {ctype}")
        short = ctype[len(CELL_PREFIX):]
        counts[short] = counts.get(short, 0) + 1
    out.append(f".ends {top}")

    summary = ", ".join(f"{n} {c}" for c, n in sorted(counts.items()))
    head = [f"* {top}: {len(cells)} sky130_fd_sc_hd cells ({summary})",
            "* Written by rtl/yosys2spice.py from the Yosys netlist; the kit cells are not included.",
            "* Cell pins in the kit's SPICE order; VPWR=VPB=VDD, VGND=VNB=VSS."]
    return "\n".join(head + out) + "\n", len(cells)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("kit_spice")
    ap.add_argument("top")
    ap.add_argument("out")
    ap.add_argument("--ports", nargs="+", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            netlist = json.load(f)
        with open(a.kit_spice) as f:
            kit = kit_pin_orders(f.read())
        text, n = convert(netlist, kit, a.top, a.ports)
    except (OSError, ValueError, KeyError, NetlistError) as e:
        print(f"yosys2spice: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    print(f"yosys2spice: {a.out}: {n} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
