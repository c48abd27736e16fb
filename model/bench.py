#!/usr/bin/env python3
# ============================================================================
# bench.py : block testbenches, limit model and mismatch budget
# ============================================================================
"""Runs as the `model` command bench of signoff/lulldolimit.toml.

Prints isc_error_pct (model against the transistors at I_REXT 15 uA),
isc_sigma_pct (the mismatch budget from the kit's threshold spread and each
transistor's sensitivity) and the output noise estimate of model/noise.py,
each as `name = number`.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import limit, noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
STEP = re.compile(r"^step m\.(\S+)\.msky130_fd_pr__[np]fet_g5v0d10v5 (\w+) = ([-+0-9.eE]+)\s*$")
MOS = re.compile(r"^sky130_fd_pr__([np]fet)_g5v0d10v5$", re.I)

# the blocks of each budget bench, by instance name
BENCH_BLOCKS = {
    "buffer": {"xbias": "bias", "xlb": "limit_buffer"},
    "comparator": {"xbias": "bias", "xls": "limit_sense"},
}
STEP_V = 1e-3

# the 50 mOhm through which the limit benches hold VOUT
SHORT_OHM = 0.05


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

def run(deck, folder, header, netlist, values=None, wanted=(), devices=()):
    """Runs one deck in its own folder and returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.spice").write_text(
        ".control\nset devices = ( " + " ".join(f"m.{name}.msky130_fd_pr__{kind}_g5v0d10v5"
                                            for name, kind, *_ in devices) + " )\n.endc\n")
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

    found, steps = {}, {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        match = STEP.match(line.strip())
        if match:
            steps.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    for name in wanted:
        if name not in found or not math.isfinite(found[name]):
            raise SimulationError(f"{folder / deck}: no figure {name}")
    for name, *_ in devices:
        if name not in steps:
            raise SimulationError(f"{folder / deck}: no threshold step of {name}")
    found["steps"] = steps
    return found


def block_devices(netlist_text, bench):
    """MOS instances of a budget bench's blocks: path, kind, W, L, mult."""
    subckts = noise.parse_subckts(netlist_text)
    devices = []
    for instance, block in BENCH_BLOCKS[bench].items():
        if block not in subckts:
            raise SimulationError(f"netlist: no subcircuit {block}")
        for card in subckts[block].cards:
            match = MOS.match(card.model)
            if not match:
                continue
            size = dict(param.split("=", 1) for param in card.params)
            devices.append((f"{instance}.{card.name.lower()}", match.group(1),
                            float(size["w"]), float(size["l"]), float(size.get("mult", 1))))
    if not devices:
        raise SimulationError(f"netlist: no transistors in the {bench} bench's blocks")
    return devices


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

BUFFER = ["vpin_v", "vref_v", "ifollower_a", "rext_ohm", "iref_a"]
COMPARATOR = ["irep_trip_a", "ixnb2_a", "vrdrain_v"]


def buffer_bench(folder, header, netlist, devices=()):
    return run("buffer.sp", folder, header, netlist, wanted=BUFFER, devices=devices)


def comparator_bench(folder, header, netlist, iref_a, vgate_v, devices=()):
    found = run("comparator.sp", folder, header, netlist,
                {"iref": iref_a, "vgate": vgate_v}, wanted=COMPARATOR, devices=devices)
    found["iref_a"] = iref_a
    return found


def top_resistor(name):
    """A resistor's value in Ohm from the top cell, spice/lulldolimit.spice."""
    for line in (ROOT / "spice" / "lulldolimit.spice").read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].upper() == name:
            return float(tokens[3])
    raise SimulationError(f"spice/lulldolimit.spice: no resistor {name}")


def array_bench(folder, header, netlist, irep_a, vrdrain_v):
    """Replica error and gm / I where the replica carries irep_a."""
    # the VOUT strap and the short hold the pass drain at their sum times
    # its current; the VIN strap sits before the sources
    vpass = (top_resistor("RVOUT") + SHORT_OHM) * limit.N * irep_a
    run("array.sp", folder, header, netlist,
        {"vpass": vpass, "vrdrain": vrdrain_v, "rvinp": top_resistor("RVINP")})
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
# Kit mismatch and array geometry
# ----------------------------------------------------------------------------

def kit_avt(header, kind):
    """The kit's threshold mismatch of a 5 V transistor, V um."""
    globals_file = re.search(r"^\.include\s+(\S*models_global\.spice)", header, re.M)
    factor = re.search(r"^\.param\s+mismatch_factor=([-+0-9.eE]+)", header, re.M)
    if not globals_file or not factor:
        raise SimulationError("header: kit mismatch parameters not found")
    text = Path(globals_file.group(1)).read_text()
    value = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5\s*=\s*([-+0-9.eE]+)", text)
    if not value:
        raise SimulationError(f"kit: no threshold mismatch for {kind}_g5v0d10v5")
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

def write_parameters(path, corner, table, devices):
    lines = ["# parameters.toml : block testbench figures of one corner",
             "# generated by model/bench.py", "",
             f'corner = "{corner}"']
    for section, values in table.items():
        lines += ["", f"[{section}]"]
        width = max(len(key) for key in values)
        lines += [f"{key:<{width}} = {value:.10g}" for key, value in values.items()]
    for entry in devices:
        lines += ["", "[[device]]"]
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.10g}"
                  for key, value in entry.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    netlist_text = netlist.read_text()
    buffer_devices = block_devices(netlist_text, "buffer")
    comparator_devices = block_devices(netlist_text, "comparator")

    # nominal block figures, buffer first because it sets I_IREF
    buffer = buffer_bench(folder / "buffer", header, netlist, buffer_devices)
    iref = buffer["iref_a"]

    # the comparator runs again at the gate voltage that the array finds
    first = comparator_bench(folder / "comparator_first", header, netlist, iref,
                             float(os.environ["SIGNOFF_VDD"]) - 1.7)
    array = array_bench(folder / "array", header, netlist, first["irep_trip_a"], first["vrdrain_v"])
    comparator = comparator_bench(folder / "comparator", header, netlist, iref, array["vgate_v"],
                                  comparator_devices)
    if abs(comparator["irep_trip_a"] / first["irep_trip_a"] - 1) > 1e-3:
        raise SimulationError("comparator trip moved with the gate voltage")

    whole = whole_bench(folder / "whole", header, netlist)
    transistors = whole["isc_a"]

    steps = []
    for bench, found, devices in (("buffer", buffer, buffer_devices),
                                  ("comparator", comparator, comparator_devices)):
        for name, kind, width, length, mult in devices:
            steps.append(dict({"name": name, "bench": bench, "kind": kind,
                               "w_um": width, "l_um": length, "mult": mult},
                              **found["steps"][name]))
    table = {
        "buffer": dict((key, buffer[key]) for key in BUFFER),
        "comparator": dict((key, comparator[key]) for key in COMPARATOR + ["iref_a"]),
        "array": array,
        "kit": {"avt_nfet_v_um": kit_avt(header, "nfet"), "avt_pfet_v_um": kit_avt(header, "pfet"),
                "step_v": STEP_V},
        "replica": array_geometry(),
        "whole": {"isc_a": transistors},
    }
    write_parameters(folder / "parameters.toml", corner, table, steps)

    parameters = limit.load(folder / "parameters.toml")
    terms = limit.terms(parameters)
    model = limit.limit(terms)
    parts, total = limit.budget(parameters)

    figures = {
        "isc_model_ma": 1e3 * model,
        "isc_transistor_ma": 1e3 * transistors,
        "isc_error_pct": limit.error_pct(model, transistors),
        "isc_sigma_pct": total,
        "pin_offset_mv": 1e3 * terms["pin_offset_v"],
        "floor_ua": 1e6 * terms["floor_a"],
        "return_error_pct": 100 * terms["return_error"],
        "reference_error_pct": 100 * terms["reference_error"],
        "comparator_ua": 1e6 * terms["comparator_a"],
        "replica_error_pct": 100 * terms["replica_error"],
        "replica_floor_v": comparator["vrdrain_v"],
        "ideal_isc_ma": 1e3 * limit.ideal_limit(terms["rext_ohm"]),
    }
    for group, value in sorted(parts.items()):
        figures["sigma_" + re.sub(r"\W+", "_", group) + "_pct"] = value

    # output noise at 30 mA, an estimate from .noise
    figures.update(noise.measure(Path(os.environ["SIGNOFF_HEADER"]), netlist, folder / "noise"))

    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, limit.ParameterError, noise.NoiseError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
