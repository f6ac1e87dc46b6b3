"""make trim: the tester's procedure on the model of one corner at the test temperature, then the whole VCO on
transistors at the corner's temperature with the chosen codes held.

The model's parameters come from the block simulations of that corner (lovat.characterise), with tank_core as drawn
and extracted and the other blocks as schematics, without signoff's estimated wire loads: one model at the test
temperature for the procedure, and one at the corner's temperature beside the transistors where the two differ."""

import argparse
import sys
from pathlib import Path

from lovat import characterise, measure, model, search, tester, trimmed
from lovat.detector_transfer import vppd_from_det
from lovat.sim import DRAWN, PROCESSES, RC_OF_PROCESS, models

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ("detector", "buffer", "divider")


def corner_files(args, folder):
    """A header and a netlist for the corner, as signoff would give a command."""
    header = folder / "header.spice"
    header.write_text("\n".join([f"* make trim at {args.corner}, R/C {args.rc}, {args.vdd:g} V, {args.temp:g} C",
                                 *models(args.corner, args.rc), f".temp {args.temp:g}", f".param vdd={args.vdd:g}", ""]))
    netlist = folder / "cells.spice"
    parts = [DRAWN] + [ROOT / "build" / "xschem" / f"{block}.spice" for block in SCHEMATICS]
    missing = [str(part.relative_to(ROOT)) for part in parts if not part.is_file()]
    if missing:
        raise trimmed.BenchError(f"missing {', '.join(missing)}: run make build first")
    netlist.write_text("* cells for make trim: the extracted tank_core and the schematics of the other blocks\n"
                       + "\n".join(part.read_text() for part in parts))
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=PROCESSES)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27, help="the transistors' temperature in C")
    parser.add_argument("--test-temp", type=float, default=tester.TEST_TEMP_C,
                        help="the tester's temperature in C, at which the procedure trims on the model")
    parser.add_argument("--rc", choices=("typical", "high", "low"),
                        help="resistor and capacitor corner; by default high at ss, low at ff, typical otherwise")
    args = parser.parse_args(argv)
    args.rc = args.rc or RC_OF_PROCESS[args.corner]
    folder = ROOT / "build" / "trim" / f"{args.corner}_rc{args.rc}_{args.vdd:g}V_{args.temp:g}C_test{args.test_temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = corner_files(args, folder)
        env = {"dir": str(folder), "header": str(header), "netlist": str(netlist), "corner": args.corner,
               "vdd": str(args.vdd), "temp": str(args.temp)}
        print(f"block simulations of {args.corner}, R/C {args.rc}, {args.vdd:g} V, at the test temperature "
              f"{args.test_temp:g} C (a few minutes)", flush=True)
        params = model.corner_params(env, temp=args.test_temp, folder=folder / f"model_{args.test_temp:g}C")
        print(f"the tester's procedure at {args.test_temp:g} C on the model and the counter RTL", flush=True)
        result = model.tester_trim(params, folder / "tester", args.test_temp)
        band, amp = result["band_code"], result["amp_code"]
        print(f"band code         {band}")
        print(f"AMP code          {amp}")
        for name, value in result.items():
            if name not in ("band_code", "amp_code"):
                print(f"{name:17s} {value}")
        if args.test_temp != args.temp:
            print(f"block simulations at the transistors' temperature {args.temp:g} C (a few minutes)", flush=True)
            params = model.corner_params(env, temp=args.temp, folder=folder / f"model_{args.temp:g}C")
        vco_model = model.Model(params, folder / "model")

        print(f"the whole VCO on transistors at {args.temp:g} C with the chosen codes, from EN (a few minutes)",
              flush=True)
        bench = trimmed.Bench(env)
        bench.size_noise()
        points = [(band, amp, vctrl, trimmed.TRIM_NS) for vctrl in trimmed.CONTROLS]
        bench.many(points)
        print(f"{'VCTRL':>6} {'f transistors':>14} {'f model':>9} {'error':>7} {'Vppd transistors':>17} {'Vppd model':>11}")
        for point in points:
            run = bench.run(*point)
            predicted = vco_model.at(band, amp, point[2])
            error = 100 * (predicted["f_ghz"] - run["f_ghz"]) / run["f_ghz"]
            print(f"{point[2]:6.1f} {run['f_ghz']:11.4f} GHz {predicted['f_ghz']:9.4f} {error:+6.2f}% "
                  f"{run['amp_vppd']:17.3f} {predicted['amp_vppd']:11.3f}")
        det = bench.run(band, amp, trimmed.TRIM_CONTROL, trimmed.TRIM_NS)["det_v"]
        print(f"DET on transistors at 0.9 V: {det:.4f} V, {vppd_from_det(det):.3f} Vppd through the stated line")
    except (trimmed.BenchError, characterise.CharacteriseError, model.ModelError, search.SearchError,
            measure.MeasureError, ValueError) as problem:
        print(f"make trim failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
