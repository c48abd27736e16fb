#!/usr/bin/env python3
# ============================================================================
# application_tables.py : writes doc/application.rst from make application
# ============================================================================
"""Writes doc/application.rst from the runs of make application.

    python3 doc/application_tables.py doc/application.rst RECORD

RECORD holds one folder and one log for each set of scripts/application.py.
"""

import re
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE))
import application  # noqa: E402
import crossings  # noqa: E402
from crossings_tables import grid, heading  # noqa: E402

SETS = ["schematic", "extracted", "crossing"]
FIGURE = re.compile(r"^(pm_\w+_deg|pm_deg) = (\S+)$")
EXTRACTED_MARK = "* pass_array, extracted by Magic"

# short column titles of the output tables
LABELS = {
    ("loop_regulation", "pm_deg"):        "regulation",
    ("loop_regulation", "pm_noload_deg"): "no load",
    ("loop_regulation", "pm_push_deg"):   "pushed",
    ("loop_limit", "pm_deg"):             "limit",
    ("loop_buffer", "pm_rext0ua_deg"):    "buffer open",
    ("loop_buffer", "pm_rext20ua_deg"):   "buffer 62.5k",
    ("loop_replica", "pm_deg"):           "replica",
}

COLUMNS_TEXT = (
    "The regulation column covers 0.1 to 30 mA of load, no load the divider "
    "alone, and pushed the cases of 5 to 250 uA pushed into VOUT with no load. The limit "
    "column covers VOUT held at 0 and 1.5 V with the pin open and I_REXT at 10 "
    "and 20 uA, the buffer columns the pin open and 62.5 kOhm with 20 pF on the "
    "pin, and the replica column the matching loop in limit at 1.5 V and "
    "regulating at no load to 30 mA.")

SOURCE_TEXT = {
    "schematic": "schematic",
    "extracted": "extracted array",
    "crossing":  "schematic",
}


class RunError(Exception):
    pass


def paragraph(text):
    return textwrap.wrap(text, 79, break_on_hyphens=False) + [""]


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_margins(text):
    """Worst value of every phase margin that a post.log prints."""
    margins = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            raise RunError(f"cannot read '{line.strip()}'")
        margins[match[1]] = min(number, margins.get(match[1], number))
    return margins


def netlist_source(cells):
    """schematic or extracted, from the pass array in a run's cells.spice."""
    if EXTRACTED_MARK in cells:
        return "extracted"
    if re.search(r"^\* pass_array\s*$", cells, re.M):
        return "schematic"
    raise RunError("no pass_array in cells.spice")


def read_run(folder, wanted, source):
    """The wanted figures of one run, checked against the source it should have."""
    post, cells = folder / "post.log", folder / "cells.spice"
    for path in (post, cells):
        if not path.exists():
            raise RunError(f"{path} is missing")
    found = netlist_source(cells.read_text())
    if found != source:
        raise RunError(f"{folder} simulated the {found} pass array, expected the {source}")
    margins = read_margins(post.read_text())
    missing = [name for name in wanted if name not in margins]
    if missing:
        raise RunError(f"{post} has no {', '.join(missing)}")
    return {name: margins[name] for name in wanted}


class Record:
    """Every run of one set, with what failed."""

    def __init__(self, record, name):
        own, locked = crossings.load()
        self.name = name
        self.out = record / name
        self.corners = [corner["name"] for corner in application.corners(locked, name)]
        self.source = "extracted" if name == "extracted" else "schematic"
        self.values = {}
        self.failures = []
        for variant in application.in_set(name):
            for loop in application.loops(variant, name):
                wanted = [figure for figure, _ in application.figures(variant, loop)]
                for corner in self.corners:
                    folder = self.out / "spec" / variant.bench(loop) / corner
                    try:
                        values = read_run(folder, wanted, self.source)
                    except RunError as err:
                        self.failures.append(str(err))
                        values = {}
                    for figure in wanted:
                        self.values[(variant.name, loop, figure, corner)] = values.get(figure)

    def get(self, variant, loop, figure, corner):
        return self.values.get((variant.name, loop, figure, corner))


# ----------------------------------------------------------------------------
# Judging the stated ends
# ----------------------------------------------------------------------------

def gating(variant, figure):
    return variant.gating is None or figure in variant.gating


def worst(record, variant):
    """Lowest gating margin of a variant over its loops and corners."""
    found = None
    for loop in application.loops(variant, record.name):
        for figure, about in application.figures(variant, loop):
            if not gating(variant, figure):
                continue
            for corner in record.corners:
                value = record.get(variant, loop, figure, corner)
                if value is None:
                    return None
                if found is None or value < found[0]:
                    found = (value, loop, about, corner)
    return found


def degrees(value):
    if value is None:
        return "**FAILED**"
    text = f"{value:.2f}"
    return f"**{text}**" if value < application.MARGIN else text


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def join(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def ohms(value):
    return f"{value * 1000:g} mOhm" if value < 0.1 else f"{value:g} Ohm"


def stated(records, lines):
    heading(lines, "1 Stated ranges", "=")
    cap, esr = application.CAP_UF, application.ESR_OHM
    body = []
    unmet = []
    for variant in application.VARIANTS:
        if variant.role != "end":
            continue
        for name in ("schematic", "extracted"):
            if name not in variant.sets:
                continue
            record = records[name]
            found = worst(record, variant)
            folder = f"{record.out}/spec/loop_*_{variant.name}"
            if found is None:
                body.append([variant.name, "**FAILED**", "", "", SOURCE_TEXT[name], folder])
                unmet.append(f"{variant.name} ({name}) has a failed run")
                continue
            value, loop, about, corner = found
            body.append([variant.name, degrees(value), f"{loop}, {about}", corner, SOURCE_TEXT[name], folder])
            if value < application.MARGIN:
                unmet.append(f"{variant.name} ({name}) {value:.2f} deg in {loop} at {corner}")

    if unmet:
        lines += paragraph(
            "The next table gives the ranges that the datasheet states for the board parts. "
            "They are not met at every end, as the second table shows.")
    else:
        lines += paragraph(
            "Every loop keeps at least 45 degrees of phase margin at the four sign-off "
            "corners (tt, ss_hot, ss_cold and ff_cold) over the ranges in the next table. "
            "Each range is judged by runs at its ends, on the schematic and again on the "
            "extracted pass array.")
    lines += grid(["Board part", "Range"], [
        ["REXT pin capacitance, any R_EXT, pin open included", f"at most {application.PIN_OPEN_PF} pF"],
        [f"REXT pin capacitance, R_EXT at most {application.FITTED_KOHM} kOhm",
         f"at most {application.PIN_FITTED_PF} pF"],
        ["Output capacitance", f"{cap[0]:g} to {cap[1]:g} uF"],
        ["Output capacitor ESR", f"{ohms(esr[0])} to {ohms(esr[1])}"],
    ])

    lines += paragraph(
        "The next table gives the worst margin at each end, over the four loops and "
        "the four corners, with the loop and case and the corner where it occurs. "
        "The pin ends count the cases that they state, which are the pin open and "
        f"R_EXT at 250, 125 and 62.5 kOhm for the {application.PIN_OPEN_PF} pF end and "
        f"the three resistors alone for the {application.PIN_FITTED_PF} pF end.")
    lines += grid(["End", "Worst (deg)", "Loop and case", "Corner", "Source", "Runs"], body)
    if unmet:
        lines += paragraph("The stated ranges are not met: " + ", ".join(unmet) + ".")

    nominal = next(v for v in application.VARIANTS if v.lines == {"CO": "1u", "RESR": "20m"})
    found = worst(records["schematic"], nominal)
    if found is None:
        lines += paragraph(f"The run of the specified 1 uF with 20 mOhm ({nominal.name}) failed.")
    else:
        value, loop, about, corner = found
        verdict = "keeps" if value >= application.MARGIN else "does not keep"
        lines += paragraph(
            f"With the specified 1 uF and 20 mOhm ({nominal.name}) every loop {verdict} 45 degrees "
            f"at the four corners, with the least margin {value:.2f} degrees in {loop} ({about}) "
            f"at {corner}, on the schematic (section 3.1). The extracted array's margins at that "
            "value are those of the sign-off run in the README.")
        if value < application.MARGIN:
            unmet.append(f"{nominal.name} (schematic) {value:.2f} deg in {loop} at {corner}")

    beyond = []
    for variant in application.VARIANTS:
        if variant.role != "beyond" or "CO" not in variant.lines or "schematic" not in variant.sets:
            continue
        found = worst(records["schematic"], variant)
        if found is not None and found[0] < application.MARGIN:
            beyond.append(f"{variant.name} ({found[0]:.2f} degrees, {found[2]}, {found[3]})")
    if beyond:
        lines += paragraph(
            "Outside the stated ranges the regulation loop falls below 45 degrees at "
            "the sign-off corners with " + join(beyond) + " on the schematic (section 3.1). "
            "A 1 uF ceramic can present 0.47 uF at its bias and temperature ends, so the "
            "0.47 and 10 uF ends are open items of the regulator (signoff/pending), not "
            "only of the board.")

    crossing = records["crossing"]
    below = []
    for variant in application.in_set("crossing"):
        found = worst(crossing, variant)
        if found is not None and found[0] < application.MARGIN:
            below.append(f"{variant.name} ({found[0]:.2f} degrees, {found[2]})")
    if below:
        lines += paragraph(
            f"Note that at the {application.CROSSING} crossing, which lies outside the sign-off "
            "corners, the regulation loop falls below 45 degrees with " + join(below) +
            " on the schematic (section 5).")
    return unmet


def method(records, lines):
    heading(lines, "2 Testbenches and runs", "=")
    lines += paragraph(
        "Each variant is a copy of the loop testbenches under benches/ in which only "
        "the pin capacitor (CPIN), the output capacitor (CO) or its ESR (RESR) is "
        "changed, and for the pin variants the list of REXT currents of loop_buffer. "
        "scripts/application.py writes the copies to build/application/benches and a "
        "configuration for each set to build/application, from signoff/lulldolimit.toml "
        "and its locked corners, and runs each set through one signoff sim with as many "
        "simulations at once as make's JOBS gives. Each run's deck, log and loop files "
        "are in its own folder, named in the tables below.")
    lines += paragraph(
        "The schematic set simulates the pass array as its schematic (one instance of "
        "m = 500) and holds the stated ends, points inside the ranges and points beyond "
        "them. The extracted set simulates Magic's capacitance-only extraction of "
        "build/pass_array.gds and holds the stated ends alone, because an extracted "
        "loop run takes minutes. The crossing set repeats the regulation loop at the "
        f"{application.CROSSING} crossing of doc/crossings.rst. The source of every run "
        "is read from the netlist in its folder. Beyond the stated ranges the margin is "
        "recorded but not judged.")
    lines += paragraph("The next table lists the variants.")
    body = []
    for variant in application.VARIANTS:
        lines_of = variant.lines
        sets = ", ".join(name for name in SETS if name in variant.sets)
        count = sum(len(application.loops(variant, name)) * len(records[name].corners)
                    for name in SETS if name in variant.sets)
        body.append([variant.name, lines_of.get("CPIN", "20p"), lines_of.get("CO", "1u"),
                     lines_of.get("RESR", "20m"), ", ".join(variant.benches), variant.role, sets, str(count)])
    lines += grid(["Variant", "CPIN", "CO", "RESR", "Benches", "Range", "Sets", "Runs"], body)
    total = {name: sum(len(application.loops(v, name)) for v in application.in_set(name)) * len(records[name].corners)
             for name in SETS}
    lines += paragraph(
        f"The sets hold {total['schematic']} schematic runs, {total['extracted']} extracted "
        f"runs and {total['crossing']} crossing runs. The pin variants run loop_buffer "
        "alone, because no other loop testbench has a capacitor on the pin.")


def output_table(record, lines, number, title):
    heading(lines, f"{number} {title}", "-")
    lines += paragraph(
        f"The next table gives each loop's margin in degrees for the output capacitor "
        f"variants, with the pass array as the {SOURCE_TEXT[record.name]}. Each value is "
        "the worst over the cases that its column names. The runs are under "
        f"{record.out}/spec, where loop_* stands for the four loop testbenches. "
        "A value below 45 degrees is set in bold.")
    lines += paragraph(COLUMNS_TEXT)
    columns = [(loop, figure, LABELS[(loop, figure)]) for loop in application.LOOPS
               for figure, _ in application.FIGURES[loop]]
    body = []
    for variant in application.in_set(record.name):
        if "CO" not in variant.lines:
            continue
        for corner in record.corners:
            line = [variant.name, corner]
            for loop, figure, _ in columns:
                if loop in application.loops(variant, record.name):
                    line.append(degrees(record.get(variant, loop, figure, corner)))
                else:
                    line.append("not run")
            line += [SOURCE_TEXT[record.name], f"loop_*_{variant.name}/{corner}"]
            body.append(line)
    lines += grid(["Variant", "Corner"] + [name for _, _, name in columns] + ["Source", "Run"], body)


def pin_table(record, lines, number, title):
    heading(lines, f"{number} {title}", "-")
    lines += paragraph(
        "The next table gives the REXT buffer's margin in degrees for the pin "
        f"capacitance variants, with the pass array as the {SOURCE_TEXT[record.name]}, "
        "for the pin open and for R_EXT at 250, 125 and 62.5 kOhm. The runs are "
        f"under {record.out}/spec. A value below 45 degrees is set in bold. The "
        f"{application.PIN_FITTED_PF} pF variant is stated for R_EXT at most "
        f"{application.FITTED_KOHM} kOhm, so its open-pin column lies outside the range "
        "that it states.")
    currents = application.PIN_CURRENTS
    body = []
    for variant in application.in_set(record.name):
        if "CPIN" not in variant.lines:
            continue
        for corner in record.corners:
            line = [variant.name, corner]
            line += [degrees(record.get(variant, "loop_buffer", f"pm_rext{ua}ua_deg", corner)) for ua in currents]
            line += [SOURCE_TEXT[record.name], f"loop_buffer_{variant.name}/{corner}"]
            body.append(line)
    header = ["Variant", "Corner"] + [f"{1.25 / ua * 1000:g} kOhm" if ua else "open" for ua in currents]
    lines += grid(header + ["Source", "Run"], body)


def crossing_section(record, lines):
    heading(lines, f"5 Regulation loop at the {application.CROSSING} crossing", "=")
    lines += paragraph(
        f"The {application.CROSSING} crossing (ss, 125 C, 3.7 V, low resistors and "
        "capacitors) is the regulation loop's worst no-load case in doc/crossings.rst. "
        "It lies inside the specification's ranges but outside the four sign-off "
        "corners, so the stated ranges are not judged there. The next table gives the "
        f"regulation loop's margins in degrees at that crossing, with the pass array as "
        f"the schematic, from the runs under {record.out}/spec. The columns are those "
        "of section 3.")
    body = []
    for variant in application.in_set(record.name):
        corner = record.corners[0]
        line = [variant.name]
        line += [degrees(record.get(variant, "loop_regulation", figure, corner))
                 for figure, _ in application.FIGURES["loop_regulation"]]
        line += ["schematic", f"loop_regulation_{variant.name}/{corner}"]
        body.append(line)
    header = ["Variant"] + [LABELS[("loop_regulation", figure)] for figure, _ in application.FIGURES["loop_regulation"]]
    lines += grid(header + ["Source", "Run"], body)


def limits(lines):
    heading(lines, "6 Not covered", "=")
    lines += paragraph(
        "The ranges are judged at the four sign-off corners. Of the crossings only "
        f"{application.CROSSING} is run, and on the schematic alone. No mismatch "
        "samples are run. R_EXT is run open and at 250, 125 and 62.5 kOhm only, and "
        "the pin ranges take the margin between those points as lying between their "
        "margins. The pin capacitance and the output capacitor are varied one "
        "at a time, each with the other at its testbench value (20 pF, 1 uF with "
        "20 mOhm). The load step, start-up and burst testbenches are not run with the "
        "other capacitors, so the transient figures of the results hold for 1 uF with "
        "20 mOhm alone.")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def document(records):
    lines = [
        ".. Generated by doc/application_tables.py from the runs of make application.",
        "   Edit the generator or scripts/application.py, not this file.",
        "",
        "=" * 79,
        "lulldolimit application ranges",
        "=" * 79,
        "",
    ]
    lines += paragraph(
        "The regulation loop has its dominant pole at the output, and the error "
        "amplifier's Rz-Cc zero lies below the light-load crossover. A larger output "
        "capacitor moves the output pole and the light-load crossover down towards "
        "that zero, so the margin with no load and with current pushed into VOUT "
        "falls. A larger ESR adds a zero that raises the loop gain near the 30 mA "
        "crossover, where the gate and Rz-C1 poles take phase. The REXT buffer is a "
        "unity-gain loop whose output pole is set by the pin capacitance and the "
        "follower's transconductance. With the pin open the follower carries only the "
        "1 uA sink, so the open pin takes the least capacitance, and R_EXT raises the "
        "follower current and the pole with it.")
    lines += paragraph(
        "This document is generated by doc/application_tables.py from the runs of "
        "make application, which scripts/application.py defines.")
    unmet = stated(records, lines)
    method(records, lines)

    heading(lines, "3 Output capacitor and ESR", "=")
    output_table(records["schematic"], lines, "3.1", "Schematic")
    output_table(records["extracted"], lines, "3.2", "Extracted array")
    heading(lines, "4 REXT pin capacitance", "=")
    pin_table(records["schematic"], lines, "4.1", "Schematic")
    pin_table(records["extracted"], lines, "4.2", "Extracted array")
    crossing_section(records["crossing"], lines)
    limits(lines)

    failures = [failure for record in records.values() for failure in record.failures]
    if failures:
        heading(lines, "7 Failed runs", "=")
        lines += paragraph("The runs below gave no figure, and their cells are marked **FAILED**.")
        lines += [f"- {failure}" for failure in failures] + [""]
    return lines, unmet, failures


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    target, record = Path(sys.argv[1]), Path(sys.argv[2])
    records = {name: Record(record, name) for name in SETS}
    lines, unmet, failures = document(records)
    target.write_text("\n".join(lines).rstrip("\n") + "\n")
    for failure in failures:
        print(f"application_tables: failed: {failure}")
    for item in unmet:
        print(f"application_tables: unmet: {item}")
    return 1 if failures or unmet else 0


if __name__ == "__main__":
    sys.exit(main())
