"""Tests of synth/netlist2spice.py, which types the synthesised code logic out as the subcircuit capcode.

The port order is the one cells/maulden.spice instantiates; a netlist of buffers (one per output bit,
each from an input bit) stands in for yosys's output, and a two-line kit library stands in for the kit's
standard-cell SPICE (PDK_ROOT points at a folder of the test's own).  Known answer: the .subckt line.
An assign from an internal net to an output joins the two (the output keeps its name).  Refusals: a
port-to-port assign, an output driven by no cell, a port of the wrong shape.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "netlist2spice.py"

SUBCKT = (".subckt capcode band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 pd ofs5 ofs4 ofs3 ofs2 ofs1 ofs0"
          " n8 n7 n6 n5 n4 n3 n2 n1 n0 p d5 d4 d3 d2 d1 d0 vddd vss")

KIT = ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"


def netlist(skip=(), assign_p=False, pd_bus=False, via_wire=False):
    """A yosys-like netlist of capcode: n[k] from trim or band, p from pd, d[k] from ofs[k]."""
    decl = ["input [1:0] band;", "wire [1:0] band;", "input [5:0] trim;", "wire [5:0] trim;",
            "input [0:0] pd;" if pd_bus else "input pd;", "wire pd;", "input [5:0] ofs;", "wire [5:0] ofs;",
            "output [8:0] n;", "wire [8:0] n;", "output p;", "wire p;", "output [5:0] d;", "wire [5:0] d;"]
    ins = [f"trim[{k}]" for k in range(6)] + ["band[0]", "band[1]", "trim[0]"]
    cells = [(f"n[{k}]", ins[k]) for k in range(9)] + [(f"d[{k}]", f"ofs[{k}]") for k in range(6)]
    body = [f"  sg13g2_buf_1 _{i}_ (.A({a}), .X({x}));" for i, (x, a) in enumerate(cells) if x not in skip]
    body.append("  assign p = pd;" if assign_p else "  sg13g2_buf_1 _99_ (.A(pd), .X(p));")
    if via_wire:   # d[3] driven through an internal net, as yosys may write it
        decl.append("wire _07_;")
        body += ["  sg13g2_buf_1 _98_ (.A(ofs[3]), .X(_07_));", "  assign d[3] = _07_;"]
    return ("module capcode(band, trim, pd, ofs, n, p, d);\n" + "\n".join("  " + d for d in decl) + "\n"
            + "\n".join(body) + "\nendmodule\n")


def run(tmp_path, text):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    kit.mkdir(parents=True, exist_ok=True)
    (kit / "sg13g2_stdcell.spice").write_text(KIT)
    src, dst = tmp_path / "capcode_syn.v", tmp_path / "capcode.spice"
    src.write_text(text)
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "pdk")}
    done = subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True,
                          env=env)
    return done, (dst.read_text() if dst.is_file() else None)


def test_port_order(tmp_path):
    done, spice = run(tmp_path, netlist())
    assert done.returncode == 0, done.stderr
    lines = spice.splitlines()
    assert [l for l in lines if l.startswith(".subckt")] == [SUBCKT]
    assert "X_99_ p pd vddd vss sg13g2_buf_1" in lines
    assert "X_9_ d0 ofs0 vddd vss sg13g2_buf_1" in lines
    assert lines[-1] == ".ends capcode"


def test_assign_from_an_internal_net(tmp_path):
    done, spice = run(tmp_path, netlist(skip=("d[3]",), via_wire=True))
    assert done.returncode == 0, done.stderr
    lines = spice.splitlines()
    assert [l for l in lines if l.startswith(".subckt")] == [SUBCKT]
    assert "X_98_ d3 ofs3 vddd vss sg13g2_buf_1" in lines


@pytest.mark.parametrize("case,message", [
    (dict(assign_p=True), "joined by an assign"),
    (dict(skip=("d[3]",)), "output d3 is driven by no cell"),
    (dict(skip=("n[8]",)), "output n8 is driven by no cell"),
    (dict(pd_bus=True), "port pd"),
])
def test_refusals(tmp_path, case, message):
    done, spice = run(tmp_path, netlist(**case))
    assert done.returncode != 0 and spice is None
    assert message in done.stderr
