#!/usr/bin/env python3
"""Write build/junctions.spice: two behavioural sources in the testbench whose voltages are the largest
forward bias of any source or drain junction against its own bulk, over every PMOS (v(vbs_fwd), against its
well) and every NMOS (v(vbs_fwd_nmos), against the substrate) under the fixture's DUT. Drawn blocks are read
from their extracted netlists, whose inner nets are the ones the benches simulate."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic", "ddnwpsub"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text, found, origin):
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"{origin}: .subckt {words[1]} inside {current[0]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{origin}: .ends with no .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            current[2].append((head, nodes[:-1], nodes[-1]))
    if current:
        raise NetlistError(f"{origin}: .subckt {current[0]} has no .ends")


def top_instance(fixture):
    for line in logical_lines(fixture.read_text()):
        words = line.split()
        if words[0].lower() == "xdut":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            return "xdut", nodes[:-1], nodes[-1]
    raise NetlistError(f"{fixture}: no xdut line")


def junctions(subcircuits, instance):
    """{model: [(anode, cathode)]} of every source and drain junction of each kind of transistor."""
    pairs = {PMOS: [], NMOS: []}

    def walk(path, nodes, model):
        if model not in subcircuits:
            raise NetlistError(f"{path}: no .subckt {model} in the cells or the kit's standard cells")
        ports, elements = subcircuits[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {model} has {len(ports)} ports, the instance gives {len(nodes)}")
        names = dict(zip(ports, nodes))

        def net(local):
            return "0" if local == "0" else names.get(local, f"{path}.{local}")

        for name, local, child in elements:
            if child in pairs:
                drain, _, source, bulk = map(net, local[:4])
                for node in (source, drain):
                    if node != bulk:
                        pairs[child].append((node, bulk) if child == PMOS else (bulk, node))
            elif child not in DEVICES:
                walk(f"{path}.{name}", [net(node) for node in local], child)

    walk(*instance)
    return {model: list(dict.fromkeys(found)) for model, found in pairs.items()}


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def expression(pairs):
    terms = [f"{voltage(anode)}-{voltage(cathode)}" for anode, cathode in pairs]
    while len(terms) > 1:
        terms = [f"max({terms[i]},{terms[i + 1]})" if i + 1 < len(terms) else terms[i] for i in range(0, len(terms), 2)]
    return terms[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build/junctions.spice")
    parser.add_argument("--drawn", type=Path, nargs="*", default=[],
                        help="extracted netlists of the drawn blocks, which replace their schematics")
    args = parser.parse_args()
    subcircuits = {}
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, STDCELLS).is_file():
        raise NetlistError("PDK_ROOT does not hold the ihp-sg13g2 standard cells")
    for path in sorted((ROOT / "cells").glob("*.spice")):
        read_subcircuits(path.read_text(), subcircuits, path.name)
    for path in args.drawn:
        if not path.is_file():
            raise NetlistError(f"{path}: no extracted netlist (run make layout and signoff extract)")
        drawn = {}
        read_subcircuits(path.read_text(), drawn, path.name)
        if not drawn:
            raise NetlistError(f"{path}: no .subckt in the extracted netlist")
        subcircuits.update(drawn)
    read_subcircuits(Path(pdk, STDCELLS).read_text(), subcircuits, "sg13g2_stdcell.spice")
    pairs = junctions(subcircuits, top_instance(ROOT / "benches/fixture.spice"))
    sources = "cells/*.spice" + "".join(f", {path}" for path in args.drawn)
    lines = [f"* Generated by tools/junctions.py from {sources} and the kit's standard cells; do not edit."]
    for model, node, kind in ((PMOS, "vbs_fwd", "PMOS"), (NMOS, "vbs_fwd_nmos", "NMOS")):
        if not pairs[model]:
            raise NetlistError(f"no {kind} found under xdut")
        body = "\n".join(f"+ {part}" for part in re.findall(r".{1,100}(?:,|$)", expression(pairs[model])))
        lines += [f"* v({node}): largest forward bias of {len(pairs[model])} {kind} source or drain junctions",
                  f"bjunctions_{kind.lower()} {node} 0 v=", body]
    text = "\n".join(lines) + "\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"junctions.py: {error}")
