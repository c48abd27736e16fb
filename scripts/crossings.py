#!/usr/bin/env python3
# ============================================================================
# crossings.py : corner-crossing configuration from the sign-off files
# ============================================================================
"""Corner crossings: writes their configuration and runs their benches."""

import argparse
import json
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lulldolimit.toml"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# name, process, temp, vdd, passives (None is typical)
CROSSINGS = [
    ("ss_cold_low",  "ss", -40, 3.7, "low"),
    ("ss_hot_low",   "ss", 125, 3.7, "low"),
    ("ff_hot_high",  "ff", 125, 3.7, "high"),
    ("sf_cold_3v7",  "sf", -40, 3.7, None),
    ("sf_cold_5v5",  "sf", -40, 5.5, None),
    ("sf_hot_3v7",   "sf", 125, 3.7, None),
    ("sf_hot_5v5",   "sf", 125, 5.5, None),
    ("fs_cold_3v7",  "fs", -40, 3.7, None),
    ("fs_cold_5v5",  "fs", -40, 5.5, None),
    ("fs_hot_3v7",   "fs", 125, 3.7, None),
    ("fs_hot_5v5",   "fs", 125, 5.5, None),
]

# two crossings at once, two simulations each
PARALLEL_CROSSINGS = 2
JOBS_PER_CROSSING  = 2

# shortest bench of each block, and the whole limit path
BENCHES = [
    "quiescent", "loop_regulation", "load_burst", "dropout", "pin",
    "loop_buffer", "replica", "loop_limit", "loop_replica", "limit",
    "limit_pin", "short_start", "uvlo", "restart", "recovery", "loop_capacitor",
]

# On the extracted array, the benches that the array touches run at every
# crossing and the limit benches at the worst schematic crossings of their
# rows.
EXTRACTED_BENCHES = ["dropout", "replica", "loop_regulation", "loop_replica", "restart",
                     "recovery", "loop_capacitor"]
WORST_BENCHES = ["limit", "limit_pin"]


# ----------------------------------------------------------------------------
# Reading the sign-off files
# ----------------------------------------------------------------------------

def load(path=CONFIG):
    """The own configuration and the locked file that it includes."""
    own = tomllib.loads((ROOT / path).read_text())
    locked = tomllib.loads((ROOT / own["include"]).read_text())
    return own, locked


def corner_params(locked):
    params = [corner.get("params", {}) for corner in locked["corner"]]
    if any(p != params[0] for p in params):
        raise SystemExit("crossings: the locked corners differ in params")
    return params[0]


def corners(locked):
    params = corner_params(locked)
    out = []
    for name, process, temp, vdd, passives in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if passives:
            corner["res"] = passives
            corner["cap"] = passives
        corner["params"] = params
        out.append(corner)
    return out


def binds_everywhere(row, locked):
    """True unless the row names fewer corners than the locked file has.

    A sampled row lists every corner only so that its samples run at each of
    them, and it binds at the crossings like a plain row.
    """
    names = {corner["name"] for corner in locked["corner"]}
    return "corners" not in row or set(row["corners"]) >= names


def crossing_row(row, locked):
    """A row as it is judged at the crossings, or None when it has no bench here.

    Every crossing carries its own supply, so an `at` of vdd goes. A row bound
    to fewer corners is kept as a stretch row, printed but not gating. A row
    with a statistic over samples is printed with no bounds, because one run
    gives the figure itself and not its spread.
    """
    bench = row["figure"].split(".")[0]
    if bench not in BENCHES:
        return None
    row = dict(row)
    at = {key: value for key, value in row.pop("at", {}).items() if key != "vdd"}
    if at:
        row["at"] = at
    row.pop("samples", None)
    fewer = not binds_everywhere(row, locked)
    if row.pop("corners", None) is not None:
        row.pop("reason", None)
    if fewer:
        row["stretch"] = True
    if row.pop("statistic", None) is not None:
        row.pop("min", None)
        row.pop("max", None)
        row["stretch"] = True
    return row


def rows(own, locked):
    """Rows of both files at the crossings, each with its source row.

    Mismatch rows that become equal to a plain row once their samples go are
    left out.
    """
    out = []
    seen = set()
    for source in locked.get("spec", []) + own.get("spec", []):
        row = crossing_row(source, locked)
        if row is None:
            continue
        key = json.dumps({k: v for k, v in row.items() if k not in ("name", "about", "reason")}, sort_keys=True)
        if key in seen:
            continue
        seen.add(key)
        out.append((row, source))
    return out


# ----------------------------------------------------------------------------
# Writing TOML
# ----------------------------------------------------------------------------

def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(v) for v in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{k} = {value(v)}" for k, v in item.items()) + "}"
    raise TypeError(f"crossings: no TOML form for {item!r}")


def table(lines, header, entries):
    lines.append(header)
    width = max(len(key) for key in entries)
    for key, item in entries.items():
        lines.append(f"{key:<{width}} = {value(item)}")
    lines.append("")


def configuration(own, locked, extracted=False):
    """The crossings' configuration, on the schematic or on the drawn cells."""
    lines = [
        f"# Generated by scripts/crossings.py from {CONFIG} and",
        f"# {own['include']}, and remade by make crossings.",
        "",
        f"kind = {value(locked['kind'])}",
        f"kit  = {value(locked['kit'])}",
        f"name = \"{'crossings_extracted' if extracted else 'crossings'}\"",
        "",
    ]
    table(lines, "[models]", locked["models"])
    table(lines, "[library]", own["library"])
    if extracted:
        if not own.get("cell"):
            raise SystemExit(f"crossings: {CONFIG} lists no drawn cell")
        for cell in own["cell"]:
            table(lines, "[[cell]]", cell)
    table(lines, "[spice]", own["spice"])

    for corner in corners(locked):
        table(lines, "[[corner]]", corner)

    names = {bench["name"]: bench for bench in own["bench"]}
    missing = [name for name in BENCHES if name not in names]
    if missing:
        raise SystemExit(f"crossings: no bench {', '.join(missing)} in {CONFIG}")
    for bench in own["bench"]:
        table(lines, "[[bench]]", bench)

    wanted = EXTRACTED_BENCHES + WORST_BENCHES if extracted else BENCHES
    for row, _ in rows(own, locked):
        if row["figure"].split(".")[0] in wanted:
            table(lines, "[[spec]]", row)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Worst crossings of the schematic record
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a spec/table.md, by their about text."""
    if not path.exists():
        raise SystemExit(f"crossings: {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    out = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"crossings: {path}: cannot read '{line}'")
        entry = dict(zip(header, cells))
        out[entry["Row"]] = entry
    return out


def worst_crossings(own, locked, record, names):
    """Crossings with the lowest and the highest figure of each bounded row of
    the limit benches, from the schematic record."""
    tables = {name: read_table(record / name / "spec" / "table.md") for name in names}
    chosen = set()
    for row, _ in rows(own, locked):
        if row["figure"].split(".")[0] not in WORST_BENCHES or row.get("stretch"):
            continue
        if "min" not in row and "max" not in row:
            continue
        entries = {}
        for name in names:
            entry = tables[name].get(row["about"])
            if entry is None or not entry["Least"] or not entry["Greatest"]:
                raise SystemExit(f"crossings: row {row['name']} has no figure at {name} in {record}")
            entries[name] = entry
        chosen.add(min(names, key=lambda name: float(entries[name]["Least"])))
        chosen.add(max(names, key=lambda name: float(entries[name]["Greatest"])))
    return [name for name in names if name in chosen]


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def simulate(config, out, corner, benches):
    """One crossing, judged by signoff sim; its output goes to CORNER.log."""
    command = ["signoff", "sim", str(config), *benches, "--corner", corner,
               "-j", str(JOBS_PER_CROSSING), "--out", str(out / corner)]
    with open(out / f"{corner}.log", "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    lines = (out / f"{corner}.log").read_text().splitlines()
    print(f"{corner:<12} exit {code}  {lines[-1] if lines else 'no output'}", flush=True)
    return code


def run(config, out, plan):
    """Runs each crossing's benches; plan maps a crossing to its benches."""
    out.mkdir(parents=True, exist_ok=True)
    names = list(plan)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL_CROSSINGS) as pool:
        codes = list(pool.map(lambda name: simulate(config, out, name, plan[name]), names))
    minutes = (time.monotonic() - start) / 60
    print(f"crossings: {len(names)} crossings in {minutes:.1f} min, {sum(c != 0 for c in codes)} with a miss or a failed run")
    return 0 if all(code == 0 for code in codes) else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration to write")
    parser.add_argument("--run", metavar="OUT", help="then run every crossing, each in OUT/CORNER")
    parser.add_argument("--extracted", metavar="RECORD",
                        help="simulate the drawn cells, with the limit bench at the worst crossings of "
                             "the schematic record in RECORD")
    args = parser.parse_args()

    own, locked = load()
    names = [corner["name"] for corner in corners(locked)]
    config = Path(args.config)
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration(own, locked, extracted=bool(args.extracted)))
    if args.extracted:
        worst = worst_crossings(own, locked, Path(args.extracted), names)
        plan = {name: EXTRACTED_BENCHES + (WORST_BENCHES if name in worst else []) for name in names}
    else:
        plan = {name: BENCHES for name in names}
    if not args.run:
        return 0
    return run(config, Path(args.run), plan)


if __name__ == "__main__":
    sys.exit(main())
