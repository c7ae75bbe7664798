"""Netlist hazards in cells/*.spice that ngspice accepts without a word."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_vce  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.spice"))


def case_clashes(path):
    """(subcircuit, net, port) where an inner net is spelled as a port in another case.
    ngspice folds case, so such a net is the port itself."""
    found, ports = [], None
    for number, text in gen_vce.logical_lines(path):
        words = gen_vce.split_nodes(text)
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            ports = None
        elif ports is not None and head[0] in "xmqrcldv":
            for net in words[1:-1] if head[0] == "x" else words[1:]:
                for port in ports:
                    if net != port and net.lower() == port.lower():
                        found.append((name, net, port))
    return sorted(set(found))


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_no_net_spelled_as_a_port(path):
    assert case_clashes(path) == []


def test_clash_is_found(tmp_path):
    cell = tmp_path / "clash.spice"
    cell.write_text(".subckt clash VCC IP GND\n"
                    "xcc1 ip IP cap_cmim w=8u l=8u ; coupling\n"
                    "xq1 VCC ip GND GND npn13G2 Nx=1\n"
                    ".ends\n")
    assert case_clashes(cell) == [("clash", "ip", "IP")]
