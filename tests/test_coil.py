import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tank"))
import write_coil  # noqa: E402


def write(tmp_path, case, temps="0 27 85"):
    out = tmp_path / "coil.spice"
    code = write_coil.main(["--netlist", str(CASES / f"vco_{case}.spice"), str(CASES / "coil_core.spice"),
                            "--temps", temps, "--out", str(out)])
    return code, out


def test_right_netlist_passes(tmp_path):
    code, out = write(tmp_path, "good")
    assert code == 0 and ".subckt coil PLUS MINUS TAP" in out.read_text()


@pytest.mark.parametrize("case", ["swapped_tap", "swapped_plus_minus", "missing_node", "dangling_node"])
def test_bad_netlist_refused(tmp_path, case, capsys):
    code, out = write(tmp_path, case)
    assert code != 0
    assert not out.exists()
    assert "refused" in capsys.readouterr().err


def test_missing_file_refused(tmp_path):
    code = write_coil.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "coil.spice")])
    assert code != 0 and not (tmp_path / "coil.spice").exists()


def test_rereferenced_coefficients_match_kit():
    kit = {"tc1": 3.5e-3, "tc2": -7.5e-7, "tnom": 30.0, "rsh": 0.0285}
    tc1, tc2 = write_coil.rereferenced(kit)
    for t in (0.0, 85.0):
        kit_ratio = (1 + 3.5e-3 * (t - 30) - 7.5e-7 * (t - 30) ** 2) / (1 + 3.5e-3 * -3 - 7.5e-7 * 9)
        assert 1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2 == pytest.approx(kit_ratio, rel=1e-12)


def ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M))
    return {key: float(value) for key, value in values.items()}


def test_inductance_and_q_from_ac_run(tmp_path):
    code, out = write(tmp_path, "good")
    assert code == 0
    values = ngspice(f"""* coil at 2.5 GHz
.param rm5=0.0285
.include {out}
X1 p m vdd coil
V0 vdd 0 0
I1 0 p dc 0 ac 1
I2 m 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 2.5e9 2.5e9
let z = v(p) - v(m)
let lnh = imag(z) / (2 * pi * 2.5e9) * 1e9
let q = imag(z) / real(z)
print lnh q
.endc
.end
""", tmp_path)
    assert values["lnh"] == pytest.approx(3.0, rel=0.02)
    assert values["q"] == pytest.approx(8.0, rel=0.02)


@pytest.mark.parametrize("temp", [0, 85])
def test_resistance_follows_kit_coefficients(tmp_path, temp):
    code, out = write(tmp_path, "good")
    assert code == 0
    values = ngspice(f"""* coil series resistance
.param rm5=0.0336
.include {out}
X1 p m vdd coil
V0 vdd 0 0
V1 p m 1
.temp {temp}
.control
set num_threads=1
op
let rohm = -1 / i(V1)
print rohm
.endc
.end
""", tmp_path)
    r27 = 2 * math.pi * 2.5e9 * 3e-9 / 8
    ratio = (1 + 3.5e-3 * (temp - 30) - 7.5e-7 * (temp - 30) ** 2) / (1 + 3.5e-3 * -3 - 7.5e-7 * 9)
    assert values["rohm"] == pytest.approx(r27 * ratio * 0.0336 / 0.0285, rel=1e-3)
