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
# numbers; none misses today. The table's trimmed code serves as the scan code too: it is band 16's.
@pytest.mark.parametrize("rounding", ["floor", "ceil"])
@pytest.mark.parametrize("scale", ["high", "low"])
@pytest.mark.parametrize("corner", sorted(TRIMMED_AMP))
def test_band_table_reaches_the_target(corner, scale, rounding):
    table, trimmed, reader = table_case(corner, {"high": 1.002, "low": 0.998}[scale],
                                        {"floor": math.floor, "ceil": math.ceil}[rounding])
    result = trim(reader)
    band, amp = result["band_code"], result["amp_code"]
    assert amp == trimmed and result["scan_amp_code"] == trimmed
    f03, f09, f15 = table[(amp, band)]
    assert f03 >= 2.5 >= f15, (f"band {band} at AMP {amp} spans {f15} to {f03} GHz over 1.5 to 0.3 V in the measured "
                               f"table, without 2.5 GHz")
    assert result["det_reading_vppd"] == pytest.approx(0.62)
    counts = counts_of(result)
    assert {band for band, amp in counts if amp == trimmed} == set(range(32))


# counts that cannot be trusted

def straight(band, amp):
    """2.9 GHz down in 20 MHz steps; 2.5 GHz is band 20."""
    return (2.9e9 - 20e6 * band) if 0 <= band < 32 else 0.0


def level(band, amp):
    """0.61 Vppd at AMP 7, 0.58 at AMP 6: AMP 7 on every band."""
    return 0.4 + 0.03 * amp


def test_garbled_count_fails():
    reader = FakeReader(straight, level, garbled={(7, 7)})
    with pytest.raises(TrimError, match=r"COUNT at band 7, AMP 7 is garbled: '0000\w+x\w+'"):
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
    reader = FakeReader(straight, level, missing={(3, 7)})
    with pytest.raises(TrimError, match="COUNT_VALID did not toggle within 1280 REFCLK cycles at band 3, AMP 7"):
        trim(reader)
    assert reader.cycles == 3 * 2 * tester.WINDOW_CYCLES + 1280


def level_off_middle(band, amp):
    """Band 16 trims to AMP 7 (0.61 against 0.58), every other band to AMP 8 (0.61 against 0.58)."""
    return level(band, amp) - (0.0 if band == 16 else 0.03)


def test_missing_count_in_the_band_walk_fails():
    # the scan at AMP 7 finds band 20; the walk reads its neighbours at band 20's own code, 8
    reader = FakeReader(straight, level_off_middle, missing={(21, 8)})
    with pytest.raises(TrimError, match="at band 21, AMP 8: the count is missing"):
        trim(reader)


def test_garbled_det_fails():
    reader = FakeReader(straight, lambda band, amp: math.nan)
    with pytest.raises(TrimError, match="DET at band 16, AMP 0 is garbled"):
        trim(reader)


def test_first_window_after_a_change_is_discarded():
    reader = FakeReader(straight, level)
    result = trim(reader)
    counts = counts_of(result)
    # the fake reads the old code's count in a cut window: taking it would shift every band by one
    assert all(counts[(band, 7)] == round(straight(band, 7) / COUNT_HZ) for band in range(32))
    assert (result["band_code"], result["amp_code"]) == (20, 7)
    assert reader.toggles == 2 * len(counts)


# AMP trim

def test_amp_never_reaching_fails():
    reader = FakeReader(straight, lambda band, amp: 0.3 + 0.01 * amp)
    with pytest.raises(TrimError, match=r"band 16: DET reads 0\.4500 Vppd at the top AMP code 15, short of 0\.6 Vppd"):
        trim(reader)


def test_amp_steps_up_from_0_to_the_first_code_reaching():
    reader = FakeReader(straight, level)
    result = trim(reader)
    assert result["amp_code"] == 7
    assert result["det_reading_vppd"] == pytest.approx(0.61)
    v0, k = transfer()
    assert result["det_v"] == pytest.approx(v0 + k * 0.61)
    # band 16 for the scan code, then band 20, each from 0 up to the first code reaching, and no further
    assert [(b, a) for b, a, _, _ in result["readings"]] == [(16, a) for a in range(8)] + [(20, a) for a in range(8)]


def straddling(below, reaching, code=9):
    """DET reads below at code - 1 and reaching at code, on every band; straight steps of 0.05 Vppd beyond."""
    def vppd(band, amp):
        if amp < code:
            return below - 0.05 * (code - 1 - amp)
        return reaching + 0.05 * (amp - code)
    return vppd


@pytest.mark.parametrize("below, reaching, expected", [(0.57, 0.61, 9), (0.59, 0.63, 8), (0.585, 0.62, 8),
                                                       (0.575, 0.615, 9)],
                         ids=["reaching_nearer", "below_nearer", "below_nearer_by_less", "reaching_nearer_by_less"])
def test_amp_keeps_the_nearer_of_the_first_code_reaching_and_the_one_below(below, reaching, expected):
    # 0.6 Vppd lies between the two readings, unequally, in both orders
    result = trim(FakeReader(straight, straddling(below, reaching)))
    assert result["amp_code"] == expected and result["scan_amp_code"] == expected
    assert result["det_reading_vppd"] == pytest.approx(reaching if expected == 9 else below)
    # the steps stop at the first code reaching, also where the code below is kept
    assert max(a for _, a, _, _ in result["readings"]) == 9


def test_amp_at_0_reaching_the_target_exactly_is_kept():
    result = trim(FakeReader(straight, lambda band, amp: 0.6 + 0.03 * amp))
    assert result["amp_code"] == 0 and result["scan_amp_code"] == 0


def test_amp_0_above_the_target_fails():
    with pytest.raises(TrimError, match=r"band 16: DET reads 0\.6400 Vppd at AMP 0, above the target 0\.6 Vppd"):
        trim(FakeReader(straight, lambda band, amp: 0.64 + 0.03 * amp))


def test_amp_0_above_the_target_on_the_chosen_band_fails():
    # band 16 trims; band 20, which the scan chooses, reads 0.65 Vppd at AMP 0
    def vppd(band, amp):
        return level(band, amp) + (0.25 if band == 20 else 0.0)
    with pytest.raises(TrimError, match=r"band 20: DET reads 0\.6500 Vppd at AMP 0, above the target"):
        trim(FakeReader(straight, vppd))


# the scan code

def test_scan_code_is_the_middle_band_trimmed():
    # band 16 trims to AMP 9 (0.62 against 0.57), the other bands to AMP 5 (0.61 against 0.55)
    def vppd(band, amp):
        return 0.17 + 0.05 * amp if band == 16 else 0.31 + 0.06 * amp
    result = trim(FakeReader(straight, vppd))
    assert result["scan_amp_code"] == 9
    # band 16's DET first, no count before it; then every band counted at AMP 9
    assert [(b, a) for b, a, _, _ in result["readings"]][:10] == [(16, a) for a in range(10)]
    assert [(b, a) for b, a, _ in result["counts"]][:32] == [(b, 9) for b in range(32)]
    assert result["scan_band_code"] == 20
    # band 20 trims to its own code, and the walk reads its neighbours there
    assert result["band_code"] == 20 and result["amp_code"] == 5
    assert {(19, 5), (21, 5)} <= set(counts_of(result))


# the band target at the test temperature

def test_target_at_27_and_85_c():
    # 0.4 MHz/K from 42.5 C: 15.5 K above 2.5 GHz at 27 C, 42.5 K below at 85 C
    assert tester.target_hz(27) == pytest.approx(2.5062e9, abs=1)
    assert tester.target_hz(85) == pytest.approx(2.483e9, abs=1)
    assert tester.target_hz(42.5) == tester.TARGET_HZ
    assert tester.target_hz() == tester.target_hz(27)
    assert tester.target_count(42.5) == pytest.approx(1024)
    assert tester.target_count(27) == pytest.approx(1026.540, abs=1e-3)


def ten_mhz(band, amp):
    """2.70 GHz down in 10 MHz steps: 2.50 GHz is band 20, 2.51 band 19, 2.48 band 22."""
    return 2.7e9 - 10e6 * band


@pytest.mark.parametrize("test_temp, expected, target_ghz", [(27, 19, 2.5062), (42.5, 20, 2.5), (85, 22, 2.483)],
                         ids=["27C", "42.5C", "85C"])
def test_band_aims_at_the_target_of_the_test_temperature(test_temp, expected, target_ghz):
    # tested cold, the band above 2.5 GHz (lower code); tested hot, below it
    result = trim(FakeReader(ten_mhz, level), test_temp=test_temp)
    assert result["band_code"] == expected and result["scan_band_code"] == expected
    assert result["test_temp_c"] == test_temp
    assert result["target_hz"] == pytest.approx(target_ghz * 1e9, abs=1)
    assert result["target_count"] == pytest.approx(target_ghz * 1e9 / COUNT_HZ)


def test_garbled_test_temperature_fails():
    with pytest.raises(TrimError, match="test temperature"):
        trim(FakeReader(ten_mhz, level), test_temp=math.nan)


# bands that do not oscillate, and band sets that do not reach the target

def test_band_reading_zero_is_skipped():
    # 2.5 GHz lies between bands 29 and 30, and band 31 does not oscillate: its 0 is no neighbour of band 30
    def frequency(band, amp):
        return 0.0 if band == 31 else 2.5e9 + 10e6 * (29.3 - band)
    result = trim(FakeReader(frequency, level), test_temp=tester.MID_TEMP_C)
    assert counts_of(result)[(31, 7)] == 0
    assert result["scan_band_code"] == 29 and result["band_code"] == 29


def test_band_reading_zero_is_not_the_lowest_frequency():
    # every band lies far above the target and band 31 does not oscillate: the error names band 30, not band 31's 0
    def frequency(band, amp):
        return 0.0 if band == 31 else 5.4e9 - 10e6 * band
    with pytest.raises(TrimError, match=r"the lowest-frequency band 30 counts 2089 at the scan code AMP 7"):
        trim(FakeReader(frequency, level))


def test_no_band_oscillating_fails():
    with pytest.raises(TrimError, match="no band oscillates at the scan code AMP 7"):
        trim(FakeReader(lambda band, amp: 0.0, level))


def test_every_band_below_the_target_fails():
    # band 0, the highest frequency, counts 1016 (2.48 GHz) against 1026.5 at 27 C
    with pytest.raises(TrimError, match=r"no band reaches the target 1026\.5 \(2\.50620 GHz at 27 C\): the "
                                        r"highest-frequency band 0 counts 1016 at the scan code AMP 7"):
        trim(FakeReader(lambda band, amp: 2.48e9 - 10e6 * band, level))


def test_every_band_above_the_target_fails():
    # band 31, the lowest frequency, counts 1032 (2.52 GHz) against 1017.0 at 85 C
    with pytest.raises(TrimError, match=r"no band reaches the target 1017\.0 \(2\.48300 GHz at 85 C\): the "
                                        r"lowest-frequency band 31 counts 1032 at the scan code AMP 7"):
        trim(FakeReader(lambda band, amp: 2.83e9 - 10e6 * band, level), test_temp=85)


def test_a_band_just_short_of_the_target_fails_hot_and_trims_cold():
    # band 0 at 2.4965 GHz: below the target tested at 27 C, above it tested at 85 C, where band 1 (1018) lies
    # nearer 1016.2 than band 2 (1014)
    def frequency(band, amp):
        return 2.4965e9 - 10e6 * band
    with pytest.raises(TrimError, match="highest-frequency band 0 counts 1023"):
        trim(FakeReader(frequency, level), test_temp=27)
    assert trim(FakeReader(frequency, level), test_temp=85)["band_code"] == 1


# the nearest band, unequal distances in both orders; the target at 42.5 C is 1024 counts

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
    result = trim(FakeReader(stepped(upper, lower), level), test_temp=tester.MID_TEMP_C)
    assert result["scan_band_code"] == expected and result["band_code"] == expected


def test_equal_distances_keep_the_lower_band():
    # 6 counts either side: the lower band, the higher frequency, as lovat.search.nearest_band; the walk keeps it
    result = trim(FakeReader(stepped(1030, 1018), level), test_temp=tester.MID_TEMP_C)
    assert result["scan_band_code"] == 17 and result["band_code"] == 17


@pytest.mark.parametrize("offset, expected", [(-7, 19), (-4, 20), (7, 21), (4, 20)],
                         ids=["upper_neighbour_nearer", "band_nearer_than_upper", "lower_neighbour_nearer",
                              "band_nearer_than_lower"])
def test_walk_takes_the_nearer_of_band_and_neighbour(offset, expected):
    # band 20 reads 1024 at the scan code (band 16's AMP 7); at the other bands' trimmed code, 8, the bands step
    # 11 counts and band 20 reads 1024 + offset, so that it and one neighbour lie 4 and 7 counts from 1024, in
    # either order
    def frequency(band, amp):
        if amp == 7:
            return (1024 + 10 * (20 - band)) * COUNT_HZ
        return (1024 + offset + 11 * (20 - band)) * COUNT_HZ
    result = trim(FakeReader(frequency, level_off_middle), test_temp=tester.MID_TEMP_C)
    assert result["scan_amp_code"] == 7 and result["scan_band_code"] == 20
    assert result["band_code"] == expected and result["amp_code"] == 8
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
