#!/usr/bin/env python3
"""Flat netlist of the comparator core for LVS: leaf cells from xschem, levels from spice/."""

import re
import sys
from pathlib import Path

KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
# wire loads stand in for wiring that the extraction now gives
DROPPED = {"cparasitic"}


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subckts[current] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith("."):
                subckts[current]["body"].append(words)
    return subckts


def flatten(subckts, name, mapping, prefix, out):
    for words in subckts[name]["body"]:
        instance = words[0]
        if not instance[0].lower() == "x":
            sys.exit(f"{name}: {instance} is no subcircuit instance")
        args = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        model, nets = args[-1], args[:-1]
        if model in DROPPED:
            continue
        nets = [mapping.get(net, f"{prefix}{net}") for net in nets]
        if model in KIT:
            out.append(" ".join([f"X{prefix}{instance[1:]}", *nets, model, *params]))
        elif model in subckts:
            inner = dict(zip(subckts[model]["ports"], nets))
            if len(inner) != len(nets):
                sys.exit(f"{instance}: {len(nets)} nets for {model}")
            flatten(subckts, model, inner, f"{prefix}{instance[1:].lower()}_", out)
        else:
            sys.exit(f"{instance}: unknown model {model}")


def main():
    top, output, *sources = sys.argv[1:]
    subckts = read_subckts(sources)
    ports = subckts[top]["ports"]
    body = []
    flatten(subckts, top, {port: port for port in ports}, "", body)
    lines = [f"* {top}, flattened for LVS", f".subckt {top} {' '.join(ports)}", *body, f".ends {top}", ""]
    Path(output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
