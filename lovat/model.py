"""Model bench: block simulations at the corner, then the real-number model over every band and control voltage.

Run by signoff as a command at each corner and mismatch sample; it prints its figures as 'name = number'."""

import os
import subprocess
import sys
from pathlib import Path



from lovat import characterise, measure, search

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "lovat_vco.sv", ROOT / "model" / "sweep_tb.sv"]
BANDS = 32
CONTROLS = tuple(round(0.3 + 0.1 * step, 1) for step in range(13))
CENTRED = (2.30, 2.70)


class ModelError(Exception):
    pass


class Model:
    """The model compiled once on one parameter file; sweep() evaluates (band, AMP, VCTRL) points in Icarus."""

    def __init__(self, params, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "sweep.vvp"
        done = subprocess.run(["iverilog", "-g2012", f'-DLOVAT_PARAMS="{Path(params).resolve()}"', "-o", str(self.binary),
                               *map(str, SOURCES)], capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {(done.stderr or done.stdout)[:300]}")
        self.answers = {}
        self.count = 0

    def sweep(self, points, det=True):
        """Model figures at each point; det=False skips DET's settling, which leaves DET unread."""
        wanted = [point for point in dict.fromkeys((int(b), int(a), round(float(v), 4)) for b, a, v in points)
                  if point not in self.answers or (det and self.answers[point]["det_v"] is None)]
        if wanted:
            self.count += 1
            listing = self.folder / f"points_{self.count}.txt"
            listing.write_text("".join(f"{b} {a} {v}\n" for b, a, v in wanted))
            done = subprocess.run(["vvp", "-n", str(self.binary), f"+points={listing}", f"+wait_ns={400 if det else 2}"],
                                  capture_output=True, text=True)
            (self.folder / f"sweep_{self.count}.log").write_text(done.stdout + done.stderr)
            stopped = model_stop(done.stdout + done.stderr)
            if stopped:
                raise ModelError(f"the model stopped: {stopped}")
            rows = parse_sweep(done.stdout)
            if done.returncode != 0 or "sweep done" not in done.stdout or len(rows) != len(wanted):
                raise ModelError(f"the model sweep failed: {(done.stderr or done.stdout)[-300:]}")
            for point, row in zip(wanted, rows):
                if point != (row["band"], row["amp"], row["vctrl"]):
                    raise ModelError(f"the model answered {row} for the point {point}")
                if not det:
                    row["det_v"] = None
                self.answers[point] = row
        return [self.answers[(int(b), int(a), round(float(v), 4))] for b, a, v in points]

    def at(self, band, amp, vctrl):
        return self.sweep([(band, amp, vctrl)])[0]


def model_stop(text):
    """The model's own $fatal message in a simulator's output, or None."""
    for line in text.split("\n"):
        if "lovat_vco:" in line or "sweep_tb:" in line:
            return line[line.index("lovat_vco:" if "lovat_vco:" in line else "sweep_tb:"):].strip()
    return None


def parse_sweep(text):
    rows = []
    for line in text.split("\n"):
        if line.startswith("point "):
            words = line.split()
            if len(words) != 7:
                raise ModelError(f"a garbled line of the model sweep: {line!r}")
            rows.append({"band": int(words[1]), "amp": int(words[2]), "vctrl": round(float(words[3]), 4),
                         "f_ghz": float(words[4]) / 1e9, "amp_vppd": float(words[5]), "det_v": float(words[6])})
    return rows


def band_figures(model, amp):
    """Every band at one AMP code over the control range: {band: [f at each control]} and the amplitudes."""
    rows = model.sweep([(band, amp, vctrl) for band in range(BANDS) for vctrl in CONTROLS], det=False)
    table = {band: [r for r in rows if r["band"] == band] for band in range(BANDS)}
    return table


def kvco_mhz_per_v(rows):
    """KVCO of one band: its frequency change from the lowest to the highest control voltage, per volt."""
    return (rows[-1]["f_ghz"] - rows[0]["f_ghz"]) / (rows[-1]["vctrl"] - rows[0]["vctrl"]) * 1e3


def kvco_ratio(table, centred=CENTRED):
    """Largest over smallest |KVCO| among the bands whose centre lies within the centred range."""
    chosen = {}
    for band, rows in table.items():
        centre = (rows[0]["f_ghz"] + rows[-1]["f_ghz"]) / 2
        if centred[0] <= centre <= centred[1]:
            chosen[band] = abs(kvco_mhz_per_v(rows))
    if len(chosen) < 2:
        raise ModelError(f"only {len(chosen)} band centred within {centred[0]} to {centred[1]} GHz")
    return max(chosen.values()) / min(chosen.values()), chosen


def overlap_min(table):
    """Least overlap of adjacent bands, in % of the larger control range, and the lower band of that pair."""
    overlaps = {band: measure.overlap_pct([r["f_ghz"] for r in table[band]], [r["f_ghz"] for r in table[band + 1]])
                for band in range(BANDS - 1)}
    worst = min(overlaps, key=overlaps.get)
    return overlaps[worst], worst


TRIM_FIGURES = ("target_count", "scan_amp_code", "scan_band_code", "band_code", "amp_code", "count_chosen", "det_v",
                "det_reading_vppd")


def tester_trim(params, folder, test_temp=27):
    """The tester's procedure at test_temp (C) on the model and the counter RTL (cocotb with Icarus): the codes, its
    target and what it read. params must come from block runs at test_temp."""
    from lovat import tester, tester_cocotb
    try:
        result = tester_cocotb.run(params, folder, test_temp)
    except (tester_cocotb.TesterError, tester.TrimError) as problem:
        raise ModelError(f"the tester's procedure failed: {problem}") from None
    return {"target_ghz": result["target_hz"] / 1e9, **{name: result[name] for name in TRIM_FIGURES}}


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "temp")}
    except KeyError as missing:
        raise ModelError(f"run by signoff only: {missing} is not set") from None


# the folder of each corner_params call in this process, with the temperature it was made at
_FOLDERS = {}


def corner_params(env, temp=None, folder=None):
    """The bench's own block runs of its corner, in folder (by default a subfolder of the bench's run folder named
    by the temperature), and the parameter file written there. With temp, the block decks run at that
    temperature in place of the corner's."""
    if folder is None:
        folder = Path(env["dir"]) / ("blocks" if temp is None else f"blocks_{float(temp):g}C")
    folder = Path(folder).resolve()
    if folder in _FOLDERS and _FOLDERS[folder] != temp:
        raise ModelError(f"{folder} already holds the block runs at another temperature; give each its own folder")
    _FOLDERS[folder] = temp
    seed = os.environ.get("SIGNOFF_SEED", "")
    at = env["temp"] if temp is None else f"{float(temp):g}"
    about = f"{env['corner']}, {env['vdd']} V, {at} C" + (f", sample seed {seed}" if seed else "")
    return characterise.params(env["header"], env["netlist"], env["vdd"], about, folder, temp=temp)


def main():
    try:
        env = environment()
        params = corner_params(env)
        # the datasheet's generator finds the corner's parameter file here
        (Path(env["dir"]) / "params_path.txt").write_text(f"{params}\n")
        model = Model(params, Path(env["dir"]) / "model")
        codes = tester_trim(params, Path(env["dir"]) / "tester", float(env["temp"]))
        band, amp = codes["band_code"], codes["amp_code"]
        print(f"temperature_c = {float(env['temp']):g}")
        print(f"band_code = {band}")
        print(f"amp_code = {amp}")

        table = band_figures(model, amp)
        overlap, worst = overlap_min(table)
        print(f"overlap_min_pct = {overlap:.2f}")
        print(f"overlap_min_band = {worst}")
        ratio, kvco = kvco_ratio(table)
        print(f"kvco_ratio = {ratio:.3f}")
        print(f"kvco_largest_mhz_per_v = {-max(kvco.values()):.1f}")
        print(f"kvco_smallest_mhz_per_v = {-min(kvco.values()):.1f}")
        print(f"kvco_bands_centred = {len(kvco)}")
        for band_index, rows in table.items():
            ends = {r["vctrl"]: r for r in rows}
            for vctrl in (0.3, 0.9, 1.5):
                print(f"f_b{band_index}_v{str(vctrl).replace('.', 'p')}_ghz = {ends[vctrl]['f_ghz']:.5f}")
            print(f"kvco_b{band_index}_mhz_per_v = {kvco_mhz_per_v(rows):.1f}")
        swings = [r["amp_vppd"] for rows in table.values() for r in rows]
        print(f"amplitude_min_vppd = {min(swings):.4f}")
        print(f"amplitude_max_vppd = {max(swings):.4f}")
        print(f"f_top_ghz = {max(r['f_ghz'] for r in table[0]):.5f}")
        print(f"f_bottom_ghz = {min(r['f_ghz'] for r in table[BANDS - 1]):.5f}")
    except (ModelError, characterise.CharacteriseError, search.SearchError, measure.MeasureError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
