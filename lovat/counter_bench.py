"""counter_bench: the counter RTL around the model of the corner, in Icarus; prints the bench's failures."""

import re
import subprocess
import sys
from pathlib import Path

from lovat import characterise, model

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "lovat_vco.sv", ROOT / "rtl" / "counter.sv", ROOT / "benches" / "counter_bench.sv"]


def run(params, folder):
    """The bench on one parameter file: (windows checked, failures, the FAIL lines)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "counter_bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", f'-DLOVAT_PARAMS="{Path(params).resolve()}"', "-o", str(binary),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        raise model.ModelError(f"iverilog failed: {(built.stderr or built.stdout)[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "counter_bench.log").write_text(done.stdout + done.stderr)
    stopped = model.model_stop(done.stdout + done.stderr)
    if stopped:
        raise model.ModelError(f"the model stopped: {stopped}")
    failures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    checked = re.findall(r"(?m)^windows checked = (\d+)$", done.stdout)
    if done.returncode != 0 or len(failures) != 1 or len(checked) != 1:
        raise model.ModelError(f"the counter bench did not finish; see {folder}/counter_bench.log")
    return int(checked[0]), int(failures[0]), [line for line in done.stdout.split("\n") if line.startswith("FAIL")]


def main():
    try:
        env = model.environment()
        params = model.corner_params(env)
        checked, failures, lines = run(params, Path(env["dir"]) / "counter_bench")
        for line in lines:
            print(line, file=sys.stderr)
        print(f"windows_checked = {checked}")
        print(f"failures = {failures}")
    except (model.ModelError, characterise.CharacteriseError) as problem:
        print(f"counter bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
