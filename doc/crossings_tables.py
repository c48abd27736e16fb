#!/usr/bin/env python3
# ============================================================================
# crossings_tables.py : crossing result tables for doc/crossings.rst
# ============================================================================
"""Rewrites the results sections of doc/crossings.rst from make crossings.

    python3 doc/crossings_tables.py doc/crossings.rst CONFIG RECORD [EXTRACTED_CONFIG EXTRACTED_RECORD]

CONFIG and RECORD are the schematic run's configuration and output folder,
the extracted pair the run on the drawn cells.
"""

import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

MARKER = ".. Everything below is written by doc/crossings_tables.py."
MISS = "**MISS**"

# printed figures named with a unit, as opposed to the raw measures
UNIT = re.compile(r"_(v|mv|ma|ua|pct|deg|us|khz)$")

# what each bench exercises
BLOCKS = {
    "quiescent":       "bias",
    "loop_regulation": "error_amp and divider",
    "load_burst":      "error_amp and divider",
    "dropout":         "pass_array",
    "pin":             "limit_buffer",
    "loop_buffer":     "limit_buffer",
    "replica":         "limit_sense",
    "loop_limit":      "limit_sense",
    "loop_replica":    "limit_sense",
    "limit":           "the whole limit path",
    "limit_pin":       "the whole limit path, pin shorted",
    "short_start":     "the whole limit path at start-up",
    "uvlo":            "uvlo",
    "restart":         "uvlo and limit_sense, release with the output charged",
    "recovery":        "error_amp, return from dropout",
    "loop_capacitor":  "error_amp and divider, 0.47 and 10 uF",
}


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading signoff's output
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a spec/table.md, by their about text."""
    if not path.exists():
        raise RecordError(f"{path} is missing")
    try:
        return crossings.read_table(path)
    except SystemExit as err:
        raise RecordError(str(err))


def read_printed(log, bench, corner):
    """Figures that a bench printed at one crossing, from its line in the log."""
    prefix = f"{bench} {corner}: "
    for line in log.splitlines():
        if line.startswith(prefix):
            return dict(item.split("=", 1) for item in line[len(prefix):].split(", ") if "=" in item)
    return None


def problem_lines(log, bench):
    return [line for line in log.splitlines() if bench in line and re.search(r"error|fail|void", line, re.I)]


# ----------------------------------------------------------------------------
# Writing RST
# ----------------------------------------------------------------------------

def grid(header, body):
    widths = [max(len(str(line[k])) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    form = lambda line: "  ".join(f"{str(cell):<{w}}" for cell, w in zip(line, widths)).rstrip()
    return [rule, form(header), rule] + [form(line) for line in body] + [rule, ""]


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"min {row['min']:g}"
    if "max" in row:
        return f"max {row['max']:g}"
    return "none"


def bound_text(row, source, locked):
    """The limit, with the corners that it binds at when the specification names fewer."""
    if not crossings.binds_everywhere(source, locked):
        return f"{limit_text(row)} ({', '.join(source['corners'])} only)"
    return limit_text(row)


def titled(row):
    return f"{row['name']} ({row['unit']})" if row.get("unit") else row["name"]


def paragraph(text):
    return textwrap.wrap(text, 79) + [""]


def cell(entry):
    status = entry["Status"]
    if status.startswith(("met", "measured")):
        return entry["Worst"]
    if status.startswith("missed"):
        return f"{MISS} {entry['Worst']}"
    return "**FAILED**"


def heading(lines, text, mark):
    lines += [text, mark * 79, ""]


def results(config, out, names, number, title, source, benches):
    """One results section; benches maps each bench to the crossings it ran at."""
    generated = tomllib.loads(Path(config).read_text())
    own, locked = crossings.load()
    sources = {row["name"]: source for row, source in crossings.rows(own, locked)}
    rows = generated["spec"]
    tables = {name: read_table(out / name / "spec" / "table.md") for name in names}
    logs = {}
    for name in names:
        if not (out / f"{name}.log").exists():
            raise RecordError(f"{out / name}.log is missing")
        logs[name] = (out / f"{name}.log").read_text()

    lines = []
    heading(lines, f"{number} {title}", "=")
    lines += paragraph(
        "The tables of this section are written by doc/crossings_tables.py from "
        f"the output of make crossings (each crossing's spec/table.md and log under {out}). "
        f"{source} Each figure is the worst value that signoff "
        "found for the row at that crossing, in the unit given with the row's "
        f"name. A row that signoff judged missed at a crossing is marked {MISS}, "
        "and a run that failed is marked **FAILED**.")

    misses = []
    failures = []
    summary = []
    section = 0
    for bench, run_at in benches.items():
        section += 1
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
        heading(lines, f"{number}.{section} {bench} ({BLOCKS[bench]})", "-")
        if run_at != names:
            lines += paragraph(f"The {bench} bench was run at {', '.join(run_at)} only.")

        if not bench_rows:
            printed = {name: read_printed(logs[name], bench, name) for name in run_at}
            figures = []
            for values in printed.values():
                for key, text in (values or {}).items():
                    if key not in figures and UNIT.search(key) and ".." not in text:
                        figures.append(key)
            lines += paragraph(f"No row judges the {bench} bench. The next table gives the figures "
                               "that it printed at each crossing, for reference.")
            body = []
            for name in run_at:
                if printed[name] is None:
                    failures.append((bench, name, "no figures printed", problem_lines(logs[name], bench)))
                    body.append([name] + ["**FAILED**"] * len(figures))
                else:
                    body.append([name] + [printed[name].get(key, "**FAILED**") for key in figures])
            lines += grid(["Crossing"] + figures, body)
            continue

        lines += paragraph(f"The next table gives each row of the {bench} bench at "
                           f"{'every crossing' if run_at == names else 'those crossings'}.")
        header = ["Crossing"] + [titled(row) for row in bench_rows]
        body = [["Limit"] + [bound_text(row, sources[row["name"]], locked) for row in bench_rows]]
        for name in run_at:
            line = [name]
            for row in bench_rows:
                entry = tables[name].get(row["about"])
                if entry is None:
                    failures.append((bench, name, f"row {row['name']} not in the table", problem_lines(logs[name], bench)))
                    line.append("**FAILED**")
                    continue
                line.append(cell(entry))
                if entry["Status"].startswith("missed"):
                    misses.append((bench, name, row, entry))
                elif not entry["Status"].startswith(("met", "measured")):
                    failures.append((bench, name, entry["Status"], problem_lines(logs[name], bench)))
            body.append(line)
        lines += grid(header, body)

        notes = []
        for row in bench_rows:
            source = sources[row["name"]]
            if not crossings.binds_everywhere(source, locked):
                notes.append(f"Row {row['name']} binds at {', '.join(source['corners'])} only, so it is printed here and gates nothing.")
            if "statistic" in source:
                notes.append(f"Row {row['name']} limits the {source['statistic']} over {source['samples']} mismatch samples, so one run per crossing prints the figure with no bound.")
            elif row.get("stretch") and crossings.binds_everywhere(source, locked):
                notes.append(f"Row {row['name']} is a stretch row and gates nothing.")
        lines += paragraph(" ".join(notes)) if notes else []

        for row in bench_rows:
            found = [tables[name][row["about"]] for name in run_at if row["about"] in tables[name]]
            least = min((float(e["Least"]) for e in found if e["Least"]), default=None)
            greatest = max((float(e["Greatest"]) for e in found if e["Greatest"]), default=None)
            missed = [name for name in run_at if tables[name].get(row["about"], {}).get("Status", "").startswith("missed")]
            summary.append([titled(row), bench, bound_text(row, sources[row["name"]], locked),
                            f"{least:.5g}" if least is not None else "none",
                            f"{greatest:.5g}" if greatest is not None else "none",
                            ", ".join(missed) if missed else "none"])

    section += 1
    heading(lines, f"{number}.{section} Summary", "-")
    lines += paragraph(f"The next table gives the range of each row over the crossings at which it was run "
                       "and the crossings at which signoff judged it missed.")
    lines += grid(["Row", "Bench", "Limit", "Least", "Greatest", "Missed at"], summary)

    if misses:
        lines += ["The misses below are each a row that signoff judged missed at one crossing.", ""]
        lines += grid(["Bench", "Crossing", "Row", "Limit", "Worst", "Values"],
                      [[bench, name, row["name"], limit_text(row), f"{entry['Worst']} {row.get('unit', '')}".strip(),
                        f"{entry['Least']} to {entry['Greatest']}"] for bench, name, row, entry in misses])
    else:
        lines += ["No row was judged missed at any crossing.", ""]

    if failures:
        lines += ["The runs below failed, and their rows have no figure.", ""]
        lines += grid(["Bench", "Crossing", "What failed"],
                      [[bench, name, what] for bench, name, what, _ in failures])
    else:
        lines += ["Every bench ran at each crossing that it was planned for.", ""]
    return lines, misses, failures


SCHEMATIC = ("The source is the schematic of every block with the top cell's "
             "estimated wire loads.")
EXTRACTED = ("The source is the extracted pass array (Magic, capacitance only) with "
             "the schematic of every other block and the top cell's estimated wire "
             "loads outside the array.")


def main():
    if len(sys.argv) not in (4, 6):
        raise SystemExit(__doc__.strip())
    document = Path(sys.argv[1])
    config, out = Path(sys.argv[2]), Path(sys.argv[3])
    own, locked = crossings.load()
    names = [corner["name"] for corner in crossings.corners(locked)]
    try:
        lines, misses, failures = results(config, out, names, 4, "Results on the schematic",
                                          SCHEMATIC, {bench: names for bench in crossings.BENCHES})
        if len(sys.argv) == 6:
            extracted, record = Path(sys.argv[4]), Path(sys.argv[5])
            try:
                worst = crossings.worst_crossings(own, locked, out, names)
            except SystemExit as err:
                raise RecordError(str(err))
            benches = {bench: names for bench in crossings.EXTRACTED_BENCHES}
            benches.update({bench: worst for bench in crossings.WORST_BENCHES})
            more = results(extracted, record, names, 5, "Results on the extracted array", EXTRACTED, benches)
            lines += more[0]
            misses += more[1]
            failures += more[2]
    except RecordError as err:
        raise SystemExit(f"crossings_tables: {err}")
    lines = [MARKER, ""] + lines

    text = document.read_text() if document.exists() else ""
    head = text.split(MARKER)[0].rstrip("\n") + "\n\n" if MARKER in text else text
    document.write_text(head + "\n".join(lines).rstrip("\n") + "\n")

    for bench, name, row, entry in misses:
        print(f"miss: {bench} {name} {row['name']} {entry['Worst']} {row.get('unit', '')} ({limit_text(row)})")
    for bench, name, what, details in failures:
        print(f"failed: {bench} {name} {what}")
        for line in details[:5]:
            print(f"    {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
