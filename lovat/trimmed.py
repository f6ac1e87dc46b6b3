"""Trimmed bench: the tester's procedure on the model at the test temperature, then the whole VCO at the corner's
own temperature with the chosen codes held.

Run by signoff as a command at each corner. It simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
prints its figures as 'name = number'. The tester plays at the production test temperature, 27 C, or at
$SIGNOFF_TEST_TEMP where a row sets it. A row that names the test temperature judges the held codes alone
(amplitude, stress, reach, control room and power), so such a run simulates the chosen codes and their neighbours
only, and makes no model at the corner's own temperature. Bench.trim(), the same search on the transistors, serves
make bands."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lovat import characterise, measure, model, search, tester
from lovat.detector_transfer import vppd_from_det
from lovat.netlist import device_terminals, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
TARGET_GHZ = 2.5
TARGET_VPPD = 0.6
TRIM_CONTROL = 0.9
CONTROLS = (0.3, 0.9, 1.5)
BANDS = 32
AMP_CODES = 16
JOBS = 2
NOISE_STEP = 10e-12
NOISE_SEED = 20261225
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = ([-+0-9.eE]+)", re.M)

# run lengths in ns: frequency runs need a settled tank, DET and start-up runs a settled DET and amplitude
T_ENABLE = 2.0
SCAN_NS = 70.0
TRIM_NS = 120.0
SETTLED_NS = 30.0
DET_AVERAGE_NS = 10.0
STEP = "4p"
# TEST_EN high from time 0, as in every run whose DET the rows judge at the held codes
TEST_EN_HIGH = "Vtest test_en_src 0 {vdd}"
# the tank's thermal noise across the tank from noise.txt, which size_noise writes into each run's folder
NOISE_SOURCE = [".model tank_noise filesource (file=\"noise.txt\" amploffset=[0] amplscale=[1] timeoffset=0 "
                "timescale=1 timerelative=false amplstep=false)",
                "Anoise %id([xvco.outp xvco.outn]) tank_noise"]

# the bench's nodes for the ports of vco
VCO_NODES = ["vdd", "0", "ibias", "en", "vctrl", "b0", "b1", "b2", "b3", "b4", "a0", "a1", "a2", "a3",
             "test_en", "ck_out", "ck_div", "det"]


class BenchError(Exception):
    pass


# signoff's settings for a command: dir, header, netlist, corner, vdd and temp
environment = model.environment


BIAS_SOURCE = ROOT / "benches" / "bias.cir"
BIAS_LINE = re.compile(r"(?m)^B1 FROM TO I = ([-+0-9.eE]+) \* \(1 \+ ([-+0-9.eE]+) \* \(temper - 27\)\)$")


def bias_a(temp, source=BIAS_SOURCE):
    """IBIAS at temp (C) as the bias source of every deck gives it: a current at 27 C and a linear coefficient."""
    found = BIAS_LINE.search(Path(source).read_text())
    if not found:
        raise BenchError(f"{source} gives IBIAS in no form that the bench reads")
    return float(found[1]) * (1 + float(found[2]) * (float(temp) - 27))


def check_temperature(log, temp, where):
    """Every analysis of an ngspice log ran at temp (C); none stated is an error."""
    temps = sorted({float(value) for value in TEMPERATURE.findall(log)})
    if temps != [float(temp)]:
        raise BenchError(f"{where} ran at {', '.join(f'{t:g}' for t in temps) or 'no stated temperature'} C, "
                         f"not at {float(temp):g} C")


def same_choice(amp, reading, other_amp, other_reading, target=TARGET_VPPD):
    """1 when readings at two adjacent AMP codes bracket target and the nearer is amp (a tie keeps the upper code),
    as the tester's rule would choose; 0 otherwise."""
    if abs(amp - other_amp) != 1:
        raise BenchError(f"AMP {amp} and {other_amp} are not adjacent codes")
    (low, low_reading), (high, high_reading) = sorted([(amp, reading), (other_amp, other_reading)])
    if not low_reading < target <= high_reading:
        return 0
    nearer = low if abs(low_reading - target) < abs(high_reading - target) else high
    return int(nearer == amp)


def test_temperature():
    """The tester's temperature in C, and whether a row set it ($SIGNOFF_TEST_TEMP); 27 C otherwise."""
    raw = os.environ.get("SIGNOFF_TEST_TEMP")
    if raw is None:
        return tester.TEST_TEMP_C, False
    try:
        value = float(raw)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"SIGNOFF_TEST_TEMP {raw!r} is not a temperature")
    return value, True


class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = Path(env["dir"]) / "runs"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["vdd"])
        self.temp = float(env["temp"])
        # a drawn tank_core comes in the netlist; the schematic's comes from its hand-written level
        self.sources = [env["netlist"]]
        if ".subckt tank_core " not in Path(env["netlist"]).read_text().lower():
            self.sources.append(ROOT / "spice" / "tank_core.spice")
        self.sources += [ROOT / "spice" / "vco.spice", ROOT / "build" / "tank" / "coil.spice"]
        circuits = read_subcircuits(self.sources[:-1])
        ports = dict(zip(circuits["vco"]["ports"], VCO_NODES))
        self.core_devices = [(name, nodes) for name, nodes in device_terminals(circuits, "vco", "xvco", ports)
                             if name.startswith("xvco.xtank.")]
        if not self.core_devices:
            raise BenchError("found no device in tank_core")
        self.stress_nodes = sorted({node for _, nodes in self.core_devices for node in nodes if node != "0"})
        self.noise_file = None
        self.results = {}

    # one ngspice run

    def deck(self, name, params, extra, analysis, test_en=TEST_EN_HIGH):
        lines = [f"* trimmed bench run {name} at {self.env['corner']}",
                 f'.include "{self.env["header"]}"',
                 *(f'.include "{source}"' for source in self.sources),
                 *(f".param {key}={value}" for key, value in params.items()),
                 f'.include "{ROOT / "benches" / "vco_run.cir"}"',
                 test_en,
                 *extra,
                 ".control", "set num_threads=1", *analysis, "rusage time", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, text, wants):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.noise_file is not None:
            (folder / "noise.txt").write_text(self.noise_file)
        (folder / "deck.sp").write_text(text)
        (folder / wants).unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        bad = [line for line in log.split("\n")
               if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
        if done.returncode != 0 or bad or not (folder / wants).is_file():
            raise BenchError(f"run {name} failed: {(bad or ['exit code ' + str(done.returncode)])[0][:160]}; see {folder}/run.log")
        # the run's own word on its temperature: the corner's, never the tester's
        check_temperature(log, self.temp, f"run {name} ({folder}/run.log)")
        return folder / wants

    # the tank's noise

    def size_noise(self, band=16, amp=8, stop_ns=TRIM_NS):
        """The tank's noise current density at the operating point, in A/rtHz; it also sets the noise source of
        the runs from EN, for runs of up to stop_ns."""
        params = {"band": band, "amp": amp, "vctrl": TRIM_CONTROL, "t_en": "10p"}
        analysis = ["op", "noise v(xvco.outp,xvco.outn) Itest lin 1 2.5e9 2.5e9",
                    "setplot noise1", "let density = inoise_spectrum",
                    "echo \"$&density\" > density.txt"]
        # .noise needs a small-signal input across the tank
        path = self.simulate(f"noise_b{band}_a{amp}", self.deck("noise", params, ["Itest xvco.outp xvco.outn dc 0 ac 1"], analysis),
                             "density.txt")
        try:
            density = float(path.read_text().split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"the noise run gave no density: {path.read_text()[:80]!r}") from None
        if not 1e-13 < density < 1e-9:
            raise BenchError(f"tank noise density {density:.3e} A/rtHz lies outside 0.1 pA to 1 nA")
        rng = np.random.default_rng(NOISE_SEED + int(os.environ.get("SIGNOFF_SEED") or 0))
        time = np.arange(0, (stop_ns + 10) * 1e-9, NOISE_STEP)
        sigma = density / math.sqrt(2 * NOISE_STEP)
        current = rng.normal(0, sigma, time.size)
        self.noise_file = "".join(f"{t:.6e} {i:.6e}\n" for t, i in zip(time, current))
        return density

    # whole-VCO runs from EN

    def run(self, band, amp, vctrl, stop_ns):
        key = (band, amp, vctrl, stop_ns)
        if key in self.results:
            return self.results[key]
        name = f"b{band}_a{amp}_v{vctrl:g}_{stop_ns:g}ns"
        params = {"band": band, "amp": amp, "vctrl": vctrl, "t_en": f"{T_ENABLE}n"}
        saves = ["v(xvco.outp)", "v(xvco.outn)", "v(det)", "i(vdd)", "v(ibias)", *(f"v({node})" for node in self.stress_nodes)]
        saves = list(dict.fromkeys(saves))
        analysis = [f"save {' '.join(saves)}", f"tran {STEP} {stop_ns}n 0 {STEP}",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(saves)}"]
        path = self.simulate(name, self.deck(name, params, NOISE_SOURCE, analysis), "wave.txt")
        table = measure.read_table(path, saves)
        time = table["time"]
        diff = table["v(xvco.outp)"] - table["v(xvco.outn)"]
        settle_from = (stop_ns - SETTLED_NS) * 1e-9
        last = time >= settle_from
        result = {"band": band, "amp": amp, "vctrl": vctrl}
        try:
            result["f_ghz"] = measure.frequency(time, diff, settle_from) / 1e9
            result["amp_vppd"] = measure.amplitude(time, diff, settle_from)
        except measure.MeasureError:
            # a code below the start-up code: the tester reads no count and the detector's floor
            result["f_ghz"], result["amp_vppd"] = 0.0, 0.0
        result["det_v"] = float(np.mean(table["v(det)"][time >= (stop_ns - DET_AVERAGE_NS) * 1e-9]))
        result["drain_peak_v"] = float(max(table["v(xvco.outp)"].max(), table["v(xvco.outn)"].max()))
        waves = {node: table[f"v({node})"] for node in self.stress_nodes}
        zero = np.zeros_like(time)
        result["stress_v"] = measure.stress({device: [waves.get(node, zero) for node in nodes]
                                             for device, nodes in self.core_devices})
        if result["amp_vppd"] > 0:
            result["startup_ns"] = measure.startup_time(time, diff, T_ENABLE * 1e-9, result["amp_vppd"]) * 1e9
        # the bench's bias source hangs from the supply, so it is taken out there and counted at the IBIAS pin
        supply = float(np.mean(-table["i(vdd)"][last]))
        bias_pin = float(np.mean(table["v(ibias)"][last]))
        bias = bias_a(self.temp)
        result["power_mw"] = ((supply - bias) * self.vdd + bias * bias_pin) * 1e3
        self.results[key] = result
        return result

    def many(self, points):
        with ThreadPoolExecutor(JOBS) as pool:
            return list(pool.map(lambda point: self.run(*point), points))

    # what the tester reads

    def frequencies(self, amp, stop_ns=SCAN_NS):
        def evaluate(bands):
            return {r["band"]: r["f_ghz"] for r in self.many([(b, amp, TRIM_CONTROL, stop_ns) for b in bands])}
        return evaluate

    def readings(self, band):
        def evaluate(amps):
            return {r["amp"]: vppd_from_det(r["det_v"]) for r in self.many([(band, a, TRIM_CONTROL, TRIM_NS) for a in amps])}
        return evaluate

    def trim(self):
        """The tester's procedure on the transistors, which are then the tester's part at the bench's own
        temperature: band 16's AMP as the scan code, the band nearest the target there, then AMP and the band walk
        at the trimmed code. A dict of the codes and the target."""
        target = tester.target_hz(self.temp) / 1e9
        scan_amp = search.nearer_code(self.readings(tester.SCAN_BAND), TARGET_VPPD, AMP_CODES)
        scanned = search.nearest_band(self.frequencies(scan_amp), target, BANDS)

        def trim_code(band):
            return search.nearer_code(self.readings(band), TARGET_VPPD, AMP_CODES)

        def around(band, amp):
            near = {band: self.run(band, amp, TRIM_CONTROL, TRIM_NS)["f_ghz"]}
            near.update(self.frequencies(amp)([b for b in (band - 1, band + 1) if 0 <= b < BANDS]))
            # a band that does not oscillate is no neighbour
            return {b: f for b, f in near.items() if b == band or f > 0}

        band, amp, near = search.settle_band(scanned, trim_code, around, target, BANDS)
        return {"test_temp_c": self.temp, "target_ghz": target, "scan_amp_code": scan_amp, "scan_band_code": scanned,
                "band_code": band, "amp_code": amp, "near": near}


def main():
    try:
        env = environment()
        test_temp, held_only = test_temperature()
        corner_temp = float(env["temp"])
        bench = Bench(env)
        print(f"test_temp_c = {test_temp:g}")
        print(f"temperature_c = {corner_temp:g}")
        if held_only:
            print("a row names the test temperature: the held codes and their neighbours alone", file=sys.stderr)
        density = bench.size_noise()
        print(f"noise_density_pa = {density * 1e12:.4f}")

        # the tester's procedure on the model at the test temperature
        folder = Path(env["dir"])
        params = model.corner_params(env, temp=test_temp, folder=folder / f"model_{test_temp:g}C")
        trim = model.tester_trim(params, folder / "tester", test_temp)
        band, amp, scan_amp = trim["band_code"], trim["amp_code"], trim["scan_amp_code"]
        for name, value in trim.items():
            # what the procedure read on the model, apart from the transistors' DET below
            print(f"{'trim_' if name.startswith('det_') else ''}{name} = {value}")

        # the chosen codes held at the corner's own temperature, DET at 0.9 V, and the neighbours at 0.9 V
        # DET is read at 0.9 V only, so the control ends need no settled DET
        chosen_points = [(band, amp, v, TRIM_NS if v == TRIM_CONTROL else SCAN_NS) for v in CONTROLS]
        neighbours = [(b, amp, TRIM_CONTROL, SCAN_NS) for b in (band - 1, band + 1) if 0 <= b < BANDS]
        edges, scans, other = [], [], []
        if not held_only:
            # the band edges and the middle bands at both control ends, and the scan code on bands 0 and 31
            edges = [(b, amp, v, SCAN_NS) for b in (0, BANDS - 1, 15, 16) for v in (CONTROLS[0], CONTROLS[-1])]
            scans = [(b, scan_amp, TRIM_CONTROL, TRIM_NS if (b, scan_amp) == (band, amp) else SCAN_NS)
                     for b in (0, BANDS - 1)]
            # the other code of the procedure's last pair, where the transistors' DET must fall on the other side of
            # the target; only where the transistors run at the test temperature
            other_amp = amp - 1 if trim["det_reading_vppd"] >= TARGET_VPPD else amp + 1
            if test_temp == corner_temp and 0 <= other_amp < AMP_CODES:
                other = [(band, other_amp, TRIM_CONTROL, TRIM_NS)]
        bench.many(chosen_points + neighbours + edges + scans + other)
        run = {(p[0], p[2]): bench.run(*p) for p in chosen_points + neighbours + edges}

        # the detector's reading through its stated transfer, against the tank's own amplitude
        trimmed = run[(band, TRIM_CONTROL)]
        reading = vppd_from_det(trimmed["det_v"])
        print(f"det_reading_vppd = {reading:.4f}")
        print(f"det_tank_vppd = {trimmed['amp_vppd']:.4f}")
        print(f"det_error_pct = {100 * (reading - trimmed['amp_vppd']) / trimmed['amp_vppd']:.3f}")
        if other:
            other_reading = vppd_from_det(bench.run(*other[0])["det_v"])
            print(f"other_amp_code = {other_amp}")
            print(f"det_reading_other_vppd = {other_reading:.4f}")
            print(f"det_same_choice = {same_choice(amp, reading, other_amp, other_reading)}")

        if held_only:
            for (b, v), result in sorted(run.items()):
                print_run(f"b{b}_v{str(v).replace('.', 'p')}", result)
        else:
            # the model at the corner's own temperature, for its agreement with the transistors
            if test_temp == corner_temp:
                corner_params = params
            else:
                corner_params = model.corner_params(env, temp=corner_temp, folder=folder / f"model_{corner_temp:g}C")
            vco_model = model.Model(corner_params, folder / "model")
            for (b, v), result in sorted(run.items()):
                print_run(f"b{b}_v{str(v).replace('.', 'p')}", result, vco_model.at(b, amp, v))
            scanned = {point[0]: bench.run(*point) for point in scans}
            for b, result in scanned.items():
                print_run(f"scan_b{b}_v0p9", result, vco_model.at(b, scan_amp, TRIM_CONTROL))
            # the band scan's stress, at the scan code on the two end bands
            print(f"scan_stress_v = {max(r['stress_v'] for r in scanned.values()):.4f}")

        chosen = [run[(band, v)] for v in CONTROLS]
        low, high = measure.extremes([r["amp_vppd"] for r in chosen])
        print(f"amplitude_min_vppd = {low:.4f}")
        print(f"amplitude_max_vppd = {high:.4f}")
        print(f"stress_v = {max(r['stress_v'] for r in chosen):.4f}")

        # the trim point must leave the PLL room on both sides, and the band must reach the target
        f_chosen = [r["f_ghz"] for r in chosen]
        near = {b: run[(b, TRIM_CONTROL)]["f_ghz"] for b in (band - 1, band, band + 1) if 0 <= b < BANDS}
        step = np.mean([abs(near[b] - near[band]) for b in near if b != band])
        share = min(f_chosen[0] - f_chosen[1], f_chosen[1] - f_chosen[2]) / step
        print(f"band_step_mhz = {step * 1e3:.2f}")
        print(f"control_share_of_step = {share:.3f}")
        above = near[band - 1] if band > 0 else near[band]
        under = near[band + 1] if band < BANDS - 1 else near[band]
        print(f"bracket_margin_mhz = {min(above - TARGET_GHZ, TARGET_GHZ - under) * 1e3:.2f}")
        reach = min(max(f_chosen) - TARGET_GHZ, TARGET_GHZ - min(f_chosen))
        print(f"reach_margin_mhz = {reach * 1e3:.2f}")

        # power with every block, at the chosen codes
        print(f"power_mw = {trimmed['power_mw']:.3f}")
        if held_only:
            return 0

        ends = [run[(b, v)] for b in (0, BANDS - 1) for v in (CONTROLS[0], CONTROLS[-1])]
        print(f"startup_ns = {max(r['startup_ns'] for r in ends):.2f}")
        print(f"f_top_ghz = {max(r['f_ghz'] for r in ends if r['band'] == 0):.5f}")
        print(f"f_bottom_ghz = {min(r['f_ghz'] for r in ends if r['band'] == BANDS - 1):.5f}")
        overlap = measure.overlap_pct([run[(15, v)]["f_ghz"] for v in (CONTROLS[0], CONTROLS[-1])],
                                      [run[(16, v)]["f_ghz"] for v in (CONTROLS[0], CONTROLS[-1])])
        print(f"overlap_15_16_pct = {overlap:.2f}")

        # the model against the transistors at the corner's temperature: frequency at the four bands and both
        # control ends at the trimmed code, and at bands 0 and 31 at the scan code; amplitude at the chosen codes
        errors = [model_error_pct(vco_model.at(b, amp, v)["f_ghz"], run[(b, v)]["f_ghz"])
                  for b in (0, 15, 16, BANDS - 1) for v in (CONTROLS[0], CONTROLS[-1])]
        errors += [model_error_pct(vco_model.at(b, scan_amp, TRIM_CONTROL)["f_ghz"], result["f_ghz"])
                   for b, result in scanned.items()]
        print(f"model_error_pct = {max(errors):.3f}")
        swing_errors = [model_error_pct(vco_model.at(band, amp, v)["amp_vppd"], run[(band, v)]["amp_vppd"]) for v in CONTROLS]
        print(f"model_amp_error_pct = {max(swing_errors):.2f}")
    except (BenchError, search.SearchError, measure.MeasureError, model.ModelError, characterise.CharacteriseError,
            ValueError, KeyError) as problem:
        print(f"trimmed bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


def print_run(tag, result, predicted=None):
    """One transistor run's figures, and the model's beside them."""
    print(f"f_{tag}_ghz = {result['f_ghz']:.5f}")
    if predicted is not None:
        print(f"model_f_{tag}_ghz = {predicted['f_ghz']:.5f}")
    print(f"amp_{tag}_vppd = {result['amp_vppd']:.4f}")
    if predicted is not None:
        print(f"model_amp_{tag}_vppd = {predicted['amp_vppd']:.4f}")
    print(f"stress_{tag}_v = {result['stress_v']:.4f}")
    if "startup_ns" in result:
        print(f"startup_{tag}_ns = {result['startup_ns']:.2f}")


def model_error_pct(predicted, measured):
    """Error of a model figure against the transistors', in percent of the transistors' (0 reads as a failure)."""
    if measured <= 0:
        raise measure.MeasureError("the transistors did not oscillate at a model checkpoint")
    return 100 * abs(predicted - measured) / measured


if __name__ == "__main__":
    sys.exit(main())
