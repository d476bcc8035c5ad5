#!/usr/bin/env python3
"""Type the synthesised capcode netlist (yosys write_verilog -noattr) out as an ngspice subcircuit.

    python3 synth/netlist2spice.py build/capcode/capcode_syn.v build/capcode/capcode.spice

The subcircuit is `capcode` with the ports, in this order (cells/maulden.spice instantiates it so)
    band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 pd ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
    n8 n7 n6 n5 n4 n3 n2 n1 n0 p d5 d4 d3 d2 d1 d0 vddd vss
(inputs band, trim, pd, ofs; outputs n, p, d; Maulden architecture, "capcode" and "Modes").
Each kit cell instance takes the port order of the cell's .subckt line in the kit's standard-cell SPICE
library ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, read at run time), with
VDD -> vddd and VSS -> vss. Nets are renamed to plain names (letters, digits, underscore). The output
includes nothing: the standard-cell SPICE library and the models come from whoever instantiates it.
Any construct this script does not know (a constant, a concatenation, a port-to-port alias, a cell or pin
not in the kit library) stops it with an error. Standard library only.
"""

import os
import re
import sys

TOP = "capcode"
# (name, msb, lsb, direction) in subcircuit order; msb None for a one-bit port (typed out as its name)
PORT_DECL = [("band", 1, 0, "input"), ("trim", 5, 0, "input"), ("pd", None, None, "input"),
             ("ofs", 5, 0, "input"), ("n", 8, 0, "output"), ("p", None, None, "output"),
             ("d", 5, 0, "output")]
# every port bit: (netlist key, SPICE name, direction), such as ("trim[5]", "trim5", "input") or
# ("pd", "pd", "input")
PORTS = [(f"{name}[{k}]", f"{name}{k}", kind) if msb is not None else (name, name, kind)
         for name, msb, lsb, kind in PORT_DECL
         for k in (range(msb, lsb - 1, -1) if msb is not None else [None])]
SUPPLY = {"VDD": "vddd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def die(msg):
    sys.stderr.write(f"netlist2spice: error: {msg}\n")
    sys.exit(1)


def kit_ports(path):
    """Cell name -> list of its SPICE port names, from the .subckt lines (continuation lines joined)."""
    cells = {}
    with open(path) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            cells[tok[1]] = [t for t in tok[2:] if "=" not in t]
    if not cells:
        die(f"no .subckt line in {path}")
    return cells


NET = r"(\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)(\s*\[\s*\d+\s*\])?"


def net_key(ident, index):
    ident = ident.strip()
    if index:
        return f"{ident}[{int(index.strip()[1:-1])}]"
    return ident


def parse(path):
    with open(path) as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+(\S+?)\s*\(", text)
    if not m or m.group(1) != TOP:
        die(f"{path}: module {TOP} not found")
    body = text[m.end():]
    end = body.find("endmodule")
    if end < 0:
        die(f"{path}: no endmodule")
    body = body[body.find(";") + 1:end]
    decl = {}        # name -> (kind, msb, lsb)
    cells = []       # (type, name, {pin: net})
    assigns = []     # (lhs, rhs)
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        md = re.fullmatch(r"(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\\\S+|\S+)", s)
        if md:
            kind, _, msb, lsb, name = md.groups()
            if kind == "inout":
                die(f"inout port {name} not expected")
            if name in decl and decl[name][0] in ("input", "output"):
                continue   # the wire line that follows a port declaration
            decl[name] = (kind, int(msb) if msb else None, int(lsb) if lsb else None)
            continue
        ma = re.fullmatch(r"assign\s+" + NET + r"\s*=\s*" + NET + r"\s*", s + " ")
        if s.startswith("assign"):
            if not ma:
                die(f"assign not understood (constant or concatenation?): {s}")
            assigns.append((net_key(ma.group(1), ma.group(2)), net_key(ma.group(3), ma.group(4))))
            continue
        mc = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", s)
        if not mc:
            die(f"statement not understood: {s}")
        ctype, cname, conns = mc.groups()
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", conns):
            pin, expr = pm.group(1), pm.group(2).strip() + " "
            mn = re.fullmatch(NET + r"\s*", expr)
            if not mn:
                die(f"{cname}: pin {pin} connection not understood (constant or concatenation?): {expr.strip()}")
            pins[pin] = net_key(mn.group(1), mn.group(2))
        if re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", conns).replace(",", "").strip():
            die(f"{cname}: positional or unknown connections: {conns}")
        cells.append((ctype, cname, pins))
    return decl, cells, assigns


def main(argv):
    if len(argv) != 3:
        die("usage: netlist2spice.py NETLIST.v OUT.spice")
    src, dst = argv[1], argv[2]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        die("PDK_ROOT is not set")
    kit = kit_ports(os.path.join(pdk, KIT_SPICE))
    decl, cells, assigns = parse(src)

    # ports: declared as expected
    want = {name: (kind, msb, lsb) for name, msb, lsb, kind in PORT_DECL}
    for name, expected in want.items():
        if decl.get(name) != expected:
            kind, msb, lsb = expected
            shape = f"[{msb}:{lsb}]" if msb is not None else "(one bit)"
            die(f"port {name} declared as {decl.get(name)}, expected {kind} {shape}")
    extra = [k for k, v in decl.items() if v[0] in ("input", "output") and k not in want]
    if extra:
        die(f"unexpected ports {extra}")
    port_keys = {key: spice for key, spice, _ in PORTS}

    # assigns join nets (union-find); a set may hold at most one port bit
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b in assigns:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in port_keys and rb in port_keys:
            die(f"ports {a} and {b} are joined by an assign (insert a buffer in synthesis)")
        if rb in port_keys:
            ra, rb = rb, ra
        parent[rb] = ra

    # plain names: ports keep theirs, other nets become letters, digits and underscores, made unique
    names = {}
    used = {"vddd", "vss", "0", "gnd"} | set(port_keys.values())

    def plain(key):
        root = find(key)
        if root in names:
            return names[root]
        if root in port_keys:
            names[root] = port_keys[root]
            return names[root]
        base = "net_" + re.sub(r"[^A-Za-z0-9_]", "_", root.lstrip("\\")).strip("_")
        cand, k = base, 1
        while cand.lower() in used:
            cand, k = f"{base}_{k}", k + 1
        used.add(cand.lower())
        names[root] = cand
        return cand

    lines = [
        "* capcode: code logic of Maulden as kit standard cells (band, trim -> group selects n;"
        " pd -> p; ofs -> d).",
        f"* Generated by synth/netlist2spice.py from {os.path.relpath(src)} (yosys, synth/capcode.tcl);"
        " do not edit by hand.",
        f"* Cell port orders read from $PDK_ROOT/{KIT_SPICE}; VDD -> vddd, VSS -> vss.",
        "* Includes nothing: the kit's standard-cell SPICE library and models are supplied by the caller.",
        "",
        ".subckt capcode " + " ".join(spice for _, spice, _ in PORTS) + " vddd vss",
    ]
    driven = set()
    inst_names = set()
    for ctype, cname, pins in cells:
        if ctype not in kit:
            die(f"cell {ctype} ({cname}) is not in the kit SPICE library")
        order = kit[ctype]
        missing = [p for p in order if p not in SUPPLY and p not in pins]
        unknown = [p for p in pins if p not in order]
        if missing or unknown:
            die(f"{cname} ({ctype}): pins missing {missing}, not in the kit cell {unknown}")
        nets = []
        for p in order:
            nets.append(SUPPLY[p] if p in SUPPLY else plain(pins[p]))
        driven.add(plain(pins[order[0]]))   # the kit cells list their output first
        iname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", cname.lstrip("\\"))
        while iname.lower() in inst_names:
            iname += "_"
        inst_names.add(iname.lower())
        lines.append(f"{iname} {' '.join(nets)} {ctype}")
    for _, spice, kind in PORTS:
        if kind == "output" and spice not in driven:
            die(f"output {spice} is driven by no cell")
    lines += [".ends capcode", ""]
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    with open(dst, "w", newline="\n") as f:
        f.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
