#!/usr/bin/env python3
"""Write the chain bench's probe of every HBT's collector-emitter voltage: a .save include and
a nutmeg script that the deck sources after its last tran."""

import argparse
import pathlib
import re
import shlex
import sys

# The kit's HBTs (node order c b e bn [t]).
HBTS = {"npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4,
        "npn13g2_5t": 5, "npn13g2l_5t": 5, "npn13g2v_5t": 5}
# The kit's other subcircuits, with their port counts: leaves that hold no HBT.
KIT_LEAVES = {"rppd": 3, "rsil": 3, "rhigh": 3, "rparasitic": 2, "cap_cmim": 2, "cap_rfcmim": 3,
              "cparasitic": 2, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4,
              "sg13_hv_pmos": 4, "sg13_hv_svaricap": 4, "pnpmpa": 3, "ntap1": 2, "ptap1": 2,
              "dantenna": 2, "dpantenna": 2, "schottky_nbl1": 3, "bondpad": 1, "ddnwpsub": 2,
              "dpwdnw": 2, "isolbox": 3, "nmoscl_2": 2, "nmoscl_4": 2, "diodevdd_2kv": 3,
              "diodevdd_4kv": 3, "diodevss_2kv": 3, "diodevss_4kv": 3}
GROUND = {"0", "gnd"}


class GenError(Exception):
    """The include cannot be written; the message says why."""


class Subckt:
    def __init__(self, name, ports, where):
        self.name, self.ports, self.where = name, ports, where
        self.instances = []             # (instance name, [nodes], subcircuit name, where)


# ----------------------------------------------------------------------------- parsing

def logical_lines(path, title=False):
    """(line number, text) of a SPICE file, comments removed and '+' lines joined.

    With title, the first line is a deck's title and is skipped.
    """
    lines = []
    for number, raw in enumerate(pathlib.Path(path).read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if title and number == 1:
            continue
        if not text or text.startswith("*"):
            continue
        text = re.split(r";|\s\$\s|\s\$$|//", text, maxsplit=1)[0].rstrip()
        if text.startswith("+"):
            if not lines:
                raise GenError(f"{path}:{number}: a '+' line continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        elif text:
            lines.append((number, text))
    return lines


def split_nodes(text):
    """Tokens of an element line with its parameters (a=b, {..}, '..') taken out."""
    text = re.sub(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"", "expr", text)
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    for token in text.split():
        if token.lower() == "params:":
            break
        if "=" not in token:
            tokens.append(token)
    return tokens


def parse_cells(folder):
    """({name: Subckt}, {global nodes}) from every *.spice file in folder."""
    files = sorted(pathlib.Path(folder).glob("*.spice"))
    if not files:
        raise GenError(f"{folder}: no *.spice files")
    subckts, globals_, texts = {}, set(), {}
    for path in files:
        stack, skipping = [], False
        for number, text in logical_lines(path):
            where = f"{path}:{number}"
            word = text.split()[0].lower()
            if skipping:
                skipping = word != ".endc"
                continue
            if word == ".control":
                skipping = True
            elif word == ".subckt":
                tokens = split_nodes(text)
                if len(tokens) < 2:
                    raise GenError(f"{where}: .subckt without a name")
                stack.append(Subckt(tokens[1].lower(), [t.lower() for t in tokens[2:]], where))
            elif word == ".ends":
                if not stack:
                    raise GenError(f"{where}: .ends without .subckt")
                done = stack.pop()
                body = repr((done.ports, done.instances))
                if done.name in subckts and texts[done.name] != body:
                    raise GenError(f"{where}: subcircuit {done.name} is defined twice, differently "
                                   f"(first at {subckts[done.name].where})")
                subckts[done.name], texts[done.name] = done, body
            elif word == ".global":
                globals_.update(node.lower() for node in text.split()[1:])
            elif word.startswith("x") and stack:
                tokens = split_nodes(text)
                if len(tokens) < 2:
                    raise GenError(f"{where}: instance without a subcircuit")
                stack[-1].instances.append((tokens[0].lower(), [t.lower() for t in tokens[1:-1]],
                                            tokens[-1].lower(), where))
        if stack:
            raise GenError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return subckts, globals_


def deck_ports(deck, inst, top, count):
    """The nets of instance `inst` of `top` at the deck's top level."""
    depth, found = 0, []
    for number, text in logical_lines(deck, title=True):
        word = text.split()[0].lower()
        depth += (word == ".subckt") - (word == ".ends")
        if depth == 0 and word == inst:
            tokens = split_nodes(text)
            if tokens[-1].lower() != top:
                raise GenError(f"{deck}:{number}: {inst} is an instance of {tokens[-1]}, not {top}")
            found.append([t.lower() for t in tokens[1:-1]])
    if len(found) != 1:
        raise GenError(f"{deck}: {len(found)} top-level lines for instance {inst}, not one")
    if len(found[0]) != count:
        raise GenError(f"{deck}: {inst} connects {len(found[0])} nets, {top} has {count} ports")
    return found[0]


# ----------------------------------------------------------------------------- walking

def walk(subckts, globals_, name, path, nets, seen=()):
    """[(instance path, c net, b net, e net, cells above)] of every HBT below subcircuit `name`
    at `path`."""
    if name in seen:
        raise GenError(f"subcircuit {name} contains itself ({' > '.join(seen + (name,))})")
    cell = subckts[name]
    bound = dict(zip(cell.ports, nets))

    def net(node):
        if node in GROUND:
            return "0"
        if node in globals_:
            return node
        return bound.get(node, f"{path}.{node}")

    found = []
    for inst, nodes, kind, where in cell.instances:
        wanted = HBTS.get(kind) or KIT_LEAVES.get(kind)
        if kind in subckts and kind not in HBTS:
            wanted = len(subckts[kind].ports)
        if wanted is None:
            raise GenError(f"{where}: {inst} is an instance of unknown subcircuit {kind}")
        if len(nodes) != wanted:
            raise GenError(f"{where}: {inst} connects {len(nodes)} nodes, {kind} has {wanted} ports")
        if kind in HBTS:
            found.append((f"{path}.{inst}", net(nodes[0]), net(nodes[1]), net(nodes[2]),
                          seen + (name,)))
        elif kind in subckts:
            found += walk(subckts, globals_, kind, f"{path}.{inst}", [net(n) for n in nodes],
                          seen + (name,))
    return found


def vce(c, e):
    """v(c)-v(e) as a nutmeg expression."""
    if e == "0":
        return f"v({c})"
    return f"-v({e})" if c == "0" else f"v({c})-v({e})"


def nodes_of(hbts):
    """The nets that the terms of these HBTs read, in first-seen order, ground left out."""
    seen = []
    for hbt in hbts:
        for node in (hbt[1], hbt[3]):
            if node != "0" and node not in seen:
                seen.append(node)
    return seen


def folded(kind, vector, hbts):
    """Nutmeg lines that fold the HBTs' VCE into one vector, point by point:
    max(a, b) = (a + b + |a - b|) / 2 and min(a, b) = (a + b - |a - b|) / 2.
    HBTs that read the same two nets share one line."""
    sign = "+" if kind == "max" else "-"
    terms = {}
    for hbt in hbts:
        terms.setdefault(vce(hbt[1], hbt[3]), []).append(hbt[0])
    lines = []
    for index, (term, names) in enumerate(terms.items()):
        lines.append("* " + " ".join(names))
        if index == 0:
            lines.append(f"let {vector} = {term}")
        else:
            lines.append(f"let {vector} = 0.5*({vector}+({term}){sign}abs({vector}-({term})))")
    return lines


def header(command, what):
    return ["* GENERATED by benches/gen_vce.py: do not edit; to remake it, run from the project root",
            f"*   {command}", *what]


def render_saves(hbts, command, port_map):
    """The netlist part: the nets the script reads, saved."""
    nodes = nodes_of(hbts)
    lines = header(command, [
        "* Bench-only: saves the nets that the companion script reads to follow the HBTs'",
        "* collector-emitter voltages. The deck sources the script after its last tran.",
        "* Top ports taken as: " + ", ".join(f"{port}={net}" for port, net in port_map), ""])
    words = [f"v({node})" for node in nodes]
    for at in range(0, len(words), 8):
        lines.append((".save " if at == 0 else "+ ") + " ".join(words[at:at + 8]))
    return "\n".join(lines) + "\n"


def render_script(hbts, sources, command):
    """The control part: vce_all (largest VCE of any HBT) and vce_src (least VCE of the
    current sources and bias transistors) at every time point of the last analysis."""
    lines = header(command, [
        "* Bench-only nutmeg script: run it with 'source' after the deck's last tran. It leaves",
        f"* vce_all, the largest collector-emitter voltage of the {len(hbts)} HBTs at each time point,",
        "*   meas tran vce_max_v max vce_all from=...",
        ])
    if sources:
        lines += [f"* and vce_src, the least of the {len(sources)} current sources and bias transistors,",
                  "*   meas tran vce_min_v min vce_src from=... to=..."]
    lines += [".control"] + folded("max", "vce_all", hbts)
    if sources:
        lines += folded("min", "vce_src", sources)
    return "\n".join(lines + [".endc"]) + "\n"


def render_peaks(hbts, command):
    """The per-device part: for every HBT a line "vce_peak VALUE NAME", its largest VCE at or
    after the time in the vector vce_from, which the deck sets before it sources this script."""
    lines = header(command, [
        "* Bench-only nutmeg script: run it with 'source' after the deck's last tran, once it has",
        "* set vce_from. For each HBT it prints \"vce_peak VALUE NAME\", the largest collector-emitter",
        "* voltage from vce_from to the end of the record.",
        ])
    lines += [".control", "let vce_on = time ge vce_from"]
    terms = {}
    for hbt in hbts:
        terms.setdefault(vce(hbt[1], hbt[3]), []).append(hbt[0])
    for term, names in terms.items():
        lines.append(f"let vce_peak = vecmax(({term})*vce_on-10*(1-vce_on))")
        lines += [f"echo vce_peak $&vce_peak {name}" for name in names]
    return "\n".join(lines + [".endc"]) + "\n"


def select_sources(hbts, bases, cells):
    """The HBTs whose base is on one of `bases` or that sit below one of `cells`."""
    chosen = []
    for hbt in hbts:
        if hbt[2] in bases or any(cell in cells for cell in hbt[4][1:]):
            chosen.append(hbt)
    for base in bases:
        if not any(hbt[2] == base for hbt in hbts):
            raise GenError(f"--source-base {base}: no HBT has its base on that net")
    for cell in cells:
        if not any(cell in hbt[4][1:] for hbt in hbts):
            raise GenError(f"--source-cell {cell}: no HBT lies below an instance of it")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cells", required=True, help="folder of the cells' .spice files")
    parser.add_argument("--top", required=True, help="top subcircuit, e.g. onard")
    parser.add_argument("--inst", required=True, help="its instance path in the bench, e.g. xdut")
    parser.add_argument("--deck", help="bench deck whose --inst line gives the top ports' nets")
    parser.add_argument("--port", action="append", default=[], metavar="NAME=NET",
                        help="net of one top port at the bench's top level")
    parser.add_argument("--source-base", action="append", default=[], metavar="NET",
                        help="a bias line at the top level: HBTs based on it count as sources")
    parser.add_argument("--source-cell", action="append", default=[], metavar="CELL",
                        help="every HBT below an instance of this subcircuit counts as a source")
    parser.add_argument("-o", "--output", required=True, help="include file to write (.save lines)")
    parser.add_argument("--script", required=True, help="nutmeg script to write (the lets)")
    parser.add_argument("--peaks", help="nutmeg script to write that prints each HBT's largest VCE")
    args = parser.parse_args(argv)
    command = "python3 benches/gen_vce.py " + " ".join(
        shlex.quote(arg) for arg in (sys.argv[1:] if argv is None else argv))
    try:
        subckts, globals_ = parse_cells(args.cells)
        top, inst = args.top.lower(), args.inst.lower()
        if top not in subckts:
            raise GenError(f"{args.cells}: no subcircuit {args.top}")
        ports = subckts[top].ports
        nets = deck_ports(args.deck, inst, top, len(ports)) if args.deck else list(ports)
        for given in args.port:
            port, _, net = given.lower().partition("=")
            if port not in ports or not net:
                raise GenError(f"--port {given}: {args.top} has no port {port} (ports: {' '.join(ports)})")
            nets[ports.index(port)] = net
        nets = ["0" if net in GROUND else net for net in nets]
        hbts = walk(subckts, globals_, top, inst, nets)
        if not hbts:
            raise GenError(f"no npn13G2 below {args.top}")
        sources = select_sources(hbts, {base.lower() for base in args.source_base},
                                 {cell.lower() for cell in args.source_cell})
        saves = render_saves(hbts, command, list(zip(ports, nets)))
        script = render_script(hbts, sources, command)
        peaks = render_peaks(hbts, command) if args.peaks else None
    except (GenError, OSError) as error:
        print(f"gen_vce.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(saves)
    pathlib.Path(args.script).write_text(script)
    if peaks:
        pathlib.Path(args.peaks).write_text(peaks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
