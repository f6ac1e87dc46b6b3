import asyncio
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lovat import entry, measure, tester
from lovat.detector_transfer import transfer, vppd_from_det
from lovat.measure import MeasureError

KNOWN = Path(__file__).parent / "cases" / "model" / "known.params"
STEP = 10e-12


# DET read at an instant, and its settling after an edge

def test_value_at_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 3.0])
    assert measure.value_at(time, value, 0.5e-9) == pytest.approx(0.5)
    assert measure.value_at(time, value, 1.5e-9) == pytest.approx(2.0)
    assert measure.value_at(time, value, 2e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("at", [-1e-12, 2.001e-9])
def test_value_at_outside_the_run_fails(at):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0, 2.0]), at)


def test_value_at_a_garbled_wave_fails():
    with pytest.raises(MeasureError, match="non-number"):
        measure.value_at(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, math.nan, 2.0]), 1e-9)


def decay(start, tau, step, sign=1.0, stop=1e-6, final=0.3):
    """final plus sign * step decaying with tau from start on, flat before it."""
    time = np.arange(0, stop, STEP)
    value = final + sign * step * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, value


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["from above", "from below"])
def test_settle_time_of_a_known_decay(sign):
    # 0.5 V decaying with 20 ns lies within 1 mV after 20 ns * ln(500) = 124.3 ns
    time, value = decay(100e-9, 20e-9, 0.5, sign)
    assert measure.settle_time(time, value, 100e-9, 0.3, 1e-3) == pytest.approx(124.3e-9, abs=0.1e-9)


def test_settle_time_not_halved_or_doubled():
    slow = measure.settle_time(*decay(100e-9, 40e-9, 0.5), 100e-9, 0.3, 1e-3)
    fast = measure.settle_time(*decay(100e-9, 20e-9, 0.5), 100e-9, 0.3, 1e-3)
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.05, 0.01), (0.01, 0.05)], ids=["larger first", "larger last"])
def test_settle_time_takes_the_last_excursion(first, second):
    # two square excursions of unequal height, at 200 to 210 ns and at 400 to 405 ns
    time = np.arange(0, 1e-6, STEP)
    value = np.full(time.size, 0.3)
    value[(time >= 200e-9) & (time < 210e-9)] += first
    value[(time >= 400e-9) & (time < 405e-9)] -= second
    assert measure.settle_time(time, value, 100e-9, 0.3, 1e-3) == pytest.approx(305e-9, abs=2 * STEP)


def test_settle_time_before_the_start_does_not_count():
    time, value = decay(50e-9, 5e-9, 0.5)
    assert measure.settle_time(time, value, 300e-9, 0.3, 1e-3) == 0.0


def test_settle_time_still_outside_at_the_end_is_the_rest_of_the_run():
    time, value = decay(100e-9, 400e-9, 0.5)
    assert measure.settle_time(time, value, 100e-9, 0.3, 1e-3) == pytest.approx(time[-1] - 100e-9)


@pytest.mark.parametrize("start, tolerance, message", [(-1e-9, 1e-3, "outside the run"), (1e-6, 1e-3, "outside the run"),
                                                       (100e-9, 0.0, "tolerance must be positive")])
def test_settle_time_refuses(start, tolerance, message):
    time, value = decay(100e-9, 20e-9, 0.5)
    with pytest.raises(MeasureError, match=message):
        measure.settle_time(time, value, start, 0.3, tolerance)


# the entry run's figures, on a made-up run with known answers

def entry_table(det_tau_ns=30.0, nbias_dip=0.2, hold=2.0, vppd=0.34):
    time = np.arange(0, entry.STOP_NS * 1e-9, STEP)
    edge = entry.T_TEST_NS * 1e-9
    after = np.clip(time - edge, 0, None)
    # DET starts 0.5 V above its final 0.2 V at TEST_EN and decays; NBIAS dips by nbias_dip and recovers in 10 ns
    det = np.where(time < edge, 0.0, 0.2 + 0.5 * np.exp(-after / (det_tau_ns * 1e-9)))
    nbias = 0.78 - np.where(time < edge, 0.0, nbias_dip * np.exp(-after / 10e-9))
    diff = 0.5 * vppd * np.sin(2 * np.pi * 2.5e9 * time)
    vs = np.where(time < edge, 1.0, 1.0 + (hold - 1.0) * np.exp(-after / 50e-9))
    return {"time": time, "v(xvco.outp)": 1.8 + diff / 2, "v(xvco.outn)": 1.8 - diff / 2, "v(det)": det,
            "v(xvco.nbias)": nbias, "v(xvco.xdet.vs)": vs, "v(xvco.xdet.vr)": np.full(time.size, 0.9)}


def test_entry_figures_of_a_known_run():
    figures = entry.entry_figures(entry_table())
    # DET read 300 ns after TEST_EN: 0.2 + 0.5 exp(-10); settled within 1 mV after 30 ns * ln(500) = 186.4 ns
    assert figures["det_read_v"] == pytest.approx(0.2 + 0.5 * math.exp(-10), abs=1e-6)
    assert figures["det_final_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["read_error_mv"] == pytest.approx(0.5e3 * math.exp(-10), abs=1e-3)
    assert figures["entry_settle_ns"] == pytest.approx(186.4, abs=0.1)
    assert figures["nbias_before_v"] == pytest.approx(0.78)
    assert figures["nbias_least_v"] == pytest.approx(0.58, abs=1e-3)
    assert figures["hold_peak_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["tank_read_vppd"] == pytest.approx(0.34, rel=2e-3)


def test_entry_figures_of_a_slower_det_read_high():
    # 100 ns: 0.5 exp(-3) = 24.9 mV off at the reading, and unsettled within the run
    figures = entry.entry_figures(entry_table(det_tau_ns=100.0))
    assert figures["read_error_mv"] == pytest.approx(0.5e3 * (math.exp(-3) - math.exp(-6)), rel=0.05)
    assert figures["entry_settle_ns"] > 500


def test_entry_figures_without_a_wave_fail():
    table = entry_table()
    del table["v(xvco.nbias)"]
    with pytest.raises(KeyError):
        entry.entry_figures(table)


def test_entry_figures_of_a_garbled_det_fail():
    table = entry_table()
    table["v(det)"][100] = math.nan
    with pytest.raises(MeasureError):
        entry.entry_figures(table)


def test_entry_sequence_is_the_procedures():
    # EN at 2 ns, four REFCLK cycles of 6.4 ns, TEST_EN, and the reading 300 ns later
    assert entry.T_TEST_NS == pytest.approx(27.6)
    assert entry.T_READ_NS == pytest.approx(327.6)
    assert entry.STOP_NS == pytest.approx(627.6)


# the procedure's first reading taken from elsewhere

class FakeDut:
    def __init__(self, det):
        self.BAND, self.AMP = SimpleNamespace(value=0), SimpleNamespace(value=0)
        self.DET = SimpleNamespace(value=det)


def test_first_reading_is_the_given_value_then_the_models():
    from lovat.tester_cocotb import FirstReadingReader

    async def readings():
        reader = FirstReadingReader(FakeDut(0.25), 1.38)
        await reader.set_codes(tester.SCAN_BAND, 0)
        first = await reader.det()
        await reader.set_codes(tester.SCAN_BAND, 1)
        return first, await reader.det()
    assert asyncio.run(readings()) == (1.38, 0.25)


def test_first_reading_elsewhere_than_band_16_amp_0_fails():
    from lovat.tester_cocotb import FirstReadingReader, TesterError

    async def reading():
        reader = FirstReadingReader(FakeDut(0.25), 1.38)
        await reader.set_codes(tester.SCAN_BAND, 1)
        return await reader.det()
    with pytest.raises(TesterError, match="not at band 16, AMP 0"):
        asyncio.run(reading())


def test_a_first_reading_above_the_target_stops_the_procedure(tmp_path):
    # the model of the known-answer file, its first reading replaced by DET at 2.64 Vppd through the stated line
    from lovat.tester_cocotb import TrimStopped, run
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    v0, k = transfer()
    det = v0 + k * 2.64
    assert vppd_from_det(det) == pytest.approx(2.64)
    with pytest.raises(TrimStopped, match=r"band 16: DET reads 2\.6400 Vppd at AMP 0, above the target"):
        run(KNOWN, tmp_path / "run", first_det=det)


def test_a_garbled_first_reading_fails(tmp_path):
    from lovat.tester_cocotb import TesterError, TrimStopped, run
    with pytest.raises(TesterError, match="is not a number") as raised:
        run(KNOWN, tmp_path / "run", first_det=math.nan)
    assert not isinstance(raised.value, TrimStopped)
