"""make datasheet: doc/datasheet.rst and its plots from a whole signoff run of signoff/vco.toml and the model.

It reads build/signoff/vco/spec (values.csv and each run's printed figures) and the model's parameter files that
the model bench of that run used, and runs the model again for the plots."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from lovat import characterise, model, tester
from lovat.detector_transfer import transfer

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEXT = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.71 V, 0 C, R/C high", "ff_hot": "ff, 1.89 V, 85 C, R/C low",
               "ss_cold temp=85": "ss, 1.71 V, 85 C, R/C high", "ff_hot vdd=1.71": "ff, 1.71 V, 85 C, R/C low",
               "ss_cold temp=85 test_temp=27": "ss, 1.71 V, 85 C, R/C high, tested at 27 C",
               "ff_hot test_temp=27 vdd=1.71": "ff, 1.71 V, 85 C, R/C low, tested at 27 C",
               "ss_cold test_temp=85": "ss, 1.71 V, 0 C, R/C high, tested at 85 C",
               "ff_hot temp=0 test_temp=85": "ff, 1.89 V, 0 C, R/C low, tested at 85 C"}

PINS = [("VDD", "supply", "1.71 to 1.89 V; the coil's centre tap"),
        ("VSS", "ground", ""),
        ("IBIAS", "input", "bias current into the core's reference diode: 20 uA at 27 C, rising 0.5 %/K (17.3 uA "
                           "at 0 C, 25.8 uA at 85 C), so that the tail follows the coil's loss"),
        ("EN", "input", "oscillator enable, active high"),
        ("VCTRL", "analog input", "control voltage from the PLL's loop filter, 0.3 to 1.5 V"),
        ("BAND[4:0]", "input", "bank code; frequency falls as the code rises"),
        ("AMP[3:0]", "input", "tail current code; amplitude rises with the code"),
        ("TEST_EN", "input", "test mode: enables the detector and the counter; with it low the detector draws only "
                             "its bias leg, about half of IBIAS"),
        ("CK_OUT", "output", "CMOS clock at the tank frequency"),
        ("CK_DIV", "output", "CK_OUT divided by 16, to the PLL and the counter"),
        ("DET", "analog output", "detector output on the test pin, into the tester's 5 pF"),
        ("REFCLK", "input", "counter reference from the tester, 156.25 MHz"),
        ("WIN[1:0]", "input", "counter window, 2^(4 + 3 WIN) REFCLK cycles"),
        ("COUNT[15:0]", "output", "CK_DIV edges in the last whole window"),
        ("COUNT_VALID", "output", "toggles each time COUNT is written")]


class DatasheetError(Exception):
    pass


def printed(path):
    """Every 'name = number' line of a run's output."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def worst_of(limit, group):
    """The worst figure of a group against its limit ("at least A", "at most B" or both joined by "and"): the least,
    the greatest, or in a window the one furthest from its middle."""
    if not group:
        raise DatasheetError("no figure to judge")
    bounds = {}
    for bound in limit.split(" and "):
        match = re.fullmatch(r"at (least|most) ([-+0-9.eE]+)", bound.strip())
        if not match or match[1] in bounds:
            raise DatasheetError(f"a limit that the datasheet does not read: {limit!r}")
        bounds[match[1]] = float(match[2])
    if len(bounds) == 2:
        middle = (bounds["least"] + bounds["most"]) / 2
        return max(group, key=lambda value: abs(value - middle))
    return max(group) if "most" in bounds else min(group)


def table(rows, header):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def plots(spec, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = {corner: Path((spec / "model" / corner / "params_path.txt").read_text().strip()) for corner in CORNERS}
    for corner, path in params.items():
        if not path.is_file():
            raise DatasheetError(f"the model bench's parameter file for {corner} is gone: {path}")
    work = ROOT / "build" / "datasheet"
    vco_model = model.Model(params["tt"], work / "tt")
    trimmed = printed(spec / "trimmed" / "tt" / "command.log")
    amp = int(trimmed["amp_code"])
    band = int(trimmed["band_code"])

    # frequency against VCTRL, every band, with the extracted transistor points at tt
    controls = np.round(np.arange(0.3, 1.501, 0.05), 2)
    rows = vco_model.sweep([(b, amp, v) for b in range(32) for v in controls], det=False)
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=110)
    for b in range(32):
        axes.plot(controls, [r["f_ghz"] for r in rows if r["band"] == b], color="tab:blue", linewidth=0.8)
    points = [(int(m[1]), float(m[2].replace("p", ".")), value) for name, value in trimmed.items()
              if (m := re.match(r"^f_b(\d+)_v(\dp\d)_ghz$", name))]
    axes.plot([p[1] for p in points], [p[2] for p in points], "o", color="tab:red", markersize=4,
              label="extracted transistors")
    axes.axhspan(2.3, 2.7, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"every band at AMP {amp}, tt (model)", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_bands.png")
    plt.close(figure)

    # amplitude against the AMP code at the trimmed band
    swings = vco_model.sweep([(band, a, 0.9) for a in range(16)], det=False)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    axes.plot(range(16), [r["amp_vppd"] for r in swings], "o-", label=f"model, band {band}, 0.9 V")
    axes.plot([amp], [trimmed["amp_b%d_v0p9_vppd" % band]], "s", color="tab:red", label="extracted transistors")
    axes.axhspan(0.48, 0.72, color="0.9", zorder=0)
    axes.set_xlabel("AMP code")
    axes.set_ylabel("amplitude (Vppd)")
    axes.set_title("amplitude against AMP at tt", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_amplitude.png")
    plt.close(figure)

    # the detector's transfer at the three corners, against its stated line
    v0, k = transfer()
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for corner, path in params.items():
        tables = characterise.read_params(path)
        axes.plot(tables["det_vppd"][0], tables["det_v"][0], "o-", label=f"{CORNER_TEXT[corner]} (schematic)")
    line = np.linspace(0.3, 0.9, 2)
    axes.plot(line, v0 + k * line, "k--", label="stated line")
    axes.set_xlabel("tank amplitude (Vppd)")
    axes.set_ylabel("DET (V)")
    axes.set_title("detector transfer", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_detector.png")
    plt.close(figure)


def write(spec, doc, run_name, core_spec=None):
    values = list(csv.DictReader(open(spec / "values.csv")))
    if not values:
        raise DatasheetError(f"{spec / 'values.csv'} holds no figure")
    configurations = [ROOT / "signoff" / "vco.limits.toml", ROOT / "benches" / "benches.toml", ROOT / "signoff" / "vco.toml"]
    if core_spec is not None:
        # tank_core's own rows: start-up gain, the swing over temperature and the tail DAC's steps
        core_values = list(csv.DictReader(open(core_spec / "values.csv")))
        if not core_values:
            raise DatasheetError(f"{core_spec / 'values.csv'} holds no figure")
        values += core_values
        configurations.append(ROOT / "signoff" / "tank_core.toml")
    limits = {}
    for path in configurations:
        text = path.read_text()
        for block in text.split("[[spec]]")[1:]:
            name = re.search(r'(?m)^name = "(\w+)"', block)[1]
            unit = re.search(r'(?m)^unit = "([^"]*)"', block)
            about = re.search(r'(?m)^about = "([^"]*)"', block)
            low = re.search(r"(?m)^min = ([-0-9.]+)", block)
            high = re.search(r"(?m)^max = ([-0-9.]+)", block)
            bounds = ([f"at least {low[1]}"] if low else []) + ([f"at most {high[1]}"] if high else [])
            limits[name] = {"unit": unit[1] if unit else "", "about": about[1] if about else name,
                            "limit": " and ".join(bounds),
                            "stretch": "stretch = true" in block}

    rows = []
    for name, spec_row in limits.items():
        found = [row for row in values if row["row"] == name]
        if not found:
            continue
        worst = lambda group, limit=spec_row["limit"]: worst_of(limit, group)
        groups = {}
        for row in found:
            words = row["where"].split()
            key = " ".join([words[0]] + [word for word in words[1:] if word.startswith(("temp=", "vdd=", "test_temp="))])
            key += " (samples)" if "sample" in row["where"] else ""  # mismatch samples: their worst, counted
            groups.setdefault(key, []).append(float(row["value"]))
        figures = "; ".join(f"{worst(group):.4g} ({CORNER_TEXT.get(key.replace(' (samples)', ''), key)}"
                            + (f", worst of {len(group)}" if len(group) > 1 else "") + ")" for key, group in groups.items())
        source = spec_row["about"].split(":")[0]
        rows.append([spec_row["about"].split(": ", 1)[-1], spec_row["limit"] + (" (stretch)" if spec_row["stretch"] else ""),
                     figures, spec_row["unit"], source])

    model_tt = printed(spec / "model" / "tt" / "command.log")
    kvco = [[str(b), f"{model_tt[f'f_b{b}_v0p3_ghz']:.3f} to {model_tt[f'f_b{b}_v1p5_ghz']:.3f}",
             f"{model_tt[f'kvco_b{b}_mhz_per_v']:.0f}"] for b in range(32)]

    lines = ["lovat-tank datasheet", "====================", "",
             f"Written by ``make datasheet`` (``lovat/datasheet.py``) from {run_name}; do not edit by hand.", "",
             "lovat-tank is a 2.5 GHz LC VCO for the clock multiplier of a 2.5 Gb/s optical transceiver, on SKY130 at "
             "1.71 to 1.89 V and 0 to 85 C. A 3 nH centre-tapped coil resonates with a 5-bit switched MIM bank and an "
             "inversion-mode PMOS varactor. An NMOS cross-coupled pair with a trimmed tail keeps it oscillating. A "
             "self-biased buffer and a TSPC divide-by-16 give CK_OUT and CK_DIV. In test mode a counter reads CK_DIV "
             "against the tester's reference and a peak detector drives the DET pin, so that the tester can choose "
             "the band and amplitude codes.", "",
             "Pins", "----", ""]
    lines += table([list(pin) for pin in PINS], ["pin", "kind", "function"])
    lines += ["Electrical characteristics", "--------------------------", "",
              "Each figure is the worst case that the named run measured at each corner (over the swings, control "
              "voltages or mismatch samples where a row has several), and says whether it comes "
              "from the extracted core (with the other blocks as schematics), from a schematic bench or from the "
              "real-number model. The crossings ss, 1.71 V, 85 C and ff, 1.71 V, 85 C are rows of their own.", ""]
    lines += table(rows, ["characteristic", "limit", "figures", "unit", "from"])
    lines += ["Bands and KVCO", "--------------", "",
              f"Every band at the AMP code trimmed at tt, from the model of tt. KVCO is negative in every band: the "
              f"frequency falls as VCTRL rises. It is the mean slope from 0.3 to 1.5 V.", "",
              ".. image:: datasheet_bands.png", ""]
    lines += table(kvco, ["band", "range, 1.5 to 0.3 V (GHz)", "KVCO (MHz/V)"])
    lines += ["Trim", "----", "",
              "The tester raises EN, then TEST_EN four REFCLK cycles later, holds VCTRL at 0.9 V and sets WIN to 2 "
              "(1024 REFCLK cycles, 2.44 MHz a count). It reads DET 300 ns after each change of code. It steps AMP up "
              "from 0 on band 16 until DET, through the stated line DET = %.4f V + %.4f Vppd, "
              "reads 0.6 Vppd, and keeps whichever of that code and the one below reads nearer 0.6 Vppd: the scan "
              "code. It reads COUNT for every band at the scan code, discarding the first window after each change, "
              "and takes the band whose count lies nearest the target, 2.5 GHz + %g MHz/K x (%g C - test "
              "temperature), so that the band's f(0.9 V) sits in the middle of its 0 to 85 C drift; a band reading 0 "
              "is not oscillating. It then trims AMP on that band by the same rule and moves to a neighbouring band "
              "if that one lies nearer the target at the trimmed code, trimming AMP again. No band reaching the "
              "target, or DET above 0.6 Vppd at AMP 0, stops the trim with an error."
              % (*transfer(), tester.DRIFT_HZ_PER_K / 1e6, tester.MID_TEMP_C), "",
              ".. image:: datasheet_amplitude.png", "", ".. image:: datasheet_detector.png", "",
              "Layout", "------", "", ".. image:: tank_core_layout.png", ""]
    (doc / "datasheet.rst").write_text("\n".join(lines))


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) not in (2, 3):
        print("usage: python3 -m lovat.datasheet SIGNOFF_SPEC_FOLDER RUN_NAME [TANK_CORE_SPEC_FOLDER]", file=sys.stderr)
        return 2
    spec, run_name = Path(argv[0]), argv[1]
    core_spec = Path(argv[2]) if len(argv) == 3 else None
    try:
        plots(spec, ROOT / "doc")
        write(spec, ROOT / "doc", run_name, core_spec)
    except (DatasheetError, model.ModelError, characterise.CharacteriseError, OSError, KeyError) as problem:
        print(f"make datasheet failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
