"""CPU time per bench from a whole signoff run, read from ngspice's own timing line in each run's log."""

import re
import sys
from pathlib import Path

TIMING = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def folder_seconds(name, folder):
    logs = list(Path(folder).rglob("run.log"))
    seconds = [float(match) for log in logs for match in TIMING.findall(log.read_text(errors="replace"))]
    if logs and len(seconds) < len(logs):
        raise ValueError(f"{name}: {len(logs) - len(seconds)} of {len(logs)} logs give no timing line")
    return len(logs), sum(seconds)


def bench_seconds(spec_folder):
    """{bench: (runs, CPU seconds)}, counting every ngspice log under each bench's folder, the block runs that
    each bench makes for the model included."""
    return {bench.name: folder_seconds(bench.name, bench)
            for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir())}


def main(argv=None):
    arguments = argv or sys.argv[1:] or ["build/signoff/vco/spec"]
    folder = Path(arguments[0])
    if not folder.is_dir():
        print(f"cpu_table: no run folder {folder}", file=sys.stderr)
        return 1
    try:
        table = bench_seconds(folder)
    except ValueError as problem:
        print(f"cpu_table: {problem}", file=sys.stderr)
        return 1
    print("| bench | ngspice runs | CPU minutes |")
    print("|---|---|---|")
    for bench, (runs, seconds) in table.items():
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | {sum(r for r, _ in table.values())} | {sum(s for _, s in table.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
