"""The tester's trim in test mode, through the counter and DET, against any reader of the pins (see Reader)."""

import math

from lovat import search
from lovat.detector_transfer import TRANSFER, vppd_from_det

REFCLK_HZ = 156.25e6
DIVIDE = 16
WIN = 2
WINDOW_CYCLES = 2 ** (4 + 3 * WIN)
TARGET_HZ = 2.5e9
TARGET_VPPD = 0.6
TRIM_CONTROL = 0.9
# the scan code is band 16's trimmed AMP, so that the scan runs near the target swing
SCAN_BAND = 16
# the band target: f(0.9 V) in the middle of the 0 to 85 C drift, frequency falling as temperature rises
TEST_TEMP_C = 27.0            # production test
MID_TEMP_C = 42.5
DRIFT_HZ_PER_K = 0.4e6
BANDS = 32
AMP_CODES = 16
COUNT_BITS = 16
# DET settles with about 23 ns: 300 ns is 13 time constants
SETTLE_NS = 300.0
# one whole window, and room for the restart after TEST_EN or WIN moves
LIMIT_CYCLES = WINDOW_CYCLES + WINDOW_CYCLES // 4


class TrimError(Exception):
    """The tester cannot trim: a count garbled or missing, no band oscillating or reaching the target, or no AMP
    code reading near the target."""


class Reader:
    """The tester's pins. Each method is a coroutine, so that cocotb or a plain event loop can drive it."""

    async def enter_test_mode(self, vctrl, win):
        """TEST_EN = 1, EN = 1, VCTRL and WIN held."""
        raise NotImplementedError

    async def set_codes(self, band, amp):
        raise NotImplementedError

    async def wait_valid(self, limit_cycles):
        """True once COUNT_VALID toggles, False if it does not within limit_cycles REFCLK cycles."""
        raise NotImplementedError

    async def count(self):
        """COUNT as of the last toggle: an int, or its bits as a string, MSB first (X or Z bits as they read)."""
        raise NotImplementedError

    async def wait_ns(self, ns):
        raise NotImplementedError

    async def det(self):
        """DET in V."""
        raise NotImplementedError


def count_hz(count, win=WIN):
    return count * DIVIDE * REFCLK_HZ / 2 ** (4 + 3 * win)


def target_hz(test_temp=TEST_TEMP_C):
    """The band target at the test temperature: 2.5 GHz at the middle of 0 to 85 C, higher when tested colder."""
    return TARGET_HZ + DRIFT_HZ_PER_K * (MID_TEMP_C - float(test_temp))


def target_count(test_temp=TEST_TEMP_C):
    """target_hz in counts of the window, unrounded."""
    return target_hz(test_temp) / count_hz(1)


def nearer_code(code, readings, target=TARGET_VPPD):
    """The first code that reaches target, or the one below where that reads nearer; a tie keeps code."""
    if code > 0 and abs(readings[code - 1] - target) < abs(readings[code] - target):
        return code - 1
    return code


def parse_count(raw, where):
    if isinstance(raw, int) and not isinstance(raw, bool) and 0 <= raw < 2 ** COUNT_BITS:
        return raw
    if isinstance(raw, str):
        bits = raw.strip()
        if len(bits) == COUNT_BITS and set(bits) <= {"0", "1"}:
            return int(bits, 2)
    raise TrimError(f"COUNT at {where} is garbled: {raw!r} is not {COUNT_BITS} bits of 0 and 1")


class _Wanted(Exception):
    """The band walk needs a reading not taken yet: the trimmed AMP of a band (amp None) or a count."""

    def __init__(self, band, amp=None):
        super().__init__(band, amp)
        self.band, self.amp = band, amp


class Trim:
    def __init__(self, reader, limit_cycles=LIMIT_CYCLES, settle_ns=SETTLE_NS, transfer=TRANSFER,
                 test_temp=TEST_TEMP_C):
        self.reader = reader
        self.test_temp = float(test_temp)
        if not math.isfinite(self.test_temp):
            raise TrimError(f"the test temperature {test_temp!r} is not a number")
        self.target = target_count(self.test_temp)
        self.limit_cycles = limit_cycles
        self.settle_ns = settle_ns
        self.transfer = transfer
        self.driven = None            # (band, amp) on the pins
        self.whole = False            # a toggle came since the codes last changed
        self.counts = {}              # (band, amp): count, in reading order
        self.readings = {}            # (band, amp): (DET in V, Vppd)
        self.trimmed = {}             # band: AMP code

    async def drive(self, band, amp):
        if (band, amp) != self.driven:
            await self.reader.set_codes(band, amp)
            self.driven = (band, amp)
            self.whole = False

    async def toggle(self, where):
        if not await self.reader.wait_valid(self.limit_cycles):
            raise TrimError(f"COUNT_VALID did not toggle within {self.limit_cycles} REFCLK cycles at {where}: "
                            "the count is missing")

    async def read_count(self, band, amp):
        if (band, amp) in self.counts:
            return self.counts[(band, amp)]
        where = f"band {band}, AMP {amp}"
        await self.drive(band, amp)
        if not self.whole:
            # the window that the change fell in
            await self.toggle(where)
            self.whole = True
        await self.toggle(where)
        count = parse_count(await self.reader.count(), where)
        self.counts[(band, amp)] = count
        return count

    async def read_det(self, band, amp):
        await self.drive(band, amp)
        await self.reader.wait_ns(self.settle_ns)
        det = await self.reader.det()
        if not isinstance(det, (int, float)) or isinstance(det, bool) or not math.isfinite(det):
            raise TrimError(f"DET at band {band}, AMP {amp} is garbled: {det!r}")
        reading = vppd_from_det(float(det), self.transfer)
        self.readings[(band, amp)] = (float(det), reading)
        return reading

    async def trim_amp(self, band):
        """AMP from 0 up until DET reads TARGET_VPPD, then the nearer of that code and the one below."""
        readings = {}
        for amp in range(AMP_CODES):
            readings[amp] = await self.read_det(band, amp)
            if amp == 0 and readings[0] > TARGET_VPPD:
                raise TrimError(f"band {band}: DET reads {readings[0]:.4f} Vppd at AMP 0, above the target "
                                f"{TARGET_VPPD} Vppd")
            if readings[amp] >= TARGET_VPPD:
                chosen = nearer_code(amp, readings)
                self.trimmed[band] = chosen
                return chosen
        raise TrimError(f"band {band}: DET reads {readings[AMP_CODES - 1]:.4f} Vppd at the top AMP code "
                        f"{AMP_CODES - 1}, short of {TARGET_VPPD} Vppd")

    async def scan(self):
        """The scan code (band 16's trimmed AMP), and the band whose count there lies nearest the target; a band
        reading 0 does not oscillate. Stops when the target lies beyond every oscillating band."""
        scan_amp = await self.trim_amp(SCAN_BAND)
        for band in range(BANDS):
            await self.read_count(band, scan_amp)
        counts = {band: self.counts[(band, scan_amp)] for band in range(BANDS)}
        oscillating = [band for band in range(BANDS) if counts[band] > 0]
        if not oscillating:
            raise TrimError(f"no band oscillates at the scan code AMP {scan_amp}: every count reads 0")
        top = max(oscillating, key=lambda band: (counts[band], -band))
        bottom = min(oscillating, key=lambda band: (counts[band], -band))
        aim = f"the target {self.target:.1f} ({target_hz(self.test_temp) / 1e9:.5f} GHz at {self.test_temp:g} C)"
        if counts[top] < self.target:
            raise TrimError(f"no band reaches {aim}: the highest-frequency band {top} counts {counts[top]} at the "
                            f"scan code AMP {scan_amp}")
        if counts[bottom] > self.target:
            raise TrimError(f"no band reaches {aim}: the lowest-frequency band {bottom} counts {counts[bottom]} at "
                            f"the scan code AMP {scan_amp}")
        # a tie goes to the lower band, the higher frequency, as search.nearest_band
        return scan_amp, min(oscillating, key=lambda band: abs(counts[band] - self.target))

    async def settle(self, scanned):
        """search.settle_band on the readings, replayed from the start each time it asks for one not yet taken."""
        def trim_code(band):
            if band not in self.trimmed:
                raise _Wanted(band)
            return self.trimmed[band]

        def around(band, amp):
            near = {}
            for other in (band, band - 1, band + 1):
                if not 0 <= other < BANDS:
                    continue
                if (other, amp) not in self.counts:
                    raise _Wanted(other, amp)
                if other == band or self.counts[(other, amp)] > 0:
                    near[other] = self.counts[(other, amp)]
            return near

        for _ in range(4 * BANDS):
            try:
                return search.settle_band(scanned, trim_code, around, self.target, BANDS)
            except _Wanted as wanted:
                if wanted.amp is None:
                    await self.trim_amp(wanted.band)
                else:
                    await self.read_count(wanted.band, wanted.amp)
            except search.SearchError as problem:
                raise TrimError(f"band walk from band {scanned}: {problem}") from None
        raise TrimError(f"band walk from band {scanned} kept asking for readings")

    async def run(self):
        await self.reader.enter_test_mode(TRIM_CONTROL, WIN)
        scan_amp, scanned = await self.scan()
        band, amp, _ = await self.settle(scanned)
        count = self.counts[(band, amp)]
        if count == 0:
            raise TrimError(f"band {band} reads 0 at its trimmed AMP {amp}, though DET reads "
                            f"{self.readings[(band, amp)][1]:.4f} Vppd")
        det, reading = self.readings[(band, amp)]
        return {
            "band_code": band,
            "amp_code": amp,
            "scan_amp_code": scan_amp,
            "scan_band_code": scanned,
            "test_temp_c": self.test_temp,
            "target_hz": target_hz(self.test_temp),
            "target_count": self.target,
            "count_chosen": count,
            "f_chosen_hz": count_hz(count),
            "det_v": det,
            "det_reading_vppd": reading,
            "counts": [[b, a, c] for (b, a), c in self.counts.items()],
            "readings": [[b, a, d, v] for (b, a), (d, v) in self.readings.items()],
        }


async def trim(reader, limit_cycles=LIMIT_CYCLES, settle_ns=SETTLE_NS, transfer=TRANSFER, test_temp=TEST_TEMP_C):
    """The whole trim on reader at the tester's temperature test_temp in C: a dict of band_code, amp_code,
    scan_amp_code, scan_band_code, test_temp_c, target_hz, target_count, count_chosen, f_chosen_hz, det_v,
    det_reading_vppd, counts ([band, amp, count] in reading order) and readings ([band, amp, DET V, Vppd])."""
    return await Trim(reader, limit_cycles, settle_ns, transfer, test_temp).run()
