#!/usr/bin/env python3
# ============================================================================
# bench.py : block testbenches, limit model and mismatch budget
# ============================================================================
"""Runs as the `model` command bench of signoff/lulldolimit.toml.

Prints isc_error_pct (model against the transistors at I_REXT 15 uA),
isc_sigma_pct (the mismatch budget, at the corners given by --budget) and
the output noise estimate, each as `name = number`.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import limit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

def run(deck, folder, header, netlist, values=None, wanted=()):
    """Runs one deck in its own folder and returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header)
    (folder / "values.spice").write_text(
        "".join(f".param {name}={value:.9g}\n" for name, value in (values or {}).items()))
    for name, target in (("cells.spice", netlist), ("top.spice", ROOT / "spice" / "lulldolimit.spice")):
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    shutil.copy(DECKS / deck, folder / deck)

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder / deck}: ngspice exit {result.returncode}")

    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in wanted:
        if name not in found or not math.isfinite(found[name]):
            raise SimulationError(f"{folder / deck}: no figure {name}")
    return found


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on."""
    text, count = re.subn(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", header)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1 or seeds != 1:
        raise SimulationError("header: no mismatch switch or seed to set")
    return text


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

BUFFER = ["vpin_v", "vref_v", "ifollower_a", "rext_ohm", "iref_a"]
COMPARATOR = ["irep_trip_a", "ixnb2_a", "vrdrain_v"]


def buffer_bench(folder, header, netlist):
    return run("buffer.sp", folder, header, netlist, wanted=BUFFER)


def comparator_bench(folder, header, netlist, iref_a, vgate_v):
    found = run("comparator.sp", folder, header, netlist,
                {"iref": iref_a, "vgate": vgate_v}, wanted=COMPARATOR)
    found["iref_a"] = iref_a
    return found


def array_bench(folder, header, netlist, irep_a, vrdrain_v):
    """Replica error and gm / I where the replica carries irep_a."""
    # the straps and the 50 mOhm short hold the pass drain at 0.2 Ohm times its current
    vpass = 0.2 * limit.N * irep_a
    run("array.sp", folder, header, netlist, {"vpass": vpass, "vrdrain": vrdrain_v})
    data = np.loadtxt(folder / "array.txt")
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 10:
        raise SimulationError(f"{folder}: array sweep incomplete")
    vgate, irep, ipass = data[:, 0], data[:, 1], data[:, 3]
    if not irep.min() < irep_a < irep.max():
        raise SimulationError(f"{folder}: replica current {irep_a:.4g} A outside the sweep")

    # current falls as the gate rises
    order = np.argsort(irep)
    gate = float(np.interp(irep_a, irep[order], vgate[order]))
    ipass_a = float(np.interp(gate, vgate, ipass))
    slope = np.gradient(np.log(irep), vgate)
    gm_per_a = -float(np.interp(gate, vgate, slope))
    return {"irep_a": irep_a, "ipass_a": ipass_a, "vgate_v": gate,
            "vpass_v": vpass, "vrdrain_v": vrdrain_v, "replica_gm_per_a": gm_per_a}


def whole_bench(folder, header, netlist):
    return run("whole.sp", folder, header, netlist, wanted=["isc_a", "irep_a", "iref_a"])


# ----------------------------------------------------------------------------
# Mismatch spread of the small blocks, by fixed-seed samples
# ----------------------------------------------------------------------------

def spread(folder, header, netlist, nominal, samples):
    values = dict((key, []) for key in limit.SPREAD)
    for seed in range(1, samples + 1):
        sampled = mismatch_header(header, seed)
        table = {"buffer": buffer_bench(folder / f"buffer_{seed:03d}", sampled, netlist),
                 "comparator": comparator_bench(folder / f"comparator_{seed:03d}", sampled, netlist,
                                                nominal["comparator"]["iref_a"], nominal["array"]["vgate_v"])}
        values["pin_offset_v"].append(limit.pin_offset(table))
        values["floor_a"].append(limit.floor_current(table))
        values["return_error"].append(limit.return_error(table))
        values["reference_error"].append(limit.reference_error(table))
        values["comparator_a"].append(limit.comparator_current(table))
    return dict((key, float(np.std(value, ddof=1))) for key, value in values.items())


def kit_avt(header):
    """The kit's threshold mismatch of the 5 V PMOS, V um."""
    globals_file = re.search(r"^\.include\s+(\S*models_global\.spice)", header, re.M)
    factor = re.search(r"^\.param\s+mismatch_factor=([-+0-9.eE]+)", header, re.M)
    if not globals_file or not factor:
        raise SimulationError("header: kit mismatch parameters not found")
    text = Path(globals_file.group(1)).read_text()
    value = re.search(r"sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5\s*=\s*([-+0-9.eE]+)", text)
    if not value:
        raise SimulationError("kit: no threshold mismatch for pfet_g5v0d10v5")
    return float(value.group(1)) * float(factor.group(1))


def array_geometry():
    """Unit size and counts, from the pass array's schematic."""
    text = (ROOT / "spice" / "pass_array.spice").read_text()
    units = {"pass_units": 0, "replica_units": 0}
    width = length = None
    for line in text.splitlines():
        match = re.match(r"^X(PASS|REP\d*)\s.*\bw=([\d.]+)\s+l=([\d.]+)(?:.*\bm=(\d+))?", line)
        if match:
            key = "pass_units" if match.group(1) == "PASS" else "replica_units"
            units[key] += int(match.group(4) or 1)
            width, length = float(match.group(2)), float(match.group(3))
    if not all(units.values()) or width is None:
        raise SimulationError("pass_array.spice: pass or replica units not found")
    return dict(units, width_um=width, length_um=length)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, corner, table):
    lines = ["# parameters.toml : block testbench figures of one corner",
             "# generated by model/bench.py", "",
             f'corner = "{corner}"']
    for section, values in table.items():
        lines += ["", f"[{section}]"]
        width = max(len(key) for key in values)
        lines += [f"{key:<{width}} = {value:.9g}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--budget", nargs="*", default=[], help="corners that run the mismatch budget")
    parser.add_argument("--samples", type=int, default=100)
    args = parser.parse_args()

    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # nominal block figures, buffer first because it sets I_IREF
    table = {"buffer": buffer_bench(folder / "buffer", header, netlist)}
    iref = table["buffer"]["iref_a"]

    # the comparator runs again at the gate voltage that the array finds
    first = comparator_bench(folder / "comparator_first", header, netlist, iref,
                             float(os.environ["SIGNOFF_VDD"]) - 1.7)
    table["array"] = array_bench(folder / "array", header, netlist, first["irep_trip_a"], first["vrdrain_v"])
    table["comparator"] = comparator_bench(folder / "comparator", header, netlist, iref, table["array"]["vgate_v"])
    if abs(table["comparator"]["irep_trip_a"] / first["irep_trip_a"] - 1) > 1e-3:
        raise SimulationError("comparator trip moved with the gate voltage")

    whole = whole_bench(folder / "whole", header, netlist)
    transistors = whole["isc_a"]

    if corner in args.budget:
        table["spread"] = spread(folder / "samples", header, netlist, table, args.samples)
        table["replica"] = dict(array_geometry(), avt_v_um=kit_avt(header))

    write_parameters(folder / "parameters.toml", corner, table)
    parameters = limit.load(folder / "parameters.toml")
    terms = limit.terms(parameters)
    model = limit.limit(terms)

    figures = {
        "isc_model_ma": 1e3 * model,
        "isc_transistor_ma": 1e3 * transistors,
        "isc_error_pct": limit.error_pct(model, transistors),
        "pin_offset_mv": 1e3 * terms["pin_offset_v"],
        "floor_ua": 1e6 * terms["floor_a"],
        "return_error_pct": 100 * terms["return_error"],
        "reference_error_pct": 100 * terms["reference_error"],
        "comparator_ua": 1e6 * terms["comparator_a"],
        "replica_error_pct": 100 * terms["replica_error"],
        "replica_floor_v": table["comparator"]["vrdrain_v"],
        "ideal_isc_ma": 1e3 * limit.ideal_limit(terms["rext_ohm"]),
    }
    if "spread" in parameters:
        parts, total = limit.budget(parameters)
        for name, value in parts.items():
            figures[f"sigma_{name}_pct"] = value
        figures["isc_sigma_pct"] = total

    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, limit.ParameterError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
