"""The detector's stated transfer, DET = V0 + k * Vppd, as committed beside the detector bench."""

import re
from pathlib import Path

TRANSFER = Path(__file__).resolve().parents[1] / "benches" / "detector_transfer.spice"


def transfer(path=TRANSFER):
    text = Path(path).read_text()
    found = dict(re.findall(r"(?im)^\.param\s+(det_v0|det_k)\s*=\s*([-+0-9.eE]+)\s*$", text))
    if set(found) != {"det_v0", "det_k"}:
        raise ValueError(f"{path} must give .param det_v0 and det_k")
    v0, k = float(found["det_v0"]), float(found["det_k"])
    if k == 0:
        raise ValueError(f"{path}: det_k is zero")
    return v0, k


def vppd_from_det(det, path=TRANSFER):
    v0, k = transfer(path)
    return (det - v0) / k
