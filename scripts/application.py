#!/usr/bin/env python3
# ============================================================================
# application.py : loop benches with other board capacitors
# ============================================================================
"""Application ranges: writes the loop bench variants and their configuration,
and runs them.

    python3 scripts/application.py SET CONFIG [--run OUT]

SET is schematic, extracted or crossing.
"""

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path("build/application/benches")
LOOPS = ["loop_regulation", "loop_limit", "loop_buffer", "loop_replica"]
MARGIN = 45

# The crossing set holds the regulation loop alone, the loop that the output
# capacitor moves.
CROSSING = "ss_hot_low"
CROSSING_LOOPS = ["loop_regulation"]

# ----------------------------------------------------------------------------
# Stated ranges
# ----------------------------------------------------------------------------

# output capacitor, uF and Ohm
CAP_UF  = (1.0, 2.2)
ESR_OHM = (0.005, 0.5)

# REXT pin capacitance, pF, with the pin open and with R_EXT at most
# FITTED_KOHM
PIN_OPEN_PF   = 40
PIN_FITTED_PF = 220
FITTED_KOHM   = 250

# buffer runs of the pin variants, I_REXT in uA (0 is the open pin)
PIN_CURRENTS = [0, 5, 10, 20]


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

@dataclass
class Variant:
    name: str
    lines: dict                 # deck element name to its new value
    role: str                   # end, inside or beyond the stated range
    sets: tuple                 # schematic, extracted, crossing
    benches: list = field(default_factory=lambda: list(LOOPS))
    currents: list = None       # loop_buffer's I_REXT list, if changed
    gating: list = None         # figures held to MARGIN, None for all

    def bench(self, loop):
        return f"{loop}_{self.name}"


def microfarads(value):
    whole, _, part = f"{value:g}".partition(".")
    return f"{whole}u{part}" if part else f"{whole}u"


def output(cap_uf, esr_ohm, role, sets):
    name = f"cap{microfarads(cap_uf)}_esr{round(esr_ohm * 1000)}m"
    return Variant(name, {"CO": f"{cap_uf:g}u", "RESR": f"{round(esr_ohm * 1000)}m"}, role, sets)


def pin(cap_pf, role, sets, gating):
    return Variant(f"pin{cap_pf}p", {"CPIN": f"{cap_pf}p"}, role, sets,
                   benches=["loop_buffer"], currents=PIN_CURRENTS, gating=gating)


FITTED = [f"pm_rext{ua}ua_deg" for ua in PIN_CURRENTS if ua and 1.25 / ua * 1000 <= FITTED_KOHM]

VARIANTS = [
    *(output(cap, esr, "end", ("schematic", "extracted", "crossing"))
      for cap in CAP_UF for esr in ESR_OHM),
    output(1.0, 0.02, "inside", ("schematic", "crossing")),
    output(1.5, 0.1, "inside", ("schematic", "crossing")),
    output(4.7, 0.02, "beyond", ("schematic",)),
    *(output(cap, esr, "beyond", ("schematic", "crossing"))
      for cap in (0.47, 10.0) for esr in ESR_OHM),
    output(1.0, 1.0, "beyond", ("schematic",)),
    pin(PIN_OPEN_PF, "end", ("schematic", "extracted"), None),
    pin(PIN_FITTED_PF, "end", ("schematic", "extracted"), FITTED),
    pin(50, "beyond", ("schematic",), []),
    pin(330, "beyond", ("schematic",), []),
]

# figures of each loop, each the worst over the points that it covers
FIGURES = {
    "loop_regulation": [("pm_deg", "0.1 to 30 mA"), ("pm_noload_deg", "no load"),
                        ("pm_push_deg", "5 to 250 uA pushed in")],
    "loop_limit":      [("pm_deg", "VOUT 0 and 1.5 V")],
    "loop_buffer":     [("pm_rext0ua_deg", "pin open"), ("pm_rext20ua_deg", "62.5 kOhm")],
    "loop_replica":    [("pm_deg", "in limit and regulating")],
}


def figures(variant, loop):
    if loop == "loop_buffer" and variant.currents:
        return [(f"pm_rext{ua}ua_deg", f"{1.25 / ua * 1000:g} kOhm" if ua else "pin open")
                for ua in variant.currents]
    return FIGURES[loop]


def in_set(name):
    return [variant for variant in VARIANTS if name in variant.sets]


def loops(variant, name):
    if name == "crossing":
        return [loop for loop in variant.benches if loop in CROSSING_LOOPS]
    return variant.benches


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def replace_value(text, element, new, deck):
    """Sets the value of one two-terminal element line, keeping its nodes."""
    pattern = re.compile(rf"^({element}\s+\S+\s+\S+\s+)\S+(.*)$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SystemExit(f"application: {deck} has {len(found)} {element} lines, expected one")
    return pattern.sub(lambda match: f"{match[1]}{new}{match[2]}", text)


def deck(variant, loop, base):
    text = base.read_text()
    lines = text.splitlines(keepends=True)
    if not lines or not lines[0].startswith("*"):
        raise SystemExit(f"application: {base} has no title line")
    changes = ", ".join(f"{element} {value}" for element, value in variant.lines.items())
    text = f"* {variant.bench(loop)} : {loop} with {changes}, written by scripts/application.py\n" + "".join(lines[1:])
    for element, value in variant.lines.items():
        text = replace_value(text, element, value, base)
    if variant.currents and loop == "loop_buffer":
        sweep = re.compile(r"^foreach ua .*$", re.M)
        if len(sweep.findall(text)) != 1:
            raise SystemExit(f"application: {base} has no single 'foreach ua' line")
        text = sweep.sub("foreach ua " + " ".join(str(ua) for ua in variant.currents), text)
    return text


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def corners(locked, name):
    if name == "crossing":
        return [corner for corner in crossings.corners(locked) if corner["name"] == CROSSING]
    return locked["corner"]


def configuration(own, locked, name):
    lines = [
        f"# Generated by scripts/application.py from {crossings.CONFIG} and",
        f"# {own['include']}, and remade by make application.",
        "",
        f"kind = {crossings.value(locked['kind'])}",
        f"kit  = {crossings.value(locked['kit'])}",
        f"name = \"application_{name}\"",
        "",
    ]
    crossings.table(lines, "[models]", locked["models"])
    crossings.table(lines, "[library]", own["library"])
    if name == "extracted":
        if not own.get("cell"):
            raise SystemExit(f"application: {crossings.CONFIG} lists no drawn cell")
        for cell in own["cell"]:
            crossings.table(lines, "[[cell]]", cell)
    crossings.table(lines, "[spice]", own["spice"])

    for corner in corners(locked, name):
        crossings.table(lines, "[[corner]]", corner)

    sources = {bench["name"]: bench for bench in own["bench"]}
    for variant in in_set(name):
        for loop in loops(variant, name):
            if loop not in sources:
                raise SystemExit(f"application: no bench {loop} in {crossings.CONFIG}")
            entry = {"name": variant.bench(loop), "deck": str(DECKS / f"{variant.bench(loop)}.sp")}
            if "post" in sources[loop]:
                entry["post"] = sources[loop]["post"]
            crossings.table(lines, "[[bench]]", entry)
            for figure, about in figures(variant, loop):
                gating = variant.gating is None or figure in variant.gating
                row = {
                    "name":   f"{figure[:-4]}_{variant.bench(loop)}",
                    "about":  f"{loop} phase margin, {about}, {', '.join(f'{k} {v}' for k, v in variant.lines.items())}",
                    "figure": f"{variant.bench(loop)}.{figure}",
                    "min":    MARGIN,
                    "unit":   "deg",
                }
                # Off the sign-off corners and outside the stated range the
                # margin is recorded, not judged.
                if name == "crossing" or variant.role == "beyond" or not gating:
                    row["stretch"] = True
                crossings.table(lines, "[[spec]]", row)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(config, out, name, benches, corner_names, jobs):
    """One signoff sim over every bench and corner."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corner_names),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    if name != "extracted":
        command.append("--schematic")
    log = out.parent / f"{out.name}.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    minutes = (time.monotonic() - start) / 60
    print(f"application {name}: {len(benches)} benches at {len(corner_names)} corners in "
          f"{minutes:.1f} min, exit {code} (log {log})", flush=True)
    return 0 if code == 0 else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("set", choices=["schematic", "extracted", "crossing"])
    parser.add_argument("config", help="configuration to write")
    parser.add_argument("--run", metavar="OUT", help="then run every bench of the set into OUT")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    args = parser.parse_args()

    own, locked = crossings.load()
    (ROOT / DECKS).mkdir(parents=True, exist_ok=True)
    benches = []
    for variant in in_set(args.set):
        for loop in loops(variant, args.set):
            base = ROOT / f"benches/{loop}.sp"
            (ROOT / DECKS / f"{variant.bench(loop)}.sp").write_text(deck(variant, loop, base))
            benches.append(variant.bench(loop))
    config = Path(args.config)
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration(own, locked, args.set))
    if not args.run:
        return 0
    out = Path(args.run)
    out.parent.mkdir(parents=True, exist_ok=True)
    names = [corner["name"] for corner in corners(locked, args.set)]
    return run(config, out, args.set, benches, names, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
