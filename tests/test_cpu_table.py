import pytest

from lovat import cpu_table


def test_sums_each_bench(tmp_path):
    for bench, runs in (("chain", [12.5, 7.5]), ("detector", [1.0])):
        for number, seconds in enumerate(runs):
            folder = tmp_path / bench / f"run{number}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"stuff\nTotal analysis time (seconds) = {seconds}\n")
    assert cpu_table.bench_seconds(tmp_path) == {"chain": (2, 20.0), "detector": (1, 1.0)}


def test_log_without_timing_fails(tmp_path):
    folder = tmp_path / "chain" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice crashed\n")
    with pytest.raises(ValueError):
        cpu_table.bench_seconds(tmp_path)


def test_block_runs_count_in_their_bench(tmp_path):
    for folder, seconds in (("chain/tt", 3.0), ("model/tt/blocks/runs/core_0", 2.0), ("model/tt/blocks/runs/tail", 4.5)):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert cpu_table.bench_seconds(tmp_path) == {"chain": (1, 3.0), "model": (2, 6.5)}
