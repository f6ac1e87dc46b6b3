"""make sim: the whole VCO from EN at one corner, counted by the counter RTL over its shortest window."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from lovat import chain_post, measure

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("core", "bank", "detector", "buffer", "divider")
TANK_BLOCKS = ("core", "bank")
DRAWN = ROOT / "build" / "layout" / "tank_core.pex.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_OF_PROCESS = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}


def models(process, rc):
    """The kit's combined models at one transistor corner and one resistor and capacitor corner."""
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    parameters = {"typical": "nom", "high": "high", "low": "low"}[rc]
    rescap = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[rc]
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    return lines + [f'.include "{kit / name}"' for name in files]


def deck(args):
    lines = [f"* lovat-tank at {args.corner}, R/C {args.rc}, {args.vdd} V, {args.temp} C, band {args.band}, AMP {args.amp}, "
             f"VCTRL {args.vctrl} V",
             *models(args.corner, args.rc),
             f".temp {args.temp}",
             f".param vdd={args.vdd}",
             *(f'.include "{ROOT / "build" / "xschem" / f"{block}.spice"}"' for block in BLOCKS
               if args.view == "schematic" or block not in TANK_BLOCKS)]
    if args.view == "drawn":
        lines.append(f'.include "{DRAWN}"')
    for line in (ROOT / "benches" / "chain.sp").read_text().split("\n")[1:]:
        if args.view == "drawn" and re.match(r"\.include\s+\S*tank_core\.spice", line):
            continue  # the drawn core's netlist stands in for the hand-written level over core and bank
        if match := re.match(r"\.include\s+(\S+)", line):
            line = f'.include "{(ROOT / "benches" / match[1]).resolve()}"'
        elif line.startswith(".param band="):
            line = f".param band={args.band} amp={args.amp} vctrl={args.vctrl}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=PROCESSES)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--band", type=int, default=16, choices=range(32), metavar="0..31")
    parser.add_argument("--amp", type=int, default=8, choices=range(16), metavar="0..15")
    parser.add_argument("--vctrl", type=float, default=0.9)
    parser.add_argument("--rc", choices=("typical", "high", "low"),
                        help="resistor and capacitor corner; by default high at ss, low at ff, typical otherwise")
    parser.add_argument("--view", choices=("drawn", "schematic"), default="drawn",
                        help="tank_core as extracted from its layout (the default) or as its schematic")
    args = parser.parse_args(argv)
    args.rc = args.rc or RC_OF_PROCESS[args.corner]
    if args.view == "drawn" and not DRAWN.exists():
        print(f"no {DRAWN.relative_to(ROOT)}: run make layout, or give --view schematic", file=sys.stderr)
        return 1

    folder = ROOT / "build" / "sim" / f"{args.view}_{args.corner}_rc{args.rc}_{args.vdd:g}V_{args.temp:g}C_b{args.band}_a{args.amp}_v{args.vctrl:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    (folder / "vco.sp").write_text(deck(args))
    (folder / "chain.txt").unlink(missing_ok=True)
    print(f"running ngspice in {folder.relative_to(ROOT)} (a few minutes)", flush=True)
    done = subprocess.run(["ngspice", "-b", "vco.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"ngspice failed (exit {done.returncode}); see {folder / 'run.log'}", file=sys.stderr)
        return 1

    try:
        found = chain_post.figures(folder / "chain.txt")
    except measure.MeasureError as problem:
        print(f"measurement failed: {problem}", file=sys.stderr)
        return 1
    print(f"tank_core {args.view}, corner {args.corner}, R/C {args.rc}, {args.vdd:g} V, {args.temp:g} C, BAND {args.band}, AMP {args.amp}, VCTRL {args.vctrl:g} V")
    print(f"frequency         {found['f_tank_ghz']:.4f} GHz")
    print(f"amplitude         {found['amp_vppd']:.3f} Vppd")
    print(f"DET               {found['det_v']:.4f} V")
    print(f"supply current    {found['supply_ma']:.3f} mA")
    print(f"count             {found['count']} over {found['window_ns']:.1f} ns (expected {found['count_expected']:.2f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
