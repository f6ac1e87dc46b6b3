"""Trimmed bench: the tester's procedure on the model of the corner, then the whole VCO at the chosen codes.

Run by signoff as a command at each corner. It simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
prints its figures as 'name = number'. Bench.trim(), the same search on the transistors, serves make bands."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lovat import characterise, measure, model, search
from lovat.detector_transfer import vppd_from_det
from lovat.netlist import device_terminals, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
TARGET_GHZ = 2.5
TARGET_VPPD = 0.6
TRIM_CONTROL = 0.9
CONTROLS = (0.3, 0.9, 1.5)
BANDS = 32
AMP_CODES = 16
# the band scan's AMP code: at least 0.5 Vppd on every band at ss, 85 C, 1.71 V with R/C high (AMP 10 gave 0.48)
SCAN_AMP = 12
JOBS = 2
NOISE_STEP = 10e-12
NOISE_SEED = 20261225
BIAS_A = 20e-6

# run lengths in ns: frequency runs need a settled tank, DET and start-up runs a settled DET and amplitude
T_ENABLE = 2.0
SCAN_NS = 70.0
TRIM_NS = 120.0
SETTLED_NS = 30.0
DET_AVERAGE_NS = 10.0
STEP = "4p"

# the bench's nodes for the ports of vco
VCO_NODES = ["vdd", "0", "ibias", "en", "vctrl", "b0", "b1", "b2", "b3", "b4", "a0", "a1", "a2", "a3",
             "test_en", "ck_out", "ck_div", "det"]


class BenchError(Exception):
    pass


# signoff's settings for a command: dir, header, netlist, corner, vdd and temp
environment = model.environment


class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = Path(env["dir"]) / "runs"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["vdd"])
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

    def deck(self, name, params, extra, analysis):
        lines = [f"* trimmed bench run {name} at {self.env['corner']}",
                 f'.include "{self.env["header"]}"',
                 *(f'.include "{source}"' for source in self.sources),
                 *(f".param {key}={value}" for key, value in params.items()),
                 f'.include "{ROOT / "benches" / "vco_run.cir"}"',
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
        (folder / "run.log").write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).split("\n")
               if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
        if done.returncode != 0 or bad or not (folder / wants).is_file():
            raise BenchError(f"run {name} failed: {(bad or ['exit code ' + str(done.returncode)])[0][:160]}; see {folder}/run.log")
        return folder / wants

    # the tank's noise

    def size_noise(self, band=16, amp=8):
        """The tank's noise current density at the operating point, in A/rtHz; it also sets the noise source of
        the runs from EN."""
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
        time = np.arange(0, (TRIM_NS + 10) * 1e-9, NOISE_STEP)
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
        noise = [".model tank_noise filesource (file=\"noise.txt\" amploffset=[0] amplscale=[1] timeoffset=0 "
                 "timescale=1 timerelative=false amplstep=false)",
                 "Anoise %id([xvco.outp xvco.outn]) tank_noise"]
        analysis = [f"save {' '.join(saves)}", f"tran {STEP} {stop_ns}n 0 {STEP}",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(saves)}"]
        path = self.simulate(name, self.deck(name, params, noise, analysis), "wave.txt")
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
        result["power_mw"] = ((supply - BIAS_A) * self.vdd + BIAS_A * bias_pin) * 1e3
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
        """Band at the scan code, then AMP, then the band nearest the target at the trimmed code."""
        scanned = search.nearest_band(self.frequencies(SCAN_AMP), TARGET_GHZ, BANDS)

        def trim_code(band):
            return search.first_code_reaching(self.readings(band), TARGET_VPPD, AMP_CODES)

        def around(band, amp):
            near = {band: self.run(band, amp, TRIM_CONTROL, TRIM_NS)["f_ghz"]}
            near.update(self.frequencies(amp)([b for b in (band - 1, band + 1) if 0 <= b < BANDS]))
            return near

        band, amp, near = search.settle_band(scanned, trim_code, around, TARGET_GHZ, BANDS)
        return scanned, band, amp, near


def main():
    try:
        env = environment()
        bench = Bench(env)
        print(f"temperature_c = {float(env['temp']):g}")
        density = bench.size_noise()
        print(f"noise_density_pa = {density * 1e12:.4f}")

        # the tester's procedure on the model of this corner
        params = model.corner_params(env)
        vco_model = model.Model(params, Path(env["dir"]) / "model")
        trim = model.tester_trim(params, Path(env["dir"]) / "tester")
        band, amp = trim["band_code"], trim["amp_code"]
        for name, value in trim.items():
            print(f"{name} = {value}")

        # the chosen codes from EN, DET at 0.9 V; the band edges and the middle bands at both control ends
        chosen_points = [(band, amp, v, TRIM_NS) for v in CONTROLS]
        edges = [(b, amp, v, SCAN_NS) for b in (0, BANDS - 1, 15, 16) for v in (CONTROLS[0], CONTROLS[-1])]
        neighbours = [(b, amp, TRIM_CONTROL, SCAN_NS) for b in (band - 1, band + 1) if 0 <= b < BANDS]
        # the code below the chosen one, where the transistors' DET must read under the target for the model's
        # choice to be the tester's on silicon
        below = [(band, amp - 1, TRIM_CONTROL, TRIM_NS)] if amp > 0 else []
        bench.many(chosen_points + edges + neighbours + below)
        run = {(p[0], p[2]): bench.run(*p) for p in chosen_points + edges + neighbours}

        # the detector's reading through its stated transfer, against the tank's own amplitude
        trimmed = run[(band, TRIM_CONTROL)]
        reading = vppd_from_det(trimmed["det_v"])
        print(f"det_reading_vppd = {reading:.4f}")
        print(f"det_tank_vppd = {trimmed['amp_vppd']:.4f}")
        print(f"det_error_pct = {100 * (reading - trimmed['amp_vppd']) / trimmed['amp_vppd']:.3f}")
        if below:
            print(f"det_reading_below_vppd = {vppd_from_det(bench.run(*below[0])['det_v']):.4f}")

        for (b, v), result in sorted(run.items()):
            tag = f"b{b}_v{str(v).replace('.', 'p')}"
            predicted = vco_model.at(b, amp, v)
            print(f"f_{tag}_ghz = {result['f_ghz']:.5f}")
            print(f"model_f_{tag}_ghz = {predicted['f_ghz']:.5f}")
            print(f"amp_{tag}_vppd = {result['amp_vppd']:.4f}")
            print(f"model_amp_{tag}_vppd = {predicted['amp_vppd']:.4f}")
            print(f"stress_{tag}_v = {result['stress_v']:.4f}")
            if "startup_ns" in result:
                print(f"startup_{tag}_ns = {result['startup_ns']:.2f}")

        chosen = [run[(band, v)] for v in CONTROLS]
        low, high = measure.extremes([r["amp_vppd"] for r in chosen])
        print(f"amplitude_min_vppd = {low:.4f}")
        print(f"amplitude_max_vppd = {high:.4f}")
        print(f"stress_v = {max(r['stress_v'] for r in chosen):.4f}")

        ends = [run[(b, v)] for b in (0, BANDS - 1) for v in (CONTROLS[0], CONTROLS[-1])]
        print(f"startup_ns = {max(r['startup_ns'] for r in ends):.2f}")
        print(f"f_top_ghz = {max(r['f_ghz'] for r in ends if r['band'] == 0):.5f}")
        print(f"f_bottom_ghz = {min(r['f_ghz'] for r in ends if r['band'] == BANDS - 1):.5f}")
        overlap = measure.overlap_pct([run[(15, v)]["f_ghz"] for v in (CONTROLS[0], CONTROLS[-1])],
                                      [run[(16, v)]["f_ghz"] for v in (CONTROLS[0], CONTROLS[-1])])
        print(f"overlap_15_16_pct = {overlap:.2f}")

        # the model against the transistors: frequency at the four bands and both control ends, amplitude at
        # the chosen codes
        errors = [model_error_pct(vco_model.at(b, amp, v)["f_ghz"], run[(b, v)]["f_ghz"])
                  for b in (0, 15, 16, BANDS - 1) for v in (CONTROLS[0], CONTROLS[-1])]
        print(f"model_error_pct = {max(errors):.3f}")
        swing_errors = [model_error_pct(vco_model.at(band, amp, v)["amp_vppd"], run[(band, v)]["amp_vppd"]) for v in CONTROLS]
        print(f"model_amp_error_pct = {max(swing_errors):.2f}")

        # the trim point must leave the PLL room on both sides, and the band must reach the target
        near = {b: run[(b, TRIM_CONTROL)]["f_ghz"] for b in (band - 1, band, band + 1) if 0 <= b < BANDS}
        neighbours_of = [b for b in near if b != band]
        step = np.mean([abs(near[b] - near[band]) for b in neighbours_of])
        f_chosen = [r["f_ghz"] for r in chosen]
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
    except (BenchError, search.SearchError, measure.MeasureError, model.ModelError, characterise.CharacteriseError,
            ValueError, KeyError) as problem:
        print(f"trimmed bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


def model_error_pct(predicted, measured):
    """Error of a model figure against the transistors', in percent of the transistors' (0 reads as a failure)."""
    if measured <= 0:
        raise measure.MeasureError("the transistors did not oscillate at a model checkpoint")
    return 100 * abs(predicted - measured) / measured


if __name__ == "__main__":
    sys.exit(main())
