"""A small reader of our own SPICE netlists: subcircuits, their ports and their instances."""

import re
from pathlib import Path


def spice_lines(paths):
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.split("\n"):
            line = re.sub(r"[;$].*", "", line).strip()
            if line and not line.startswith("*"):
                yield line


def read_subcircuits(paths):
    """{name: {"ports": [...], "elements": [(name, [nodes], model)]}}, names and nets in upper case, models in lower."""
    circuits, current = {}, None
    for line in spice_lines(paths):
        tokens = re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""", re.sub(r"\s*=\s*", "=", line))
        words = [word for word in tokens if "=" not in word and word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            current = circuits.setdefault(words[1].lower(), {"ports": [w.upper() for w in words[2:]], "elements": []})
        elif first == ".ends":
            current = None
        elif current is not None and first[0] in "xmcr" and len(words) > 2:
            current["elements"].append((words[0], [w.upper() for w in words[1:-1]], words[-1].lower()))
    return circuits


def device_terminals(circuits, cell, path, nets, kinds=("nfet", "pfet", "cap_mim")):
    """Every kit device under cell, as (hierarchical name, [node names as ngspice saves them]).

    path is the instance path down to cell (e.g. "xt"), nets maps cell's ports to the nets above."""
    found = []
    for name, nodes, model in circuits[cell]["elements"]:
        here = [nets.get(node, f"{path}.{node}".lower()) for node in nodes]
        if model in circuits:
            inner = dict(zip(circuits[model]["ports"], here))
            found += device_terminals(circuits, model, f"{path}.{name}".lower(), inner, kinds)
        elif any(kind in model for kind in kinds):
            found.append((f"{path}.{name}".lower(), here))
    return found
