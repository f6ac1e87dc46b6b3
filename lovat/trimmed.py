"""Trimmed bench: the tester's search on the tank core and detector, then the chosen codes from EN.

Run by signoff as a command at each corner. It simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
prints its figures as 'name = number'."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lovat import measure
from lovat.detector_transfer import vppd_from_det
from lovat.netlist import device_terminals, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
TARGET_GHZ = 2.5
TARGET_VPPD = 0.6
CONTROL_ENDS = (0.3, 1.5)
TRIM_CONTROL = 0.9
BANDS = 32
AMP_CODES = 16
JOBS = 2
NOISE_STEP = 10e-12
NOISE_SEED = 20261225
# the buffer's input per side: 7 fF by AC at 3 GHz, about 10 fF from the whole circuit's frequency at tt
C_BUFFER = "10f"

# run lengths in ns: search runs take a frequency or a settled DET, the from-EN runs a settled amplitude
T_ENABLE = 2.0
SEARCH_NS = 90.0
DET_NS = 400.0
FROM_EN_NS = 180.0
SETTLED_NS = 30.0


class BenchError(Exception):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "temp")}
    except KeyError as missing:
        raise BenchError(f"run by signoff only: {missing} is not set") from None


class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = Path(env["dir"]) / "runs"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["vdd"])
        self.circuits = read_subcircuits([env["netlist"], ROOT / "spice" / "tank_core.spice"])
        self.core_devices = device_terminals(self.circuits, "tank_core", "xt", {
            port: (node.lower() if node != "VSS" else "0") for port, node in zip(self.circuits["tank_core"]["ports"], [
                "OUTP", "OUTN", "IBIAS", "NBIAS", "EN", "VCTRL", "B0", "B1", "B2", "B3", "B4", "A0", "A1", "A2", "A3", "VDD", "VSS"])})
        if not self.core_devices:
            raise BenchError("found no device in tank_core")
        self.noise_file = None
        self.results = {}

    # one ngspice run

    def deck(self, name, body, params, stop_ns, saves, analysis=None):
        lines = [f"* trimmed bench run {name} at {self.env['corner']}",
                 f'.include "{self.env["header"]}"',
                 f'.include "{self.env["netlist"]}"',
                 f'.include "{ROOT / "spice" / "tank_core.spice"}"',
                 f'.include "{ROOT / "spice" / "vco.spice"}"',
                 f'.include "{ROOT / "build" / "tank" / "coil.spice"}"',
                 *(f".param {key}={value}" for key, value in params.items()),
                 f'.include "{ROOT / "benches" / body}"',
                 ".control", "set num_threads=1"]
        if analysis:
            lines += analysis
        else:
            lines += [f"save {' '.join(saves)}",
                      f"tran 2p {stop_ns}n 0 2p",
                      "set wr_singlescale", "set wr_vecnames",
                      f"wrdata wave.txt {' '.join(saves)}"]
        lines += ["rusage time", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, text, wants="wave.txt"):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.noise_file is not None:
            (folder / "noise.txt").write_text(self.noise_file)
        (folder / "deck.sp").write_text(text)
        (folder / wants).unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).split("\n") if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
        if done.returncode != 0 or bad or not (folder / wants).is_file():
            raise BenchError(f"run {name} failed: {(bad or ['exit code ' + str(done.returncode)])[0][:160]}; see {folder}/run.log")
        return folder / wants

    # the tank's noise

    def size_noise(self):
        params = {"band": 16, "amp": 8, "vctrl": TRIM_CONTROL, "t_en": "10p", "c_buffer": C_BUFFER}
        analysis = ["op", "noise v(outp,outn) Itest lin 1 2.5e9 2.5e9",
                    "setplot noise1", "let density = inoise_spectrum",
                    "echo \"$&density\" > density.txt"]
        body = self.deck("noise", "tank_run.cir", params, 0, [], analysis)
        # .noise needs a small-signal input across the tank, and no file source
        body = body.replace(".model tank_noise", "* .model tank_noise")
        body = body.replace('.include "' + str(ROOT / "benches" / "tank_run.cir") + '"',
                            '.include "' + str(ROOT / "benches" / "tank_run.cir") + '"\nItest outp outn dc 0 ac 1')
        folder = self.folder / "noise"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "noise.txt").write_text("0 0\n1 0\n")
        path = self.simulate("noise", body, "density.txt")
        try:
            density = float(path.read_text().split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"the noise run gave no density: {path.read_text()[:80]!r}") from None
        if not 1e-13 < density < 1e-9:
            raise BenchError(f"tank noise density {density:.3e} A/rtHz lies outside 0.1 pA to 1 nA")
        rng = np.random.default_rng(NOISE_SEED + int(os.environ.get("SIGNOFF_SEED") or 0))
        time = np.arange(0, (max(DET_NS, FROM_EN_NS) + 10) * 1e-9, NOISE_STEP)
        sigma = density / math.sqrt(2 * NOISE_STEP)
        current = rng.normal(0, sigma, time.size)
        self.noise_file = "".join(f"{t:.6e} {i:.6e}\n" for t, i in zip(time, current))
        return density

    # tank runs

    def tank_run(self, band, amp, vctrl, stop_ns, whole=False):
        key = (band, amp, vctrl, stop_ns, whole)
        if key in self.results:
            return self.results[key]
        name = f"{'vco' if whole else 'tank'}_b{band}_a{amp}_v{vctrl:g}_{stop_ns:g}ns"
        params = {"band": band, "amp": amp, "vctrl": vctrl, "t_en": f"{T_ENABLE}n", "c_buffer": C_BUFFER}
        prefix = "xvco." if whole else ""
        nodes = {"outp": f"v({prefix}outp)", "outn": f"v({prefix}outn)"}
        saves = [nodes["outp"], nodes["outn"], "v(det)"]
        stress_nodes = []
        if not whole:
            stress_nodes = sorted({node for _, terminals in self.core_devices for node in terminals if node != "0"})
            saves += [f"v({node})" for node in stress_nodes]
        else:
            saves += ["i(vdd)", "v(ibias)"]
        body = "vco_run.cir" if whole else "tank_run.cir"
        path = self.simulate(name, self.deck(name, body, params, stop_ns, saves))
        table = measure.read_table(path, saves)
        time = table["time"]
        diff = table[saves[0]] - table[saves[1]]
        settle_from = (stop_ns - SETTLED_NS) * 1e-9
        result = {"band": band, "amp": amp, "vctrl": vctrl}
        result["f_ghz"] = measure.frequency(time, diff, settle_from) / 1e9
        result["amp_vppd"] = measure.amplitude(time, diff, settle_from)
        last = time >= settle_from
        result["det_v"] = float(np.mean(table["v(det)"][last]))
        if not whole:
            result["startup_ns"] = measure.startup_time(time, diff, T_ENABLE * 1e-9, result["amp_vppd"]) * 1e9
            waves = {node: table[f"v({node})"] for node in stress_nodes}
            zero = np.zeros_like(time)
            result["stress_v"] = measure.stress({device: [waves.get(node, zero) for node in terminals]
                                                 for device, terminals in self.core_devices})
        else:
            supply = -table["i(vdd)"][last]
            # the bench's 20 uA bias source hangs from the supply, so it is taken out there and counted at the IBIAS pin
            bias = 20e-6
            result["power_mw"] = ((float(np.mean(supply)) - bias) * self.vdd + bias * float(np.mean(table["v(ibias)"][last]))) * 1e3
        self.results[key] = result
        return result

    def many(self, points):
        with ThreadPoolExecutor(JOBS) as pool:
            return list(pool.map(lambda point: self.tank_run(*point), points))

    # the tester's search

    def search_band(self, amp):
        """Band nearest TARGET_GHZ at TRIM_CONTROL; frequency falls as the band code rises."""
        def f(band):
            return self.tank_run(band, amp, TRIM_CONTROL, SEARCH_NS)["f_ghz"]

        self.many([(0, amp, TRIM_CONTROL, SEARCH_NS), (BANDS - 1, amp, TRIM_CONTROL, SEARCH_NS)])
        low, high = 0, BANDS - 1
        if f(low) <= TARGET_GHZ:
            return low
        if f(high) >= TARGET_GHZ:
            return high
        while high - low > 1:
            thirds = sorted({low + (high - low) // 3, low + 2 * (high - low) // 3} - {low, high}) or [(low + high) // 2]
            self.many([(band, amp, TRIM_CONTROL, SEARCH_NS) for band in thirds])
            for band in thirds:
                if f(band) >= TARGET_GHZ:
                    low = max(low, band)
                else:
                    high = min(high, band)
        return low if abs(f(low) - TARGET_GHZ) <= abs(f(high) - TARGET_GHZ) else high

    def search_amp(self, band):
        """Lowest AMP code whose DET reading reaches the target; the reading rises with the code."""
        def reads(amp):
            return vppd_from_det(self.tank_run(band, amp, TRIM_CONTROL, DET_NS)["det_v"])

        low, high = -1, AMP_CODES - 1
        while high - low > 1:
            thirds = sorted({low + max(1, (high - low) // 3), low + max(1, 2 * (high - low) // 3)} - {low, high} - {-1})
            self.many([(band, amp, TRIM_CONTROL, DET_NS) for amp in thirds])
            for amp in thirds:
                if reads(amp) >= TARGET_VPPD:
                    high = min(high, amp)
                else:
                    low = max(low, amp)
        return high


def main():
    try:
        env = environment()
        bench = Bench(env)
        density = bench.size_noise()
        print(f"noise_density_pa = {density * 1e12:.4f}")

        band = bench.search_band(amp=8)
        neighbours = [b for b in (band - 1, band + 1) if 0 <= b < BANDS]
        bench.many([(b, 8, TRIM_CONTROL, SEARCH_NS) for b in neighbours])
        amp = bench.search_amp(band)
        print(f"band_code = {band}")
        print(f"amp_code = {amp}")

        # the detector's reading through its stated transfer, against the tank's own amplitude
        trimmed = bench.tank_run(band, amp, TRIM_CONTROL, DET_NS)
        reading = vppd_from_det(trimmed["det_v"])
        print(f"det_reading_vppd = {reading:.4f}")
        print(f"det_tank_vppd = {trimmed['amp_vppd']:.4f}")
        print(f"det_error_pct = {100 * (reading - trimmed['amp_vppd']) / trimmed['amp_vppd']:.3f}")

        # the chosen codes, the band edges and the middle bands from EN
        points = [(b, amp, v, FROM_EN_NS) for b in dict.fromkeys((band, 0, BANDS - 1, 15, 16)) for v in (0.3, 0.9, 1.5)]
        bench.many(points)
        run = {(b, v): bench.tank_run(b, amp, v, FROM_EN_NS) for b, _, v, _ in points}
        for (b, v), result in sorted(run.items()):
            tag = f"b{b}_v{str(v).replace('.', 'p')}"
            print(f"f_{tag}_ghz = {result['f_ghz']:.5f}")
            print(f"amp_{tag}_vppd = {result['amp_vppd']:.4f}")
            print(f"stress_{tag}_v = {result['stress_v']:.4f}")
            print(f"startup_{tag}_ns = {result['startup_ns']:.2f}")

        chosen = [run[(band, v)] for v in (0.3, 0.9, 1.5)]
        low, high = measure.extremes([r["amp_vppd"] for r in chosen])
        print(f"amplitude_min_vppd = {low:.4f}")
        print(f"amplitude_max_vppd = {high:.4f}")
        print(f"stress_v = {max(r['stress_v'] for r in chosen):.4f}")

        edges = [run[(b, v)] for b in (0, BANDS - 1) for v in (0.3, 0.9, 1.5)]
        print(f"startup_ns = {max(r['startup_ns'] for r in edges if r['vctrl'] in CONTROL_ENDS):.2f}")
        print(f"f_top_ghz = {max(r['f_ghz'] for r in edges if r['band'] == 0):.5f}")
        print(f"f_bottom_ghz = {min(r['f_ghz'] for r in edges if r['band'] == BANDS - 1):.5f}")
        overlap = measure.overlap_pct([run[(15, v)]["f_ghz"] for v in (0.3, 0.9, 1.5)],
                                      [run[(16, v)]["f_ghz"] for v in (0.3, 0.9, 1.5)])
        print(f"overlap_15_16_pct = {overlap:.2f}")

        # the trim point must leave the PLL room on both sides, and the band must reach the target
        f = {b: bench.tank_run(b, 8, TRIM_CONTROL, SEARCH_NS)["f_ghz"] for b in (band, *neighbours)}
        step = np.mean([abs(f[b] - f[band]) for b in neighbours])
        f_chosen = [r["f_ghz"] for r in chosen]
        share = min(f_chosen[0] - f_chosen[1], f_chosen[1] - f_chosen[2]) / step
        print(f"band_step_mhz = {step * 1e3:.2f}")
        print(f"control_share_of_step = {share:.3f}")
        above = f[band - 1] if band > 0 else f[band]
        below = f[band + 1] if band < BANDS - 1 else f[band]
        print(f"bracket_margin_mhz = {min(above - TARGET_GHZ, TARGET_GHZ - below) * 1e3:.2f}")
        reach = min(max(f_chosen) - TARGET_GHZ, TARGET_GHZ - min(f_chosen))
        print(f"reach_margin_mhz = {reach * 1e3:.2f}")

        # power with every block, at the chosen codes
        power = bench.tank_run(band, amp, TRIM_CONTROL, SEARCH_NS, whole=True)
        print(f"power_mw = {power['power_mw']:.3f}")
        print(f"f_whole_ghz = {power['f_ghz']:.5f}")
        print(f"amp_whole_vppd = {power['amp_vppd']:.4f}")
    except (BenchError, measure.MeasureError, ValueError, KeyError) as problem:
        print(f"trimmed bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
