#!/usr/bin/env python3
"""Always-on devices whose gate comes only from logic on the gated periphery supply."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ALWAYS_ON = ("VDD", "VDDL", "VDDC")
GATED = "VDDP"
GROUND = "VSS"
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PASSIVE_MODELS = {"cparasitic", "cap_cmim"}


class NetlistError(Exception):
    pass


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE files, continuation lines joined."""
    circuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: missing")
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                circuits[current][1].append((words[0], nodes[:-1], nodes[-1]))
            elif current and keyword[0] not in ".":
                raise NetlistError(f"{path}: unexpected element {words[0]} in {current}")
    return circuits


def flatten(circuits, top):
    """Flat MOS list [(name, kind, drain, gate, source)] with nets named by their top-level path."""
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, binding):
        ports, elements = circuits[name]
        for instance, nodes, model in elements:
            nets = [binding.get(node, prefix + node) for node in nodes]
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"{prefix}{instance}: {len(nets)} MOS terminals")
                devices.append((prefix + instance, MOS_MODELS[model], nets[0], nets[1], nets[2]))
            elif model in PASSIVE_MODELS:
                continue
            elif model in circuits:
                child_ports = circuits[model][0]
                if len(child_ports) != len(nets):
                    raise NetlistError(f"{prefix}{instance}: {len(nets)} nodes for {len(child_ports)} ports of {model}")
                walk(model, f"{prefix}{instance}.", dict(zip(child_ports, nets)))
            else:
                raise NetlistError(f"{prefix}{instance}: unknown model {model}")

    ports = circuits[top][0]
    walk(top, "", {port: port for port in ports})
    return devices


def supply_of(net):
    """The supply a net is, or None. Column supplies are named VDDC inside each column."""
    leaf = net.rsplit(".", 1)[-1]
    if leaf in ALWAYS_ON or leaf in (GATED, GROUND):
        return leaf
    return None


def gated_logic_nets(devices):
    """Nets whose channel-connected group reaches the gated supply and no always-on one."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, _, drain, _, source in devices:
        if supply_of(drain) is None and supply_of(source) is None:
            parent[find(drain)] = find(source)
        for net in (drain, source):
            if supply_of(net) is None:
                find(net)

    supplies = defaultdict(set)
    for _, _, drain, _, source in devices:
        for net, other in ((drain, source), (source, drain)):
            if supply_of(net) is None and supply_of(other) not in (None, GROUND):
                supplies[find(net)].add(supply_of(other))
    return {net for net in parent if supplies[find(net)] == {GATED}}


def violations(devices):
    """Always-on devices gated only from VDDP logic, except pull-ups towards a level forced by an always-on sibling."""
    gated = gated_logic_nets(devices)
    always_on_gates = defaultdict(set)
    for _, kind, drain, gate, source in devices:
        if gate not in gated:
            always_on_gates[(kind, drain, source)].add(gate)
            always_on_gates[(kind, source, drain)].add(gate)
    found = []
    for name, kind, drain, gate, source in devices:
        rails = [net for net in (drain, source) if supply_of(net) in ALWAYS_ON]
        if not rails or gate not in gated:
            continue
        # A parallel device with an always-on gate forces the same node to the same rail,
        # so this one can only pull that node further towards its forced level.
        if always_on_gates.get((kind, drain, source)):
            continue
        found.append((name, gate, rails[0]))
    return found


def built_netlists(cells_dir, spice_dir):
    cells = sorted(Path(cells_dir).glob("*.spice"))
    if not cells:
        raise NetlistError(f"{cells_dir}: no cell netlists, run make cells first")
    return cells + sorted(Path(spice_dir).glob("*.sp"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=ROOT / "build" / "cells", type=Path)
    parser.add_argument("--spice", default=ROOT / "spice", type=Path)
    parser.add_argument("--top", default="sram16x16")
    args = parser.parse_args()
    try:
        devices = flatten(read_subcircuits(built_netlists(args.cells, args.spice)), args.top)
    except NetlistError as error:
        print(f"gate_rule: {error}", file=sys.stderr)
        sys.exit(2)
    found = violations(devices)
    for name, gate, rail in found:
        print(f"{name}: source on {rail}, gate {gate} only from VDDP logic")
    print(f"gate_rule: {len(devices)} devices, {len(found)} violations")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
