from pathlib import Path

from lovat import counter_bench

KNOWN = Path(__file__).parent / "cases" / "model" / "known.params"


def test_counter_bench_passes_on_the_known_model_and_fails_on_a_dead_one(tmp_path):
    checked, failures, lines = counter_bench.run(KNOWN, tmp_path / "good")
    assert checked > 40 and failures == 0 and lines == []
    dead = tmp_path / "dead.params"
    dead.write_text(KNOWN.read_text().replace("coil_r_ohm 1 1\n9\n", "coil_r_ohm 1 1\n100\n"))
    checked, failures, lines = counter_bench.run(dead, tmp_path / "dead")
    assert failures > 0 and any("where CK_DIV must run" in line for line in lines)
