#!/usr/bin/env python3
"""Write the coil as a lumped subcircuit, after checking where the top level connects it."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lovat.netlist import read_subcircuits  # noqa: E402

L_DIFF = 3e-9
Q_TARGET = 8.0
F_Q = 2.5e9
K_COUPLING = 0.6
T_REF = 27.0
PORTS = ("PLUS", "MINUS", "TAP")
CORE_PORT = {"PLUS": "OUTP", "MINUS": "OUTN"}

KIT_RC = "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"
KIT_NOMINAL = "sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"


class Refused(Exception):
    pass


# kit figures

def kit_param(text, name):
    match = re.search(rf"(?im)^[.+]\s*(?:param\s+)?{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise Refused(f"the kit's files define no {name}")
    return float(match[1])


def read_kit(root):
    rc_path, nominal_path = Path(root, KIT_RC), Path(root, KIT_NOMINAL)
    for path in (rc_path, nominal_path):
        if not path.is_file():
            raise Refused(f"kit file not found: $PDK_ROOT/{path.relative_to(root)}")
    rc = rc_path.read_text()
    model = re.search(r"(?im)^\.model\s+sky130_fd_pr__res_generic_m5\s+r\s+(.*)$", rc)
    tnom = re.search(r"tnom\s*=\s*([-+0-9.eE]+)", model[1]) if model else None
    if not tnom:
        raise Refused("the kit's met5 resistor model gives no tnom")
    kit = {"tc1": kit_param(rc, "tc1rm5"), "tc2": kit_param(rc, "tc2rm5"), "tnom": float(tnom[1]),
           "rsh": kit_param(nominal_path.read_text(), "rm5")}

    # range checks, so that a misread line cannot pass silently
    limits = {"tc1": (1e-3, 1e-2), "tc2": (-1e-5, 1e-5), "tnom": (20.0, 35.0), "rsh": (0.01, 0.1)}
    for name, (low, high) in limits.items():
        if not low <= kit[name] <= high:
            raise Refused(f"met5 {name} = {kit[name]} from the kit lies outside {low} to {high}")
    return kit


def rereferenced(kit, t_ref=T_REF):
    """First- and second-order coefficients about t_ref, exactly equal to the kit's about its tnom."""
    shift = t_ref - kit["tnom"]
    ratio = 1 + kit["tc1"] * shift + kit["tc2"] * shift ** 2
    return (kit["tc1"] + 2 * kit["tc2"] * shift) / ratio, kit["tc2"] / ratio


# netlist reading

def reaches_port(circuits, cell, net, wanted_cell, wanted_port, depth=0):
    """True if net inside cell is wired to wanted_port of an instance of wanted_cell that drives a MOSFET drain."""
    if depth > 10 or cell not in circuits:
        return False
    for name, nodes, model in circuits[cell]["elements"]:
        if name[0].lower() != "x" or model not in circuits:
            continue
        ports = circuits[model]["ports"]
        if len(ports) != len(nodes):
            raise Refused(f"instance {name} in {cell} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
        for port, node in zip(ports, nodes):
            if node != net:
                continue
            if model == wanted_cell and port == wanted_port and drives_drain(circuits, model, port):
                return True
            if reaches_port(circuits, model, port, wanted_cell, wanted_port, depth + 1):
                return True
    return False


def drives_drain(circuits, cell, net):
    for name, nodes, model in circuits[cell]["elements"]:
        if re.search(r"[np]fet", model) and nodes and nodes[0] == net:
            return True
    return False


def check_instance(circuits, top, core, supply):
    if top not in circuits:
        raise Refused(f"the netlist has no .subckt {top}")
    found = [(name, nodes) for name, nodes, model in circuits[top]["elements"] if model == "coil"]
    if len(found) != 1:
        raise Refused(f"{top} instantiates the coil {len(found)} times, not once")
    name, nodes = found[0]
    if len(nodes) != len(PORTS):
        raise Refused(f"{name} has {len(nodes)} nodes; the coil's ports are {' '.join(PORTS)}")

    # a node that nothing else touches is as good as missing
    others = [node for element, wired, _ in circuits[top]["elements"] if element != name for node in wired]
    others += circuits[top]["ports"]
    for port, node in zip(PORTS, nodes):
        if node not in others:
            raise Refused(f"{name} {port} is on {node}, which nothing else in {top} connects")

    plus, minus, tap = nodes
    if tap != supply.upper() or supply.upper() not in circuits[top]["ports"]:
        raise Refused(f"{name} TAP is on {tap}; it must be the supply {supply}")
    for port, node in (("PLUS", plus), ("MINUS", minus)):
        if not reaches_port(circuits, top, node, core, CORE_PORT[port]):
            raise Refused(f"{name} {port} is on {node}, which does not reach the drain on port {CORE_PORT[port]} of {core}")
    return name, nodes


# the coil

def coil_text(kit, temps, netlist_names):
    half = L_DIFF / (2 * (1 + K_COUPLING))
    r_half = 2 * math.pi * F_Q * L_DIFF / Q_TARGET / 2
    tc1, tc2 = rereferenced(kit)
    rows = [f"*   {t:6.1f} C   {2 * r_half * (1 + tc1 * (t - T_REF) + tc2 * (t - T_REF) ** 2):.4f} ohm" for t in temps]
    return "\n".join([
        "* coil: generated by tank/write_coil.py; do not edit",
        f"* checked against {', '.join(netlist_names)}",
        f"* differential L {L_DIFF * 1e9:g} nH from two coupled halves, k = {K_COUPLING}",
        f"* series R for Q = {Q_TARGET:g} at {F_Q / 1e9:g} GHz and {T_REF:g} C, scaled by the corner's met5 sheet resistance",
        f"* kit met5: rm5 = {kit['rsh']} ohm/sq, tc1 = {kit['tc1']}, tc2 = {kit['tc2']} about {kit['tnom']:g} C;",
        f"* about {T_REF:g} C: tc1 = {tc1:.6e}, tc2 = {tc2:.6e}",
        "* total series R at typical met5:",
        *rows,
        f".model coil_metal r tc1={tc1:.6e} tc2={tc2:.6e} tnom={T_REF:g}",
        ".subckt coil PLUS MINUS TAP",
        f"L1 PLUS n1 {half:.6e}",
        f"R1 n1 TAP coil_metal r={{{r_half:.6f}*rm5/{kit['rsh']}}}",
        f"R2 TAP n2 coil_metal r={{{r_half:.6f}*rm5/{kit['rsh']}}}",
        f"L2 n2 MINUS {half:.6e}",
        f"K12 L1 L2 {K_COUPLING}",
        ".ends coil",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", nargs="+", required=True, help="files holding the top level and the cells below it")
    parser.add_argument("--top", default="vco")
    parser.add_argument("--core", default="core")
    parser.add_argument("--supply", default="VDD")
    parser.add_argument("--temps", default="27", help="temperatures in C to tabulate, e.g. '0 27 85'")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        temps = [float(word) for word in args.temps.split()]
        if not temps:
            raise Refused("no temperature given")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise Refused("PDK_ROOT is not set")
        for path in args.netlist:
            if not Path(path).is_file():
                raise Refused(f"netlist not found: {path}")
        kit = read_kit(root)
        check_instance(read_subcircuits(args.netlist), args.top.lower(), args.core.lower(), args.supply)
    except (Refused, ValueError) as error:
        print(f"write_coil: refused: {error}; nothing written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(coil_text(kit, temps, [Path(p).name for p in args.netlist]))
    print(f"write_coil: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
