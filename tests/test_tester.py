import asyncio
import math
import shutil
from pathlib import Path

import pytest

from lovat import tester
from lovat.detector_transfer import transfer
from lovat.tester import TrimError

CASES = Path(__file__).resolve().parent / "cases" / "tester"
COUNT_HZ = tester.count_hz(1)            # 2.44 MHz
TRIMMED_AMP = {"ff_hot": 4, "ss_cold": 7, "ss_hot": 13}


def measured():
    """{corner: {(amp, band): (f at 0.3, 0.9, 1.5 V in GHz)}} from tests/cases/tester/bands.txt."""
    table = {}
    for line in (CASES / "bands.txt").read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        corner, amp, band, *f = line.split()
        assert len(f) == 3, f"bands.txt: {line!r}"
        table.setdefault(corner, {})[(int(amp), int(band))] = tuple(float(value) for value in f)
    return table


class FakeReader(tester.Reader):
    """Pins of a fake VCO: COUNT from frequency(band, amp) in Hz, DET from vppd(band, amp) through the stated line.
    The window that a change of code falls in reads the old codes' count, and DET reads its old value until 200 ns
    after a change."""

    def __init__(self, frequency, vppd, rounding=round, garbled=(), missing=()):
        self.frequency, self.vppd, self.rounding = frequency, vppd, rounding
        self.garbled, self.missing = set(garbled), set(missing)
        self.v0, self.k = transfer()
        self.codes = None
        self.cut, self.old = False, None
        self.last = None
        self.since_change_ns = 0.0
        self.old_det = 0.0
        self.test_mode = None
        self.toggles = 0
        self.cycles = 0

    def count_of(self, codes):
        if codes is None:
            return 0
        f = self.frequency(*codes)
        return self.rounding(f / COUNT_HZ) if f > 0 else 0

    def det_of(self, codes):
        return self.v0 + self.k * self.vppd(*codes)

    async def enter_test_mode(self, vctrl, win):
        self.test_mode = (vctrl, win)

    async def set_codes(self, band, amp):
        assert self.test_mode == (0.9, 2)
        if self.codes is not None:
            self.old_det = self.det_of(self.codes)
        if not self.cut:
            self.cut, self.old = True, self.codes
        self.codes = (band, amp)
        self.since_change_ns = 0.0

    async def wait_valid(self, limit_cycles):
        assert limit_cycles >= tester.WINDOW_CYCLES
        if self.codes in self.missing:
            self.cycles += limit_cycles
            return False
        self.cycles += tester.WINDOW_CYCLES
        self.since_change_ns += tester.WINDOW_CYCLES * 6.4
        self.toggles += 1
        self.last = self.count_of(self.old if self.cut else self.codes)
        self.cut = False
        if self.codes in self.garbled:
            bits = format(self.last, "016b")
            self.last = bits[:10] + "x" + bits[11:]
        return True

    async def count(self):
        return self.last

    async def wait_ns(self, ns):
        self.since_change_ns += ns

    async def det(self):
        return self.det_of(self.codes) if self.since_change_ns >= 200 else self.old_det


def trim(reader, **options):
    return asyncio.run(tester.trim(reader, **options))


def counts_of(result):
    return {(band, amp): count for band, amp, count in result["counts"]}


# the procedure on measured band tables, the model off by 0.2% and a count of quantisation either way

def table_case(corner, scale, rounding):
    table = measured()[corner]
    trimmed = TRIMMED_AMP[corner]

    def frequency(band, amp):
        return table[(amp, band)][1] * 1e9 * scale

    def vppd(band, amp):
        # reaches 0.6 Vppd at the code that the corner's trim chose, on every band
        return 0.6 + 0.02 + 0.05 * (amp - trimmed)
    return table, trimmed, FakeReader(frequency, vppd, rounding)


# a case that misses stays in, as pytest.param(..., marks=pytest.mark.xfail(reason=..., strict=True)) with its
# numbers; none misses today
@pytest.mark.parametrize("rounding", ["floor", "ceil"])
@pytest.mark.parametrize("scale", ["high", "low"])
@pytest.mark.parametrize("corner", sorted(TRIMMED_AMP))
def test_band_table_reaches_the_target(corner, scale, rounding):
    table, trimmed, reader = table_case(corner, {"high": 1.002, "low": 0.998}[scale],
                                        {"floor": math.floor, "ceil": math.ceil}[rounding])
    result = trim(reader)
    band, amp = result["band_code"], result["amp_code"]
    assert amp == trimmed
    f03, f09, f15 = table[(amp, band)]
    assert f03 >= 2.5 >= f15, (f"band {band} at AMP {amp} spans {f15} to {f03} GHz over 1.5 to 0.3 V in the measured "
                               f"table, without 2.5 GHz")
    assert result["det_reading_vppd"] >= tester.TARGET_VPPD
    counts = counts_of(result)
    assert {band for band, amp in counts if amp == tester.SCAN_AMP} == set(range(32))


# counts that cannot be trusted

def straight(band, amp):
    """2.9 GHz down in 20 MHz steps; 2.5 GHz is band 20."""
    return (2.9e9 - 20e6 * band) if 0 <= band < 32 else 0.0


def level(band, amp):
    return 0.4 + 0.03 * amp


def test_garbled_count_fails():
    reader = FakeReader(straight, level, garbled={(7, 12)})
    with pytest.raises(TrimError, match=r"COUNT at band 7, AMP 12 is garbled: '0000\w+x\w+'"):
        trim(reader)


def test_parse_count_takes_16_bits_or_an_int():
    assert tester.parse_count("0000010000000000", "here") == 1024
    assert tester.parse_count(" 0000001111111100\n", "here") == 1020
    assert tester.parse_count(1023, "here") == 1023


@pytest.mark.parametrize("raw", [None, "", "000001000000000", "00000100z0000000", "000001000000000X", 1.5, -1, 65536,
                                 True])
def test_parse_count_refuses(raw):
    with pytest.raises(TrimError, match="garbled"):
        tester.parse_count(raw, "here")


def test_missing_count_fails():
    reader = FakeReader(straight, level, missing={(3, 12)})
    with pytest.raises(TrimError, match="COUNT_VALID did not toggle within 1280 REFCLK cycles at band 3, AMP 12"):
        trim(reader)
    assert reader.cycles == 3 * 2 * tester.WINDOW_CYCLES + 1280


def test_missing_count_in_the_band_walk_fails():
    reader = FakeReader(straight, level, missing={(21, 7)})
    with pytest.raises(TrimError, match="at band 21, AMP 7: the count is missing"):
        trim(reader)


def test_garbled_det_fails():
    reader = FakeReader(straight, lambda band, amp: math.nan)
    with pytest.raises(TrimError, match="DET at band 20, AMP 0 is garbled"):
        trim(reader)


def test_first_window_after_a_change_is_discarded():
    reader = FakeReader(straight, level)
    result = trim(reader)
    counts = counts_of(result)
    # the fake reads the old code's count in a cut window: taking it would shift every band by one
    assert all(counts[(band, 12)] == round(straight(band, 12) / COUNT_HZ) for band in range(32))
    assert (result["band_code"], result["amp_code"]) == (20, 7)
    assert reader.toggles == 2 * len(counts)


# AMP trim

def test_amp_never_reaching_fails():
    reader = FakeReader(straight, lambda band, amp: 0.3 + 0.01 * amp)
    with pytest.raises(TrimError, match=r"band 20: DET reads 0\.4500 Vppd at the top AMP code 15, short of 0\.6 Vppd"):
        trim(reader)


def test_amp_is_the_first_code_from_0_reaching():
    reader = FakeReader(straight, level)
    result = trim(reader)
    assert result["amp_code"] == 7
    assert result["det_reading_vppd"] == pytest.approx(0.61)
    v0, k = transfer()
    assert result["det_v"] == pytest.approx(v0 + k * 0.61)
    assert [a for b, a, _, _ in result["readings"]] == list(range(8))


# bands that do not oscillate

def test_band_reading_zero_is_skipped():
    # every band lies far above the target and band 31 does not oscillate: taken as a count, its 0 would lie nearest,
    # at the scan and again as band 30's neighbour at the trimmed code
    def frequency(band, amp):
        return 0.0 if band == 31 else 5.4e9 - 10e6 * band
    result = trim(FakeReader(frequency, level))
    assert counts_of(result)[(31, 12)] == 0 and counts_of(result)[(31, 7)] == 0
    assert result["scan_band_code"] == 30 and result["band_code"] == 30


def test_no_band_oscillating_fails():
    with pytest.raises(TrimError, match="no band oscillates at the scan code AMP 12"):
        trim(FakeReader(lambda band, amp: 0.0, level))


# the nearest band, unequal distances in both orders

def stepped(upper, lower, step=10):
    """Counts falling by step a band, with band 17 at upper and band 18 at lower; the AMP code moves nothing."""
    def frequency(band, amp):
        count = upper + step * (17 - band) if band <= 17 else lower - step * (band - 18)
        return count * COUNT_HZ
    return frequency


@pytest.mark.parametrize("upper, lower, expected", [(1027, 1018, 17), (1030, 1021, 18)],
                         ids=["upper_nearer", "lower_nearer"])
def test_scan_takes_the_nearer_of_two_unequal_bands(upper, lower, expected):
    # 1024 lies 3 counts from one band and 6 from the other
    result = trim(FakeReader(stepped(upper, lower), level))
    assert result["scan_band_code"] == expected and result["band_code"] == expected


def test_equal_distances_keep_the_lower_band():
    # 6 counts either side: the lower band, the higher frequency, as lovat.search.nearest_band; the walk keeps it
    result = trim(FakeReader(stepped(1030, 1018), level))
    assert result["scan_band_code"] == 17 and result["band_code"] == 17


@pytest.mark.parametrize("offset, expected", [(-7, 19), (-4, 20), (7, 21), (4, 20)],
                         ids=["upper_neighbour_nearer", "band_nearer_than_upper", "lower_neighbour_nearer",
                              "band_nearer_than_lower"])
def test_walk_takes_the_nearer_of_band_and_neighbour(offset, expected):
    # band 20 reads 1024 at the scan code; at the trimmed code the bands step 11 counts and band 20 reads
    # 1024 + offset, so that it and one neighbour lie 4 and 7 counts from 1024, in either order
    def frequency(band, amp):
        if amp == tester.SCAN_AMP:
            return (1024 + 10 * (20 - band)) * COUNT_HZ
        return (1024 + offset + 11 * (20 - band)) * COUNT_HZ
    result = trim(FakeReader(frequency, level))
    assert result["scan_band_code"] == 20
    assert result["band_code"] == expected and result["amp_code"] == 7
    assert result["count_chosen"] == 1024 + offset + 11 * (20 - expected)


# the cocotb runner refuses what it cannot run

def test_cocotb_run_without_a_parameter_file_fails(tmp_path):
    from lovat.tester_cocotb import TesterError, run
    with pytest.raises(TesterError, match="no parameter file"):
        run(tmp_path / "none.params", tmp_path / "run")


def test_cocotb_run_on_a_broken_parameter_file_fails(tmp_path):
    # a short Icarus run: the model stops on a table it does not know
    from lovat.tester_cocotb import TesterError, run
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    params = tmp_path / "broken.params"
    params.write_text("f_ref_hz 1 1\n2.5e9\nunknown_table 1 1\n0\n")
    with pytest.raises(TesterError, match="the simulation failed .*unknown key unknown_table"):
        run(params, tmp_path / "run")
