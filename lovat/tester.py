"""The tester's trim in test mode, through the counter and DET, against any reader of the pins (see Reader)."""

import math

from lovat import search
from lovat.detector_transfer import TRANSFER, vppd_from_det

REFCLK_HZ = 156.25e6
DIVIDE = 16
WIN = 2
WINDOW_CYCLES = 2 ** (4 + 3 * WIN)
TARGET_HZ = 2.5e9
TARGET_COUNT = round(TARGET_HZ / DIVIDE / REFCLK_HZ * WINDOW_CYCLES)   # 1024
TARGET_VPPD = 0.6
TRIM_CONTROL = 0.9
SCAN_AMP = 12                 # as the trimmed bench: at least 0.5 Vppd on every band at ss_hot
BANDS = 32
AMP_CODES = 16
COUNT_BITS = 16
# DET settles with about 23 ns: 300 ns is 13 time constants
SETTLE_NS = 300.0
# one whole window, and room for the restart after TEST_EN or WIN moves
LIMIT_CYCLES = WINDOW_CYCLES + WINDOW_CYCLES // 4


class TrimError(Exception):
    """The tester cannot trim: a count garbled or missing, no band oscillating, or no AMP code reaching."""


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
    def __init__(self, reader, limit_cycles=LIMIT_CYCLES, settle_ns=SETTLE_NS, transfer=TRANSFER):
        self.reader = reader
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
        """First AMP code from 0 up whose DET reads TARGET_VPPD."""
        for amp in range(AMP_CODES):
            reading = await self.read_det(band, amp)
            if reading >= TARGET_VPPD:
                self.trimmed[band] = amp
                return amp
        raise TrimError(f"band {band}: DET reads {reading:.4f} Vppd at the top AMP code {AMP_CODES - 1}, "
                        f"short of {TARGET_VPPD} Vppd")

    async def scan(self):
        """Band whose count at the scan code lies nearest TARGET_COUNT; a band reading 0 does not oscillate."""
        for band in range(BANDS):
            await self.read_count(band, SCAN_AMP)
        oscillating = [band for band in range(BANDS) if self.counts[(band, SCAN_AMP)] > 0]
        if not oscillating:
            raise TrimError(f"no band oscillates at the scan code AMP {SCAN_AMP}: every count reads 0")
        # a tie goes to the lower band, the higher frequency, as search.nearest_band
        return min(oscillating, key=lambda band: abs(self.counts[(band, SCAN_AMP)] - TARGET_COUNT))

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
                return search.settle_band(scanned, trim_code, around, TARGET_COUNT, BANDS)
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
        scanned = await self.scan()
        band, amp, _ = await self.settle(scanned)
        count = self.counts[(band, amp)]
        if count == 0:
            raise TrimError(f"band {band} reads 0 at its trimmed AMP {amp}, though DET reads "
                            f"{self.readings[(band, amp)][1]:.4f} Vppd")
        det, reading = self.readings[(band, amp)]
        return {
            "band_code": band,
            "amp_code": amp,
            "scan_band_code": scanned,
            "count_chosen": count,
            "f_chosen_hz": count_hz(count),
            "det_v": det,
            "det_reading_vppd": reading,
            "counts": [[b, a, c] for (b, a), c in self.counts.items()],
            "readings": [[b, a, d, v] for (b, a), (d, v) in self.readings.items()],
        }


async def trim(reader, limit_cycles=LIMIT_CYCLES, settle_ns=SETTLE_NS, transfer=TRANSFER):
    """The whole trim on reader: a dict of band_code, amp_code, scan_band_code, count_chosen, f_chosen_hz, det_v,
    det_reading_vppd, counts ([band, amp, count] in reading order) and readings ([band, amp, DET V, Vppd])."""
    return await Trim(reader, limit_cycles, settle_ns, transfer).run()
