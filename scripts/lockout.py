#!/usr/bin/env python3
# ============================================================================
# lockout.py : lockout runs outside CI and their record
# ============================================================================
"""Writes the lockout runs' configuration, runs them and writes doc/lockout.rst."""

import argparse
import csv
import subprocess
import textwrap
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lulldolimit.toml"
JOBS = 2

NO_SUPPLY = "the bench sweeps VIN itself, so the corner's supply is not used"

# ----------------------------------------------------------------------------
# Runs and their rows
# ----------------------------------------------------------------------------

# bench, finding, title, sentence
BENCHES = [
    ("lockout_vref", "UV1", "Late reference",
     "VIN ramps in 10 ms into a shorted output while VREF follows at 0.3 x VIN "
     "and reaches 1.25 V only at VIN 4.17 V (after the ramp, at 0.5 V/ms, where "
     "the supply stops below that)."),
    ("lockout_ibias", "UV1", "Late bias",
     "VIN ramps in 10 ms into a shorted output and IBIAS steps on only as VIN "
     "passes 3.2 V."),
    ("lockout_pin", "UV2", "Start-up with the REXT pin shorted",
     "VIN ramps in 100 us and in 10 ms into a shorted output with the REXT pin "
     "shorted, where the follower cap sets the limit (80 to 110 mA, "
     "isc_pin_short)."),
    ("lockout_up", "UV3", "Sweep up into a short",
     "VIN is swept from 0 to 3.7 V in 10 ms into a shorted output with the "
     "REXT pin open. The locked current is the largest supply current up to "
     "5 us before the release."),
    ("lockout_source", "UV4", "Source impedance",
     "VIN ramps in 10 ms through 1 Ohm and through 3 Ohm into a shorted output "
     "at I_REXT 20 uA. Every release and lock of LOCK is counted as an edge."),
    ("lockout_down", "UV5", "Sweep down in a short",
     "VIN is held at 3.7 V in a short and then swept down to 2.0 V at "
     "0.17 V/ms. The excess is the largest short current over the sweep above "
     "its 3.7 V value, and the held VIN is the lowest at which the current is "
     "still within 5% of that value."),
    ("lockout_brownout", "UV6", "Brown-out at 30 mA",
     "With 30 mA and 1 uF on the output, VIN falls from the corner's supply to "
     "2.5 V in 10 us, stays there for 200 us and returns in 10 us. The restart "
     "is timed from the start of the return to 97% of 3.3 V."),
]

# measures that find nothing when the lockout behaves, and figures far below
# their unit's usual size
BENCH_KEYS = {
    "lockout_source": {"may_fail": ["second", "relock"]},
    "lockout_up": {"as_printed": ["up_locked_peak_ma"]},
}

# name, figure, unit, min, max, about, uses the corner's supply
ROWS = [
    ("vref_peak_20u",     "lockout_vref.vref_peak_20ua_ma",         "mA", None, 80,   "Peak supply current with VREF late, I_REXT 20 uA", True),
    ("vref_peak_open",    "lockout_vref.vref_peak_0ua_ma",          "mA", None, 8,    "Peak supply current with VREF late, pin open", True),
    ("vref_release_20u",  "lockout_vref.vref_release_vin_20ua_v",   "V",  None, None, "VIN at the release with VREF late, I_REXT 20 uA", True),
    ("vref_release_open", "lockout_vref.vref_release_vin_0ua_v",    "V",  None, None, "VIN at the release with VREF late, pin open", True),
    ("vref_at_release",   "lockout_vref.vref_release_vref_0ua_v",   "V",  None, None, "VREF at the release, pin open", True),
    ("ibias_peak_20u",    "lockout_ibias.ibias_peak_20ua_ma",       "mA", None, 80,   "Peak supply current with IBIAS late, I_REXT 20 uA", True),
    ("ibias_peak_open",   "lockout_ibias.ibias_peak_0ua_ma",        "mA", None, 8,    "Peak supply current with IBIAS late, pin open", True),
    ("ibias_release",     "lockout_ibias.ibias_release_vin_0ua_v",  "V",  2.9,  3.6,  "VIN at the release with IBIAS late, pin open", True),
    ("pin_peak_100us",    "lockout_pin.pin_peak_100us_ma",          "mA", None, 110,  "Peak supply current with the pin shorted, 100 us ramp", True),
    ("pin_settled_100us", "lockout_pin.pin_settled_100us_ma",       "mA", 80,   110,  "Short current with the pin shorted after the 100 us ramp", True),
    ("pin_peak_10ms",     "lockout_pin.pin_peak_10ms_ma",           "mA", None, 110,  "Peak supply current with the pin shorted, 10 ms ramp", True),
    ("up_locked",         "lockout_up.up_locked_peak_ma",           "mA", None, 1.5,  "Supply current while locked", False),
    ("up_peak",           "lockout_up.up_peak_ma",                  "mA", None, 8,    "Peak supply current on the sweep up", False),
    ("up_settled",        "lockout_up.up_settled_ma",               "mA", 1.5,  8,    "Short current at 3.7 V", False),
    ("up_release",        "lockout_up.up_release_v",                "V",  2.9,  3.6,  "VIN at the release on the sweep up", False),
    ("source_edges_1",    "lockout_source.source_edges_1ohm",       "",   1,    1,    "Lock edges, 1 Ohm", True),
    ("source_edges_3",    "lockout_source.source_edges_3ohm",       "",   1,    1,    "Lock edges, 3 Ohm", True),
    ("source_peak_3",     "lockout_source.source_peak_3ohm_ma",     "mA", None, 80,   "Peak supply current, 3 Ohm", True),
    ("source_vin_min_3",  "lockout_source.source_vin_min_3ohm_v",   "V",  None, None, "Lowest VIN after the release, 3 Ohm", True),
    ("down_excess_20u",   "lockout_down.down_excess_20ua_pct",      "%",  None, 1,    "Short current above its 3.7 V value, I_REXT 20 uA", False),
    ("down_excess_open",  "lockout_down.down_excess_0ua_pct",       "%",  None, 1,    "Short current above its 3.7 V value, pin open", False),
    ("down_held_20u",     "lockout_down.down_held_20ua_v",          "V",  None, None, "Lowest VIN with the limit held, I_REXT 20 uA", False),
    ("down_held_open",    "lockout_down.down_held_0ua_v",           "V",  None, None, "Lowest VIN with the limit held, pin open", False),
    ("down_lock_20u",     "lockout_down.down_lock_20ua_v",          "V",  None, None, "VIN at the lock, I_REXT 20 uA", False),
    ("brownout_lock",     "lockout_brownout.brownout_lock_v",       "V",  None, None, "VIN at the lock", True),
    ("brownout_restart",  "lockout_brownout.brownout_restart_us",   "us", None, 500,  "Restart after VIN returns", True),
    ("brownout_peak",     "lockout_brownout.brownout_peak_ma",      "mA", None, 80,   "Peak supply current at the restart", True),
    ("brownout_error",    "lockout_brownout.brownout_error_pct",    "%",  -3,   3,    "Output error 0.8 ms after the return", True),
]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def configuration():
    """The lockout runs' configuration, on the schematic at the locked corners."""
    own = tomllib.loads((ROOT / CONFIG).read_text())
    locked = tomllib.loads((ROOT / own["include"]).read_text())
    lines = [
        f"# Generated by scripts/lockout.py from {CONFIG} and",
        f"# {own['include']}, and remade by make lockout.",
        "",
        f"kind = {crossings.value(locked['kind'])}",
        f"kit  = {crossings.value(locked['kit'])}",
        'name = "lockout"',
        "",
    ]
    crossings.table(lines, "[models]", locked["models"])
    crossings.table(lines, "[library]", own["library"])
    crossings.table(lines, "[spice]", own["spice"])
    for corner in locked["corner"]:
        crossings.table(lines, "[[corner]]", corner)
    for bench, *_ in BENCHES:
        if not (ROOT / "benches" / f"{bench}.sp").exists():
            raise SystemExit(f"lockout: benches/{bench}.sp is missing")
        crossings.table(lines, "[[bench]]", {"name": bench, "deck": f"benches/{bench}.sp", **BENCH_KEYS.get(bench, {})})
    for name, figure, unit, low, high, about, supply in ROWS:
        row = {"name": name, "about": about, "figure": figure}
        if low is not None:
            row["min"] = low
        if high is not None:
            row["max"] = high
        if unit:
            row["unit"] = unit
        if low is None and high is None:
            row["stretch"] = True
        if not supply:
            row["reason"] = NO_SUPPLY
        crossings.table(lines, "[[spec]]", row)
    return "\n".join(lines), [corner["name"] for corner in locked["corner"]]


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_values(out):
    """Figures of every row by corner, from the run's values.csv."""
    path = out / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"lockout: {path} is missing")
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], {}).setdefault(entry["where"], []).append(float(entry["value"]))
    return values


def read_status(out):
    """Status of every row, by its about text, from the run's table.md."""
    path = out / "spec" / "table.md"
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    status = {}
    for line in lines[2:]:
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        status.setdefault(cells["Row"], []).append(cells["Status"])
    return status


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"{low:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def number(values):
    if len(values) != 1:
        raise SystemExit(f"lockout: {len(values)} values where one was expected")
    figure = values[0]
    return f"{figure:.3g}" if abs(figure) < 100 else f"{figure:.0f}"


def record(out, corners, seconds, code):
    values = read_values(out)
    status = read_status(out)
    opening = (
        "The undervoltage lockout holds the limit clamp on and the error amplifier's "
        "gate sink off until VIN passes about 3.3 V, and locks again below about "
        "2.76 V (doc/design_review.rst, section 6). These runs show the review's "
        "cases UV1 to UV6 at the four sign-off corners, outside CI. Every "
        "figure is from the schematic, with the pass array as its schematic, from "
        f"`signoff sim build/lockout.toml` of `make lockout`, which took {seconds / 60:.1f} "
        f"minutes and {'met every bounded row' if code == 0 else 'missed a row or failed a run'}."
    )
    lines = [
        "=" * 79,
        "lulldolimit lockout runs",
        "=" * 79,
        "",
        ".. This file is generated by scripts/lockout.py (make lockout) from the",
        "   runs of benches/lockout_*.sp. Do not edit it by hand.",
        "",
        textwrap.fill(opening, 79),
        "",
    ]
    for number_, (bench, finding, title, sentence) in enumerate(BENCHES, start=1):
        heading = f"{number_} {title} ({finding})"
        text = textwrap.fill(sentence + " The table gives each figure at each corner.", 79)
        lines += [heading, "=" * 79, "", text, ""]
        lines += [".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - Figure")
        lines += ["     - Unit", "     - Limit"] + [f"     - {corner}" for corner in corners] + ["     - Status"]
        for name, figure, unit, low, high, about, _ in ROWS:
            if figure.split(".")[0] != bench:
                continue
            by_corner = values.get(name)
            if by_corner is None:
                raise SystemExit(f"lockout: no figure for row {name}")
            states = status.get(about, ["no status"])
            lines.append(f"   * - {about}")
            lines.append(f"     - {unit or 'count'}")
            lines.append(f"     - {limit_text(low, high)}")
            for corner in corners:
                if corner not in by_corner:
                    raise SystemExit(f"lockout: row {name} has no figure at {corner}")
                lines.append(f"     - {number(by_corner[corner])}")
            lines.append(f"     - {states[0]}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration to write")
    parser.add_argument("out", help="run folder")
    parser.add_argument("doc", help="record to write")
    args = parser.parse_args()

    abouts = [row[5] for row in ROWS]
    if len(set(abouts)) != len(abouts):
        raise SystemExit("lockout: two rows share an about text, so their status cannot be told apart")
    text, corners = configuration()
    config = Path(args.config)
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(text)

    out = Path(args.out)
    start = time.monotonic()
    command = ["signoff", "sim", str(config), *(bench for bench, *_ in BENCHES),
               "--corner", ",".join(corners), "-j", str(JOBS), "--out", str(out)]
    code = subprocess.run(command).returncode
    seconds = time.monotonic() - start
    Path(args.doc).write_text(record(out, corners, seconds, code) + "\n")
    print(f"lockout: {len(BENCHES)} benches at {len(corners)} corners in {seconds / 60:.1f} min, exit {code}")
    return code


if __name__ == "__main__":
    sys.exit(main())
