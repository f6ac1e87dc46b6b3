"""Entry bench: the whole VCO on transistors through the tester's own entry into test mode, then the procedure on
the model of the corner with that first reading.

Run by signoff as a command at each corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it prints its figures as
'name = number'. The procedure (lovat.tester, through lovat.tester_cocotb) raises EN, waits four REFCLK cycles,
raises TEST_EN, sets the scan band and AMP 0 and reads DET 300 ns later. The transistor run makes that sequence at the
corner's own temperature with band 16 and AMP 0 held throughout, and runs on to 600 ns after TEST_EN, where DET has
settled. The procedure then trims at the corner's temperature on the model made from the bench's own block runs,
with its first DET reading taken from the transistors at the instant it reads; every later reading is the model's.
trim_completes is 1 when the procedure trims the part on those readings and 0 when it stops with an error."""

import sys
from pathlib import Path

import numpy as np

from lovat import characterise, measure, model, tester, tester_cocotb, trimmed
from lovat.detector_transfer import vppd_from_det

T_ENABLE_NS = trimmed.T_ENABLE
# the procedure's entry: EN, four REFCLK cycles of 6.4 ns, then TEST_EN
T_TEST_NS = T_ENABLE_NS + tester_cocotb.RESET_CYCLES * tester_cocotb.REFCLK_PS / 1000
T_READ_NS = T_TEST_NS + tester.SETTLE_NS
# DET's settled value: the mean of the last 10 ns of a run that ends 600 ns after TEST_EN
STOP_NS = T_TEST_NS + 2 * tester.SETTLE_NS
FINAL_NS = 10.0
TOLERANCE_V = 1e-3
# the tank's swing over the 10 ns before the reading
SWING_NS = 10.0


def entry_run(bench, band=tester.SCAN_BAND, amp=0):
    """The whole VCO from EN with TEST_EN raised as the procedure raises it: the waveforms as a table."""
    name = f"entry_b{band}_a{amp}"
    params = {"band": band, "amp": amp, "vctrl": tester.TRIM_CONTROL, "t_en": f"{T_ENABLE_NS:g}n"}
    test_en = f"Vtest test_en_src 0 pwl(0 0 {T_TEST_NS:g}n 0 {T_TEST_NS + 0.1:g}n {{vdd}})"
    # the PLL's loop filter on the control pin, behind the source's 1 kohm
    extra = [*trimmed.NOISE_SOURCE, "Cctrl vctrl 0 20p"]
    saves = ["v(xvco.outp)", "v(xvco.outn)", "v(det)", "v(xvco.nbias)", "v(xvco.xdet.vs)", "v(xvco.xdet.vr)"]
    analysis = [f"save {' '.join(saves)}", f"tran {trimmed.STEP} {STOP_NS:g}n 0 {trimmed.STEP}",
                "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(saves)}"]
    path = bench.simulate(name, bench.deck(name, params, extra, analysis, test_en=test_en), "wave.txt")
    return measure.read_table(path, saves)


def entry_figures(table):
    """The figures of one entry run: DET as read and settled, its settling from TEST_EN, the bias line's least
    value after TEST_EN against its value before, the hold nodes' peak and the tank's swing at the reading."""
    time = table["time"]
    det = table["v(det)"]
    stop = time[-1]
    last = time >= stop - FINAL_NS * 1e-9
    final = float(np.mean(det[last]))
    read = measure.value_at(time, det, T_READ_NS * 1e-9)
    settle = measure.settle_time(time, det, T_TEST_NS * 1e-9, final, TOLERANCE_V)
    before = (time >= (T_TEST_NS - 10) * 1e-9) & (time < T_TEST_NS * 1e-9)
    after = time >= T_TEST_NS * 1e-9
    nbias = table["v(xvco.nbias)"]
    if not before.any():
        raise measure.MeasureError("no sample in the 10 ns before TEST_EN")
    diff = table["v(xvco.outp)"] - table["v(xvco.outn)"]
    swing_from = (T_READ_NS - SWING_NS) * 1e-9
    try:
        swing = measure.amplitude(time[time <= T_READ_NS * 1e-9], diff[time <= T_READ_NS * 1e-9], swing_from)
    except measure.MeasureError:
        # AMP 0 below the start-up code: no swing
        swing = 0.0
    return {
        "det_read_v": read,
        "det_final_v": final,
        "read_error_mv": 1e3 * abs(read - final),
        "entry_settle_ns": 1e9 * settle,
        "nbias_before_v": float(np.mean(nbias[before])),
        "nbias_least_v": float(nbias[after].min()),
        "hold_peak_v": float(max(table["v(xvco.xdet.vs)"][after].max(), table["v(xvco.xdet.vr)"][after].max())),
        "tank_read_vppd": swing,
    }


def main():
    try:
        env = model.environment()
        temp = float(env["temp"])
        bench = trimmed.Bench(env)
        print(f"temperature_c = {temp:g}")
        bench.size_noise(stop_ns=STOP_NS)
        figures = entry_figures(entry_run(bench))
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        print(f"nbias_drop_mv = {1e3 * (figures['nbias_before_v'] - figures['nbias_least_v']):.2f}")
        print(f"det_read_vppd = {vppd_from_det(figures['det_read_v']):.4f}")
        print(f"det_final_vppd = {vppd_from_det(figures['det_final_v']):.4f}")

        # the procedure at the corner's temperature on the model, its first reading the transistors'
        folder = Path(env["dir"])
        params = model.corner_params(env)
        try:
            result = tester_cocotb.run(params, folder / "tester", temp, first_det=figures["det_read_v"])
        except tester_cocotb.TrimStopped as stopped:
            print(f"the procedure stopped: {stopped}", file=sys.stderr)
            print("trim_completes = 0")
            return 0
        first = result["readings"][0]
        if first[:2] != [tester.SCAN_BAND, 0] or first[2] != figures["det_read_v"]:
            raise trimmed.BenchError(f"the procedure's first reading {first} is not the transistors' "
                                     f"{figures['det_read_v']} V at band {tester.SCAN_BAND}, AMP 0")
        print("trim_completes = 1")
        for name in ("scan_amp_code", "scan_band_code", "band_code", "amp_code", "count_chosen"):
            print(f"{name} = {result[name]}")
        print(f"det_reading_vppd = {result['det_reading_vppd']:.4f}")
    except (trimmed.BenchError, measure.MeasureError, model.ModelError, characterise.CharacteriseError,
            tester_cocotb.TesterError, ValueError, KeyError) as problem:
        print(f"entry bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
