import re
from pathlib import Path

import pytest

from lovat import trimmed
from lovat.trimmed import BenchError

ROOT = Path(__file__).resolve().parents[1]
LINE = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"


# each run's log states its temperature

def test_temperature_check_passes_at_the_corner():
    trimmed.check_temperature("Circuit: x\n" + LINE.format("85.000000") * 2, 85, "run a")
    trimmed.check_temperature(LINE.format("0.000000"), 0.0, "run a")


@pytest.mark.parametrize("log, stated", [(LINE.format("27.000000"), "27"), (LINE.format("-0.500000"), "-0.5"),
                                         (LINE.format("85.000000") + LINE.format("27.000000"), "27, 85"),
                                         ("Circuit: x\nno analysis\n", "no stated temperature")],
                         ids=["other", "near", "two", "none"])
def test_temperature_check_fails(log, stated):
    with pytest.raises(BenchError, match=rf"run a ran at {re.escape(stated)} C, not at 0 C"):
        trimmed.check_temperature(log, 0, "run a")


# the tester's temperature from the row

def test_test_temperature_defaults_to_27(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEST_TEMP", raising=False)
    assert trimmed.test_temperature() == (27.0, False)


def test_test_temperature_from_the_row(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEST_TEMP", "85")
    assert trimmed.test_temperature() == (85.0, True)


@pytest.mark.parametrize("raw", ["", "hot", "nan", "inf"])
def test_garbled_test_temperature_fails(monkeypatch, raw):
    monkeypatch.setenv("SIGNOFF_TEST_TEMP", raw)
    with pytest.raises(BenchError, match="is not a temperature"):
        trimmed.test_temperature()


# the bias current taken out of the supply, as the bias source gives it

def test_bias_current_follows_the_bias_source():
    text = (ROOT / "benches" / "bias.cir").read_text()
    expression = re.search(r"(?m)^B1 FROM TO I = (.*)$", text)[1]
    for temp, known in ((0, 17.3e-6), (27, 20e-6), (85, 25.8e-6)):
        assert trimmed.bias_a(temp) == pytest.approx(known, rel=1e-3)
        assert trimmed.bias_a(temp) == pytest.approx(eval(expression.replace("temper", str(temp))), rel=1e-12)


def test_a_garbled_bias_source_fails(tmp_path):
    garbled = tmp_path / "bias.cir"
    garbled.write_text(".subckt bias_source FROM TO\nB1 FROM TO I = 20e-6 * (1 + tc * (temper - 27))\n.ends\n")
    with pytest.raises(BenchError, match="in no form"):
        trimmed.bias_a(27, garbled)


# the transistors' DET against the procedure's choice on the model

@pytest.mark.parametrize("amp, reading, other_amp, other_reading, expected", [
    (5, 0.61, 4, 0.57, 1), (4, 0.57, 5, 0.61, 0),       # the upper code nearer, seen from either code
    (5, 0.63, 4, 0.59, 0), (4, 0.59, 5, 0.63, 1),       # the lower code nearer, seen from either code
    (5, 0.62, 4, 0.58, 1),                               # a tie keeps the upper code
    (5, 0.58, 4, 0.55, 0), (4, 0.62, 5, 0.66, 0),       # no bracket: both under, both over
])
def test_same_choice(amp, reading, other_amp, other_reading, expected):
    assert trimmed.same_choice(amp, reading, other_amp, other_reading) == expected


def test_same_choice_refuses_codes_apart():
    with pytest.raises(BenchError, match="not adjacent"):
        trimmed.same_choice(5, 0.61, 3, 0.57)
