#!/usr/bin/env python3
"""Yosys netlist to SPICE on the SG13G2 standard cells."""

import argparse
import json
import re
import sys

POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
RAILS = ("vdd", "vss")
CONST_NETS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    """A netlist that cannot be written correctly."""


def read_kit_pins(path):
    """Map each cell of a SPICE library to its pin list, in .subckt order."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read kit SPICE file {path}: {e}")
    # Join continuation lines before reading .subckt headers.
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            # Parameters (name=value) follow the pins; keep pins only.
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in kit SPICE file {path}")
    return pins


def spice_name(name):
    """A SPICE-safe node or instance name from a Yosys name."""
    name = name.lstrip("\\$")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name or "n"


def read_module(path, top):
    try:
        with open(path) as f:
            design = json.load(f)
    except OSError as e:
        raise NetlistError(f"cannot read Yosys JSON {path}: {e}")
    except json.JSONDecodeError as e:
        raise NetlistError(f"{path} is not valid JSON: {e}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path}: no module '{top}' in the Yosys JSON")
    mod = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(mod.get(key), dict):
            raise NetlistError(f"{path}: module '{top}' has no '{key}'")
    return design.get("creator", "Yosys"), mod


def bit_index(port, i):
    """HDL index of the i-th bit (LSB first) of a Yosys wire or port."""
    width = len(port["bits"])
    offset = port.get("offset", 0)
    return offset + (width - 1 - i if port.get("upto", 0) else i)


def name_nets(mod):
    """Return (port names in order, {bit: net name}) for a Yosys module."""
    net = {}
    ports = list(RAILS)
    used = set(RAILS)
    for pname, port in mod["ports"].items():
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port '{pname}' has no bits")
        for i, b in enumerate(bits):
            name = spice_name(pname)
            if len(bits) > 1:
                name += str(bit_index(port, i))
            if not isinstance(b, int):
                raise NetlistError(
                    f"port '{pname}' bit {i} is the constant '{b}': cannot "
                    f"split it into a port of its own")
            if b in net:
                raise NetlistError(
                    f"port bits '{net[b]}' and '{name}' are one net: cannot "
                    f"split port '{pname}' into distinct SPICE ports")
            if name.lower() in used:
                raise NetlistError(
                    f"port '{pname}' splits into '{name}', which is already "
                    f"a port name")
            net[b] = name
            ports.append(name)
            used.add(name.lower())
    # Internal nets: public names; hidden (Yosys-made) ones become n<bit>.
    for wname, wire in mod.get("netnames", {}).items():
        if wire.get("hide_name", 0):
            continue
        bits = wire.get("bits", [])
        for i, b in enumerate(bits):
            if not isinstance(b, int) or b in net:
                continue
            name = spice_name(wname)
            if len(bits) > 1:
                name += "_" + str(bit_index(wire, i))
            base, k = name, 1
            while name.lower() in used:
                name = f"{base}_{k}"
                k += 1
            net[b] = name
            used.add(name.lower())
    return ports, net, used


def net_of(bit, net, used, where):
    if isinstance(bit, str):
        if bit in CONST_NETS:
            return CONST_NETS[bit]
        raise NetlistError(f"{where} is driven by the undefined bit '{bit}'")
    if bit not in net:  # a bit that no netname covers
        name, k = f"n{bit}", 1
        while name.lower() in used:
            name = f"n{bit}_{k}"
            k += 1
        net[bit] = name
        used.add(name.lower())
    return net[bit]


def instances(mod, kit, net, used):
    """Yield (instance name, cell type, [nets in kit pin order])."""
    inames = set()
    for cname, cell in mod["cells"].items():
        ctype = cell.get("type", "")
        if ctype not in kit:
            raise NetlistError(
                f"cell '{cname}' of type '{ctype}' is not in the kit SPICE file")
        conns = cell.get("connections", {})
        kit_pins = kit[ctype]
        for pin in conns:
            if pin not in kit_pins:
                raise NetlistError(
                    f"cell '{cname}' ({ctype}) connects pin '{pin}', which "
                    f"the kit's .subckt {ctype} {' '.join(kit_pins)} lacks")
        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS and pin not in conns:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in conns:
                raise NetlistError(
                    f"cell '{cname}' ({ctype}): pin '{pin}' is unconnected")
            bits = conns[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(
                    f"cell '{cname}' ({ctype}): pin '{pin}' has "
                    f"{len(bits) if isinstance(bits, list) else 'no'} bits, "
                    f"not one")
            nodes.append(net_of(bits[0], net, used, f"{cname}.{pin}"))
        if cell.get("hide_name", 0):
            iname = f"Xg{len(inames)}"
        else:
            iname = "X" + spice_name(cname)
        base, k = iname, 1
        while iname.lower() in inames:
            iname = f"{base}_{k}"
            k += 1
        inames.add(iname.lower())
        yield iname, ctype, nodes


def write_spice(json_path, kit_path, top, wire_cap="2f", ports_expected=None):
    """Return the SPICE text of module `top`."""
    kit = read_kit_pins(kit_path)
    creator, mod = read_module(json_path, top)
    ports, net, used = name_nets(mod)
    if ports_expected is not None and ports != list(ports_expected):
        raise NetlistError(
            f"ports are '{' '.join(ports)}', expected "
            f"'{' '.join(ports_expected)}'")
    insts = list(instances(mod, kit, net, used))
    if not insts:
        raise NetlistError(f"module '{top}' has no cells")
    loaded = []
    for _, _, nodes in insts:
        for n in nodes:
            if n not in RAILS and n not in loaded:
                loaded.append(n)
    for p in ports:
        if p not in RAILS and p not in loaded:
            loaded.append(p)
    lines = [
        f"* {top}: generated by rtl/netlist_spice.py from {json_path}",
        f"* ({creator}, mapped onto the kit's sg13g2 standard cells).",
        "* Do not edit: rebuilt from source by rtl/build.sh.",
        f"* Pin order of each instance from {kit_path.split('/')[-1]}.",
        f"* Wire load: an estimated {wire_cap}F cparasitic on every net.",
        "",
        f".subckt {top} {' '.join(ports)}",
    ]
    for iname, ctype, nodes in insts:
        lines.append(f"{iname} {' '.join(nodes)} {ctype}")
    lines.append("* estimated wire loads")
    for n in loaded:
        lines.append(f"XCW_{n} {n} vss cparasitic c={wire_cap}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def check_spice(spice_text, json_path, kit_path, top):
    """Check a written netlist against the JSON, pin by pin by name.

    Each kit-cell instance must list, in the kit's pin order, exactly the
    nets that the JSON connects to those pins. Returns the instance count.
    """
    kit = read_kit_pins(kit_path)
    _, mod = read_module(json_path, top)
    ports, net, used = name_nets(mod)
    want = {i: (t, n) for i, t, n in instances(mod, kit, net, used)}
    got, header = {}, None
    for line in spice_text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == top:
            header = w[2:]
        elif w[0].upper().startswith("X") and not w[0].startswith("XCW_"):
            got[w[0]] = (w[-1], w[1:-1])
    if header != ports:
        raise NetlistError(f"subckt ports {header} differ from {ports}")
    if set(got) != set(want):
        raise NetlistError(
            f"instances differ: missing {sorted(set(want) - set(got))}, "
            f"extra {sorted(set(got) - set(want))}")
    for iname, (ctype, nodes) in want.items():
        gtype, gnodes = got[iname]
        if gtype != ctype or gnodes != nodes:
            pins = kit[ctype]
            diff = [f"{p}: {g} (want {n})"
                    for p, g, n in zip(pins, gnodes, nodes) if g != n]
            raise NetlistError(
                f"{iname} ({gtype}): nets out of the kit's pin order "
                f"{' '.join(pins)}: {', '.join(diff) or 'count differs'}")
    return len(want)


USAGE = """\
Each instance lists its nets in the order of that cell's own .subckt line in
the kit file, which is read, never assumed: the Liberty (and Yosys) name the
pins, the SPICE line fixes their order. The subcircuit's ports are vdd vss,
then the module's ports in declaration order, a bus split into one port per
bit, lowest index first (s[5:0] gives s0 .. s5). The kit cells' VDD and VSS
pins go to vdd and vss, and a constant 0 or 1 goes to vss or vdd (synthesis
ties constants with the kit's tie cells, so normally none is left). Every net
but the rails gets an estimated wire load, XCW_<net> <net> vss cparasitic
c=<wire-cap>.

It fails (exit status 1 and a message) on a cell type missing from the kit
file, a kit pin left unconnected, a pin the kit cell does not have, an
undefined (x or z) bit, or a port it cannot split into distinct nets.

example:
  python3 rtl/netlist_spice.py --json build/seq/seq.json --top seq \\
      --kit $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \\
      --ports "vdd vss clk rst_n pd s0 s1 s2 s3 s4 s5 en" --out build/seq.spice
"""


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="netlist_spice.py",
        description="Write the JSON netlist that Yosys gives after mapping onto\n"
                    "the kit's Liberty cells as one SPICE subcircuit whose instances\n"
                    "call the kit's SPICE subcircuits (sg13g2_stdcell.spice).",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--json", required=True, help="Yosys JSON netlist, after mapping")
    ap.add_argument("--kit", required=True,
                    help="the kit's standard-cell SPICE, whose .subckt lines fix pin order")
    ap.add_argument("--top", required=True, help="module to write")
    ap.add_argument("--out", required=True, help="SPICE file to write")
    ap.add_argument("--ports",
                    help="expected port list, space separated; a mismatch is an error")
    ap.add_argument("--wire-cap", default="2f",
                    help="estimated wire load on every net but the rails (default 2f)")
    a = ap.parse_args(argv)
    try:
        text = write_spice(a.json, a.kit, a.top, a.wire_cap,
                           a.ports.split() if a.ports else None)
        n = check_spice(text, a.json, a.kit, a.top)
        with open(a.out, "w") as f:
            f.write(text)
    except NetlistError as e:
        print(f"netlist_spice: error: {e}", file=sys.stderr)
        return 1
    print(f"netlist_spice: wrote {a.out}: {n} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
