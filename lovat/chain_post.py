"""Chain bench: the counter's reading over its second window against the tank frequency divided by 16."""

import os
import sys
from pathlib import Path

import numpy as np

from lovat import measure

REFCLK_NS = 6.4
DIVIDE = 16
SAMPLER_CYCLES = 3


def count_error(table):
    time, valid, count = table["time"], table["valid"], table["count"]
    toggles = np.concatenate([measure.rising_crossings(time, valid, 0.5), measure.rising_crossings(time, -valid, -0.5)])
    toggles.sort()
    if toggles.size < 2:
        raise measure.MeasureError(f"COUNT_VALID toggled {toggles.size} times; two windows are needed")

    # the first window is discarded; the second is read 1 ns after it closes
    start, stop = toggles[0], toggles[1]
    reading = float(np.interp(stop + 1e-9, time, count))
    if abs(reading - round(reading)) > 0.05:
        raise measure.MeasureError(f"COUNT reads {reading:.3f}, not a whole number: a bit is unsettled")
    sampled_from = start - SAMPLER_CYCLES * REFCLK_NS * 1e-9
    inside = time >= sampled_from
    tank = measure.frequency(time[inside], table["vd"][inside], sampled_from, cycles_needed=32)
    expected = tank / DIVIDE * (stop - start)
    return round(reading), expected, tank, stop - start


def settled(table, span=20e-9):
    """Amplitude, mean DET and mean supply current over the last span of the run."""
    time = table["time"]
    last = time >= time[-1] - span
    return (measure.amplitude(time, table["vd"], time[-1] - span),
            float(np.mean(table["det"][last])), float(np.mean(table["supply"][last])))


def figures(path):
    """The chain bench's figures from its waveform file."""
    table = measure.read_table(path, ["vd", "ck_div", "valid", "count", "det", "supply"])
    reading, expected, tank, window = count_error(table)
    amplitude, det, supply = settled(table)
    return {"count": reading, "count_expected": expected, "f_tank_ghz": tank / 1e9, "window_ns": window * 1e9,
            "amp_vppd": amplitude, "det_v": det, "supply_ma": supply * 1e3, "count_error": abs(reading - expected)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder / "chain.txt")
    except measure.MeasureError as problem:
        print(f"chain measurement failed: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
