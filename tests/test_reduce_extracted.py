"""lovat.reduce_extracted on a small netlist with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

from lovat.reduce_extracted import ReduceError, number, reduce

CASE = Path(__file__).parent / "cases" / "reduce" / "fingers.spice"


def reduced():
    text, read, written, moved = reduce(CASE.read_text().splitlines())
    return {line.split()[0]: line for line in text if line[:1] in "XC"}, read, written, moved


def params(line):
    return {k: float(v.rstrip("f")) for k, v in (f.split("=") for f in line.split() if "=" in f)}


def test_counts():
    _, read, written, moved = reduced()
    assert (read, written, moved) == (5, 3, 2)


def test_fingers_join_with_source_and_drain_figures_swapped():
    lines, *_ = reduced()
    x0 = params(lines["X0"])
    # X0: drain A has 1, source B has 3; X1 is drawn source-first, so its drain figure 5 sits on A's side as source
    assert x0 == {"ad": (1 + 2) / 2, "as": (3 + 5) / 2, "pd": (4 + 6) / 2, "ps": (8 + 10) / 2, "w": 5, "l": 0.15, "m": 2}
    assert lines["X0"].split()[1:5] == ["A", "G", "B", "VSS"]
    assert "X1" not in lines


def test_another_gate_stays_apart():
    lines, *_ = reduced()
    assert params(lines["X2"])["m"] == 1 and lines["X2"].split()[2] == "H"


def test_mim_units_join():
    lines, *_ = reduced()
    assert params(lines["X3"]) == {"l": 5.3, "w": 5.3, "m": 2} and "X4" not in lines


def test_small_couplings_go_to_ground_and_large_stay():
    lines, *_ = reduced()
    assert lines["C2"] == "C2 A B 2f"
    assert number(lines["Cgnd_A"].split()[3]) == pytest.approx(0.75e-15)
    assert number(lines["Cgnd_B"].split()[3]) == pytest.approx(0.5e-15)
    assert lines["Cgnd_A"].split()[2] == "VSS"
    assert "C0" not in lines and "C1" not in lines and "C3" not in lines


def test_numbers_with_scale_letters():
    assert number("1.3545k") == pytest.approx(1354.5)
    assert number("0.22947f") == pytest.approx(0.22947e-15)
    with pytest.raises(ReduceError):
        number("2.4x")


@pytest.mark.parametrize("line", [
    "X9 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2",
    "X9 A G B VSS sky130_fd_pr__nfet_01v8 l=0.15",
    "X9 A G B sky130_fd_pr__nfet_01v8 w=5 l=0.15",
    "C9 A B",
])
def test_garbled_lines_fail(line):
    with pytest.raises(ReduceError):
        reduce([".subckt cell A B G VSS", line, ".ends"])


def test_command_refuses_a_file_without_subcircuit(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")
    done = subprocess.run([sys.executable, "-m", "lovat.reduce_extracted", str(bad), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no .subckt" in done.stderr
