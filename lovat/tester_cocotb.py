"""The tester's trim (lovat.tester) on the model and the counter RTL, through cocotb and Icarus Verilog.

python3 -m lovat.tester_cocotb --params FILE --out FOLDER [--test-temp C] [--first-det V] prints the result as
'name = number'. The parameter file must come from block runs at the test temperature; tester_top carries that
temperature to the procedure as its parameter TEST_TEMP_C. With a first DET reading (taken on the transistors by the
entry bench), the procedure's first reading, at the scan band and AMP 0 after entering test mode, is that value;
every later reading is the model's."""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, Timer, ValueChange

from lovat import tester

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "lovat_vco.sv", ROOT / "rtl" / "counter.sv", ROOT / "model" / "tester_top.sv"]
TOP = "tester_top"
REFCLK_PS = round(1e12 / tester.REFCLK_HZ)        # 6400
RESET_CYCLES = 4
OUT_PLUSARG = "lovat_tester_out"
FIRST_DET_PLUSARG = "lovat_first_det"
RESULT_JSON = "result.json"


class TesterError(Exception):
    pass


class TrimStopped(TesterError):
    """The procedure itself stopped with a TrimError: the simulation ran, and the part was not trimmed."""


def first_problem(log):
    """The first fatal or error line of a log, or the log's name."""
    try:
        lines = Path(log).read_text(errors="replace").split("\n")
    except OSError:
        return f"no log {log}"
    bad = [line.strip() for line in lines if any(word in line for word in ("FATAL", "Error", "error:", "ERROR"))]
    return f"{bad[0][:200]}; see {log}" if bad else f"see {log}"


class DutReader(tester.Reader):
    def __init__(self, dut):
        self.dut = dut
        self.last_count = None

    async def enter_test_mode(self, vctrl, win):
        dut = self.dut
        dut.TEST_EN.value = 0
        dut.VCTRL.value = float(vctrl)
        dut.WIN.value = win
        dut.EN.value = 1
        # the counter resets on REFCLK while TEST_EN is low
        await Timer(RESET_CYCLES * REFCLK_PS, "ps")
        dut.TEST_EN.value = 1

    async def set_codes(self, band, amp):
        self.dut.BAND.value = band
        self.dut.AMP.value = amp

    async def wait_valid(self, limit_cycles):
        limit = Timer(limit_cycles * REFCLK_PS, "ps")
        if await First(ValueChange(self.dut.COUNT_VALID), limit) is limit:
            return False
        # COUNT is written on the same REFCLK edge; read it once the time step has settled
        await ReadOnly()
        self.last_count = str(self.dut.COUNT.value)
        await Timer(1, "ps")
        return True

    async def count(self):
        return self.last_count

    async def wait_ns(self, ns):
        await Timer(round(ns * 1000), "ps")

    async def det(self):
        return float(self.dut.DET.value)


class FirstReadingReader(DutReader):
    """DutReader whose first DET reading is a value given from elsewhere; that reading must fall at the scan band
    and AMP 0, the procedure's first after entering test mode. Every later reading is the model's."""

    def __init__(self, dut, first):
        super().__init__(dut)
        self.first = first
        self.codes = None

    async def set_codes(self, band, amp):
        self.codes = (band, amp)
        await super().set_codes(band, amp)

    async def det(self):
        if self.first is None:
            return await super().det()
        if self.codes != (tester.SCAN_BAND, 0):
            raise TesterError(f"the first DET reading came at {self.codes}, not at band {tester.SCAN_BAND}, AMP 0")
        first, self.first = self.first, None
        return first


@cocotb.test()
async def trim(dut):
    out = Path(cocotb.plusargs[OUT_PLUSARG])
    start = time.monotonic()
    first = cocotb.plusargs.get(FIRST_DET_PLUSARG)
    reader = DutReader(dut) if first is None else FirstReadingReader(dut, float(first))
    try:
        result = await tester.trim(reader, test_temp=float(dut.TEST_TEMP_C.value))
    except tester.TrimError as problem:
        out.write_text(json.dumps({"error": str(problem)}))
        raise
    result["sim_us"] = get_sim_time("us")
    result["procedure_wall_s"] = time.monotonic() - start
    # the model's own figures at the chosen codes, beside what the counter and DET read
    await DutReader(dut).set_codes(result["band_code"], result["amp_code"])
    await Timer(round(tester.SETTLE_NS * 1000), "ps")
    result["f_model_hz"] = float(dut.FREQ_HZ.value)
    result["amp_model_vppd"] = float(dut.AMP_VPPD.value)
    out.write_text(json.dumps(result))


def run(params, folder, test_temp=tester.TEST_TEMP_C, first_det=None):
    """Builds tester_top on the parameter file params (simulated at test_temp, in C) and runs the trim in folder: the
    result of lovat.tester.trim as a dict, with sim_us, procedure_wall_s and wall_s, and the model's f_model_hz and
    amp_model_vppd at the chosen codes. first_det (V), when given, is the procedure's first DET reading in place of
    the model's. Raises TrimStopped when the procedure stops with an error, and TesterError when the build or the
    simulation fails or the procedure did not trim at test_temp."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    params = Path(params).resolve()
    test_temp = float(test_temp)
    if not math.isfinite(test_temp):
        raise TesterError(f"the test temperature {test_temp} is not a number")
    if not params.is_file():
        raise TesterError(f"no parameter file {params}")
    if first_det is not None:
        first_det = float(first_det)
        if not math.isfinite(first_det):
            raise TesterError(f"the first DET reading {first_det} is not a number")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / RESULT_JSON
    plusargs = [f"+{OUT_PLUSARG}={out}"]
    if first_det is not None:
        plusargs.append(f"+{FIRST_DET_PLUSARG}={first_det!r}")
    results_xml = folder / "results.xml"
    for stale in (out, results_xml):
        stale.unlink(missing_ok=True)
    start = time.monotonic()
    runner = get_runner("icarus")
    # the simulator's Python imports this module through sys.path
    added = str(ROOT) not in sys.path
    if added:
        sys.path.insert(0, str(ROOT))
    try:
        try:
            runner.build(sources=SOURCES, hdl_toplevel=TOP, always=True, build_dir=folder / "build",
                         defines={"LOVAT_PARAMS": f'"{params}"'}, parameters={"REFCLK_NS": REFCLK_PS / 1000, "TEST_TEMP_C": test_temp},
                         log_file=folder / "build.log")
        except (RuntimeError, SystemExit) as problem:
            raise TesterError(f"the build failed ({problem}): {first_problem(folder / 'build.log')}") from None
        try:
            runner.test(test_module="lovat.tester_cocotb", hdl_toplevel=TOP, build_dir=folder / "build",
                        test_dir=folder, plusargs=plusargs, results_xml=str(results_xml),
                        log_file=folder / "sim.log")
        except (RuntimeError, SystemExit) as problem:
            failure = problem
        else:
            failure = None
    finally:
        if added:
            sys.path.remove(str(ROOT))
    result = json.loads(out.read_text()) if out.is_file() else None
    if result is not None and "error" in result:
        raise TrimStopped(f"the trim failed: {result['error']}; see {folder / 'sim.log'}")
    if failure is not None:
        raise TesterError(f"the simulation failed ({failure}): {first_problem(folder / 'sim.log')}")
    try:
        tests, failed = get_results(results_xml)
    except RuntimeError:
        raise TesterError(f"the simulation left no {results_xml}; see {folder / 'sim.log'}") from None
    if tests != 1 or failed or result is None:
        raise TesterError(f"the cocotb test did not pass ({tests} run, {failed} failed); see {folder / 'sim.log'}")
    if result.get("test_temp_c") != test_temp:
        raise TesterError(f"the procedure trimmed at {result.get('test_temp_c')} C, not at the test temperature "
                          f"{test_temp:g} C; see {folder / 'sim.log'}")
    result["wall_s"] = time.monotonic() - start
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", required=True, help="the model's parameter file")
    parser.add_argument("--out", required=True, help="folder for the build and the run")
    parser.add_argument("--test-temp", type=float, default=tester.TEST_TEMP_C,
                        help="the tester's temperature in C, at which the parameter file was simulated")
    parser.add_argument("--first-det", type=float, help="the procedure's first DET reading in V, in place of the model's")
    args = parser.parse_args(argv)
    try:
        result = run(args.params, args.out, args.test_temp, args.first_det)
    except TesterError as problem:
        print(f"tester failed: {problem}", file=sys.stderr)
        return 1
    print(f"test_temp_c = {result['test_temp_c']:g}")
    print(f"target_ghz = {result['target_hz'] / 1e9:.6f}")
    print(f"target_count = {result['target_count']:.2f}")
    for name in ("scan_amp_code", "scan_band_code", "band_code", "amp_code", "count_chosen"):
        print(f"{name} = {result[name]}")
    print(f"f_chosen_ghz = {result['f_chosen_hz'] / 1e9:.5f}")
    print(f"det_v = {result['det_v']:.5f}")
    print(f"det_reading_vppd = {result['det_reading_vppd']:.4f}")
    print(f"f_model_ghz = {result['f_model_hz'] / 1e9:.5f}")
    print(f"amp_model_vppd = {result['amp_model_vppd']:.4f}")
    for band, amp, count in result["counts"]:
        print(f"count_b{band}_a{amp} = {count}")
    for band, amp, det, reading in result["readings"]:
        print(f"det_b{band}_a{amp}_v = {det:.5f}")
    print(f"sim_us = {result['sim_us']:.2f}")
    print(f"wall_s = {result['wall_s']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
