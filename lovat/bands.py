"""make bands: every band at the scan AMP and at the trimmed AMP, and the table in doc/bands.rst.

`python3 -m lovat.bands` is a command bench under signoff (configuration crossings/vco.toml): it trims as the
trimmed bench does, on the model at the test temperature, then holds the codes and runs all 32 bands at both
codes and at 0.3, 0.9 and 1.5 V at the corner's own temperature. `python3 -m lovat.bands table
FOLDER OUT [RUN]` writes the table from the command logs that `signoff sim` left in FOLDER."""

import re
import sys
from pathlib import Path

from lovat import model, search
from lovat.trimmed import BANDS, CONTROLS, SCAN_NS, Bench, BenchError, environment, test_temperature

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
OSCILLATING_VPPD = 0.05


def tag(amp, band, vctrl):
    return f"a{amp}_b{band}_v{str(vctrl).replace('.', 'p')}"


def bench():
    env = environment()
    bench = Bench(env)
    bench.size_noise()
    # the codes that the tester holds: its procedure on the model at the test temperature, as the trimmed bench
    test_temp, _ = test_temperature()
    folder = Path(env["dir"])
    params = model.corner_params(env, temp=test_temp, folder=folder / f"model_{test_temp:g}C")
    trim = model.tester_trim(params, folder / "tester", test_temp)
    band, amp, scan_amp = trim["band_code"], trim["amp_code"], trim["scan_amp_code"]
    print(f"temperature_c = {float(env['temp']):g}")
    print(f"test_temp_c = {test_temp:g}")
    print(f"target_ghz = {trim['target_ghz']:.6f}")
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    print(f"scan_amp_code = {scan_amp}")
    points = [(b, a, v, SCAN_NS) for a in dict.fromkeys((scan_amp, amp)) for b in range(BANDS) for v in CONTROLS]
    bench.many(points)
    for b, a, v, t in points:
        result = bench.run(b, a, v, t)
        print(f"f_{tag(a, b, v)}_ghz = {result['f_ghz']:.5f}")
        print(f"amp_{tag(a, b, v)}_vppd = {result['amp_vppd']:.4f}")
        print(f"drain_{tag(a, b, v)}_v = {result['drain_peak_v']:.4f}")
    trimmed = [bench.run(b, amp, v, SCAN_NS)["amp_vppd"] for b in range(BANDS) for v in CONTROLS]
    scanned = [bench.run(b, scan_amp, v, SCAN_NS)["amp_vppd"] for b in range(BANDS) for v in CONTROLS]
    print(f"scan_oscillating_bands = {sum(min(bench.run(b, scan_amp, v, SCAN_NS)['amp_vppd'] for v in CONTROLS) > OSCILLATING_VPPD for b in range(BANDS))}")
    print(f"scan_amp_min_vppd = {min(scanned):.4f}")
    print(f"trimmed_amp_min_vppd = {min(trimmed):.4f}")
    print(f"trimmed_amp_max_vppd = {max(trimmed):.4f}")
    print(f"trimmed_amp_ratio = {max(trimmed) / min(trimmed):.3f}")
    print(f"drain_peak_v = {max(r['drain_peak_v'] for r in bench.results.values()):.4f}")


def read_figures(path):
    """{name: value} from a command log of 'name = number' lines; any other line is an error."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = number' line: {line[:80]!r}")
        figures[match[1]] = float(match[2])
    return figures


def band_spread(figures, amp):
    """{control voltage: (greatest over least swing across the bands, least band, greatest band)} at one AMP code."""
    spread = {}
    for vctrl in CONTROLS:
        swings = [figures[f"amp_{tag(amp, band, vctrl)}_vppd"] for band in range(BANDS)]
        least, greatest = min(range(BANDS), key=swings.__getitem__), max(range(BANDS), key=swings.__getitem__)
        spread[vctrl] = (swings[greatest] / swings[least], least, greatest)
    return spread


def table(figures, corner):
    """reStructuredText list-table of one corner's bands."""
    amps = sorted({int(figures["scan_amp_code"]), int(figures["amp_code"])}, reverse=True)
    rows = [f"{corner} (band {int(figures['band_code'])}, AMP {int(figures['amp_code'])} trimmed, "
            f"AMP {int(figures['scan_amp_code'])} scan, {figures['temperature_c']:g} C)", ""]
    rows += [".. list-table::", "   :header-rows: 1", "", "   * - AMP", "     - band",
             *(f"     - f at {v} V (GHz)" for v in CONTROLS), "     - least Vppd", "     - greatest Vppd",
             "     - peak drain (V)"]
    for amp in amps:
        for band in range(BANDS):
            keys = [tag(amp, band, v) for v in CONTROLS]
            swings = [figures[f"amp_{k}_vppd"] for k in keys]
            rows += [f"   * - {amp}", f"     - {band}", *(f"     - {figures[f'f_{k}_ghz']:.4f}" for k in keys),
                     f"     - {min(swings):.3f}", f"     - {max(swings):.3f}",
                     f"     - {max(figures[f'drain_{k}_v'] for k in keys):.3f}"]
    summary = (f"At the scan code {int(figures['scan_oscillating_bands'])} of {BANDS} bands oscillate, the least "
               f"swing is {figures['scan_amp_min_vppd']:.3f} Vppd. At the trimmed code the swing runs from "
               f"{figures['trimmed_amp_min_vppd']:.3f} to {figures['trimmed_amp_max_vppd']:.3f} Vppd, a ratio of "
               f"{figures['trimmed_amp_ratio']:.3f} over every band and control voltage, and the drains peak at "
               f"{figures['drain_peak_v']:.3f} V. Across the bands at one control voltage the greatest over least "
               "swing at the trimmed code is "
               + ", ".join(f"{ratio:.3f} at {v} V (band {greatest} over band {least})"
                           for v, (ratio, least, greatest) in band_spread(figures, int(figures["amp_code"])).items())
               + ".")
    return "\n".join([*rows[:2], summary, "", *rows[2:], ""])


def write_table(folder, out, run="a run whose tree is not named"):
    logs = sorted(Path(folder).glob("spec/bands/*/command.log"))
    if not logs:
        raise ValueError(f"no command log of the bands bench under {folder}/spec/bands")
    parts = ["Bands", "=====", "",
             "Every band of the whole VCO at the tester's scan code and at the code that the trim chose, each run "
             "from EN for 70 ns. The table is written by ``python3 -m lovat.bands table`` from the run of ``make "
             "bands`` (``signoff sim crossings/vco.toml bands``) and is not edited by hand. ss_hot is ss, 1.71 V, "
             "85 C with R/C high. Amplitudes are differential peak-to-peak, averaged over the last 30 ns.", "",
             f"Run: {run}.", ""]
    for log in logs:
        corner = log.parent.name
        title = f"{corner}"
        parts += [title, "-" * len(title), "", table(read_figures(log), corner)]
    Path(out).write_text("\n".join(parts))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["table"]:
            write_table(*argv[1:4])
        else:
            bench()
    except (BenchError, model.ModelError, search.SearchError, ValueError, KeyError, TypeError) as problem:
        print(f"bands failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
