"""make crossings: the table in doc/crossings.rst from the run that `signoff sim crossings/vco.toml ...` left.

python3 -m lovat.crossings FOLDER OUT [RUN]"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = [ROOT / "signoff" / "vco.limits.toml", ROOT / "benches" / "benches.toml"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)
# the trimmed bench's figures of each single run go to the datasheet, not here
PER_RUN = re.compile(r"^(f|amp|stress|startup)_b\d+_v")


def limits(paths=LIMITS):
    """{row: (figure, min, max)} of every [[spec]] row in the files."""
    found = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    return found


def printed(path):
    """{name: value} of the 'name = number' lines of a log, which may hold other lines too."""
    figures = {}
    for line in Path(path).read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match and not PER_RUN.match(match[1]):
            figures[match[1]] = float(match[2])
    return figures


def verdict(value, low, high):
    if value is None:
        return "not measured"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def rows_table(folder, bounds):
    values = Path(folder) / "spec" / "values.csv"
    if not values.is_file():
        raise ValueError(f"{values} is missing: the run did not finish")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - crossing", "     - figure", "     - limit",
             "     - result"]
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] not in bounds:
                raise ValueError(f"row {entry['row']} of {values} is in no limits file")
            _, low, high = bounds[entry["row"]]
            value = float(entry["value"]) if entry["value"] not in ("", None) else None
            limit = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                                   f"at most {high:g}" if high is not None else "") if part)
            shown = f"{value:g} {entry['unit']}".strip() if value is not None else "none"
            lines += [f"   * - {entry['row']}", f"     - {entry['where']}", f"     - {shown}", f"     - {limit}",
                      f"     - {verdict(value, low, high)}"]
    return lines


def figures_table(folder):
    """Every run's printed figures, from its deck's log, its post script's log or its command's log together."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - crossing", "     - figures"]
    runs = {}
    for name in ("command.log", "run.log", "post.log"):
        for log in Path(folder, "spec").glob(f"*/*/{name}"):
            runs.setdefault(log.parent, {}).update(printed(log))
    if not runs:
        raise ValueError(f"no run log under {folder}/spec")
    for run, figures in sorted(runs.items()):
        text = ", ".join(f"{name} {value:.4g}" for name, value in figures.items()) or "no figure printed"
        lines += [f"   * - {run.parent.name}", f"     - {run.name}", f"     - {text}"]
    return lines


def write(folder, out, run="a run whose tree is not named"):
    text = ["Crossings", "=========", "",
            "Each bench run once at the five crossings of the plan that the locked corners leave out, with the "
            "corners of crossings/vco.toml: ss_hot (ss, 1.71 V, 85 C, R/C high), ff_hot_low_supply (ff, 1.71 V, "
            "85 C, R/C low), ff_cold (ff, 1.89 V, 0 C, R/C low), ss_cold_cap_low (ss, 1.71 V, 0 C, R/C low) and "
            "ff_hot_cap_high (ff, 1.89 V, 85 C, R/C high). The tables are written by ``python3 -m lovat.crossings`` "
            "from the run of ``make crossings`` and are not edited by hand. Mismatch samples were not run.", "",
            f"Run: {run}.", "",
            "Rows", "----", "", *rows_table(folder, limits()), "",
            "Printed figures", "---------------", "", *figures_table(folder), ""]
    Path(out).write_text("\n".join(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m lovat.crossings FOLDER OUT [RUN]", file=sys.stderr)
        return 2
    try:
        write(*argv)
    except (ValueError, KeyError, OSError) as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
