"""Reduce Magic's flat extraction of tank_core for simulation: parallel devices joined, small couplings grounded.

- Parallel devices become one instance with m = their number. Transistors are parallel when they have the same
  gate, bulk, model, w and l and the same pair of drain and source nets, in either order; each of ad, as, pd and
  ps becomes their sum divided by m, so that m times it is the total that Magic found (a finger drawn
  source-first has its source and drain figures swapped first). Other devices (MIM units, resistor pieces) are
  parallel when their nodes, model and parameters are all the same.
- A coupling capacitor under GROUND_BELOW between two nets is moved to ground: its value is added to each net's
  capacitance to VSS, one capacitor a net, so that every net keeps its total capacitance. Larger couplings, the
  tank's among them, stay as they are.

The kit's generators draw the pair as 192 fingers and the bank as 62 MIM units, and ngspice runs the whole VCO
about twice as slowly on the unreduced netlist (20 ns of the trimmed bench's run at tt: 12.7 s against 6.9 s).

    python3 -m lovat.reduce_extracted FINGERS.spice OUT.spice
"""

import re
import sys
from collections import Counter

GEOMETRY = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SIZE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GROUND_BELOW = 1e-15
GROUND = "VSS"


class ReduceError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter (Magic writes 1.3545k and 0.22947f)."""
    found = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text.strip().lower())
    if not found:
        raise ReduceError(f"not a number: {text!r}")
    return float(found[1]) * SIZE.get(found[2], 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def split_instance(line):
    """(name, nodes, model, {param: text}) of an X line; the model is the last field without '='."""
    fields = line.split()
    plain = [f for f in fields[1:] if "=" not in f]
    if len(plain) < 2:
        raise ReduceError(f"an instance with no nodes or no model: {line!r}")
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if "m" in params and number(params["m"]) != 1:
        raise ReduceError(f"{fields[0]} already has m={params['m']}; this reads one device a line")
    params.pop("m", None)
    return fields[0], plain[:-1], plain[-1], params


def device_key(nodes, model, params):
    """The key under which parallel devices meet, and whether this one's drain and source are swapped."""
    if "fet" in model.lower():
        if len(nodes) != 4:
            raise ReduceError(f"a transistor {model} with {len(nodes)} nodes")
        for key in ("w", "l"):
            if key not in params:
                raise ReduceError(f"a transistor {model} with no {key}=")
        d, g, s, b = nodes
        rest = tuple(sorted((k, number(v)) for k, v in params.items() if k not in GEOMETRY))
        return ("fet", min(d, s), g, max(d, s), b, model, rest), s < d
    return ("other", tuple(nodes), model, tuple(sorted((k, number(v)) for k, v in params.items()))), False


def reduce(lines):
    """The reduced lines, and counts: devices read, instances written, couplings moved to ground."""
    out, groups, ground, moved, read = [], {}, Counter(), 0, 0
    inside = False
    for line in join_continuations(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            for net, value in ground.items():
                out.append(f"Cgnd_{net.replace('#', '_')} {net} {GROUND} {value:.6g}")
            ground.clear()
            inside = False
        elif inside and line[:1] in "Xx":
            name, nodes, model, params = split_instance(line)
            key, swapped = device_key(nodes, model, params)
            read += 1
            if key not in groups:
                groups[key] = {"name": name, "nodes": nodes, "model": model, "params": params, "count": 0,
                               "sums": dict.fromkeys(GEOMETRY, 0.0)}
                out.append(key)
            group = groups[key]
            group["count"] += 1
            for field in GEOMETRY:
                if field in params:
                    group["sums"][SWAP[field] if swapped else field] += number(params[field])
            continue
        elif inside and line[:1] in "Cc":
            fields = line.split("$", 1)[0].split()  # Magic may add "$ **FLOATING"
            if len(fields) != 4:
                raise ReduceError(f"a capacitor line that is not C NAME A B VALUE: {line!r}")
            _, a, b, value = fields
            if a == b:
                continue  # both plates on one net: no effect
            if number(value) < GROUND_BELOW:
                for net in (a, b):
                    if net != GROUND:
                        ground[net] += number(value)
                moved += 1
                continue
        out.append(line)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        m = group["count"]
        if item[0] == "fet":
            _, d, g, s, b, model, _ = item
            params = {k: v for k, v in group["params"].items() if k not in GEOMETRY}
            geometry = " ".join(f"{field}={group['sums'][field] / m:.6g}" for field in GEOMETRY)
            sizes = " ".join(f"{k}={v}" for k, v in params.items())
            text.append(f"{group['name']} {d} {g} {s} {b} {model} {geometry} {sizes} m={m}")
        else:
            sizes = " ".join(f"{k}={v}" for k, v in group["params"].items())
            text.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} {sizes} m={m}".replace("  ", " "))
    return text, read, len(groups), moved


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    lines = open(argv[1]).read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError(f"{argv[1]}: no .subckt")
    text, read, written, moved = reduce(lines)
    if not any("fet" in line.lower() for line in text if line[:1] in "Xx"):
        raise ReduceError(f"{argv[1]}: no transistor")
    header = (f"* written by lovat/reduce_extracted.py from {argv[1].split('/')[-1]}: {read} devices joined into "
              f"{written} instances, {moved} couplings under {GROUND_BELOW * 1e15:g} fF moved to ground")
    open(argv[2], "w").write("\n".join([header, *text, ""]))
    print(header[2:])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ReduceError as problem:
        print(f"reduce_extracted: {problem}", file=sys.stderr)
        sys.exit(1)
