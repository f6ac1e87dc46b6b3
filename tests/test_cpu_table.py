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


def test_model_block_runs_add_a_row(tmp_path):
    for folder, seconds in (("spec/chain/tt", 3.0), ("cache/abc/runs/base", 2.0), ("cache/def/runs/bit0", 4.5)):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    table = cpu_table.bench_seconds(tmp_path / "spec", tmp_path / "cache")
    assert table == {"chain": (1, 3.0), "model block runs (shared)": (2, 6.5)}
    with pytest.raises(ValueError):
        cpu_table.bench_seconds(tmp_path / "spec", tmp_path / "missing")
