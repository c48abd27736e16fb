#!/usr/bin/env python3
# ============================================================================
# heat.py : replica temperature and limit shift in a short
# ============================================================================
"""Estimates how much warmer the replica units run than the pass units in a
short, and runs the limit with the replica current raised to match."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lulldolimit.toml"
LAYOUT = ROOT / "layout" / "pass_array.tcl"

# short at the typical corner
CORNER = "tt"
TEMP_C = 27.0
VIN_V = 5.5
SUPPLY = {"vdd": VIN_V, "vref": 1.25, "ibias": 1e-6}
IREXT_UA = (0, 5, 10, 15, 20)

# die
SILICON_W_PER_M_K = 148.0
DIE_THICKNESS_M = 300e-6
WAFER_THICKNESS_M = 725e-6
LAYOUT_UNIT_M = 0.005e-6
CHANNEL_LENGTH_M = 1e-6
CHANNEL_WIDTH_M = 8e-6
IMAGES = 1000

PASS_UNITS = 500
SHIFT_LIMIT_PCT = 0.5


class HeatError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Site map
# ----------------------------------------------------------------------------

def site_map(path=LAYOUT):
    """Unit kinds by (row, column), row 0 at the bottom, and the pitch in m."""
    text = path.read_text()
    found = re.search(r"set map \{(.*?)\}", text, re.S)
    pitch_x = re.search(r"set pitch_x (\d+)", text)
    pitch_y = re.search(r"set pitch_y (\d+)", text)
    if not (found and pitch_x and pitch_y):
        raise HeatError(f"{path.name}: no site map or pitch")
    lines = found.group(1).split()
    sites = {}
    for index, line in enumerate(lines):
        for column, kind in enumerate(line):
            sites[(len(lines) - 1 - index, column)] = kind
    passes = sum(kind == "P" for kind in sites.values())
    replicas = sum(kind == "R" for kind in sites.values())
    if passes != PASS_UNITS or replicas != 2:
        raise HeatError(f"{path.name}: {passes} pass units and {replicas} replica units")
    return sites, (int(pitch_x.group(1)) * LAYOUT_UNIT_M, int(pitch_y.group(1)) * LAYOUT_UNIT_M)


# ----------------------------------------------------------------------------
# Temperature rise
# ----------------------------------------------------------------------------

# Every unit heats its own channel uniformly, on the top of a silicon slab
# whose back is held at ambient and whose top is otherwise adiabatic.  The
# back is met by images of alternating sign at depths 2nt, which are far
# enough below the array to be taken as point sources.

def corner_term(x, y):
    """Antiderivative in x and y of 1 / sqrt(x^2 + y^2)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        along = np.where(x != 0, x * np.arcsinh(y / np.where(x != 0, np.abs(x), 1)), 0.0)
        across = np.where(y != 0, y * np.arcsinh(x / np.where(y != 0, np.abs(y), 1)), 0.0)
    return along + across


def rectangle(dx, dy, half_x, half_y):
    """Integral of 1 / r over a rectangle centred dx, dy from the point, m."""
    x1, x2 = dx - half_x, dx + half_x
    y1, y2 = dy - half_y, dy + half_y
    return corner_term(x2, y2) - corner_term(x1, y2) - corner_term(x2, y1) + corner_term(x1, y1)


def images(distance, thickness):
    """Sum over the back's images of 1 / r, for surface distances in m."""
    n = np.arange(1, IMAGES + 1)
    terms = 2 * (-1.0) ** n / np.sqrt(distance[:, None] ** 2 + (2 * n * thickness) ** 2)
    partial = np.cumsum(terms, axis=1)
    return 0.5 * (partial[:, -1] + partial[:, -2])


def rises(sites, pitch, power_w, thickness=DIE_THICKNESS_M):
    """Rise of every heated unit's channel centre above the back, K."""
    units = [site for site, kind in sorted(sites.items()) if kind in power_w]
    x = np.array([column * pitch[0] for _, column in units])
    y = np.array([row * pitch[1] for row, _ in units])
    power = np.array([power_w[sites[site]] for site in units])
    flux = power / (CHANNEL_LENGTH_M * CHANNEL_WIDTH_M)

    dx = x[None, :] - x[:, None]
    dy = y[None, :] - y[:, None]
    near = rectangle(dx, dy, CHANNEL_LENGTH_M / 2, CHANNEL_WIDTH_M / 2)

    distance = np.hypot(dx, dy)
    grid = np.linspace(0, 1.01 * distance.max(), 2001)
    far = np.interp(distance, grid, images(grid, thickness))

    rise = (near @ flux + far @ power) / (2 * math.pi * SILICON_W_PER_M_K)
    return dict(zip(units, rise))


def replica_difference(sites, pitch, power_w, thickness=DIE_THICKNESS_M):
    """Replica units' mean rise less the pass units' mean rise, and both, K."""
    rise = rises(sites, pitch, power_w, thickness)
    replica = np.mean([value for site, value in rise.items() if sites[site] == "R"])
    passes = np.mean([value for site, value in rise.items() if sites[site] == "P"])
    return replica - passes, replica, passes


def matched_sites(sites, pitch, power_w):
    """Replica pairs on the two centre columns, common-centroid, by difference.

    A replica moved out along its column swaps with the pass unit there, so
    that the centre columns keep the RDRAIN track between them.
    """
    replicas = sorted(site for site, kind in sites.items() if kind == "R")
    (bottom, bottom_column), (top, top_column) = replicas
    pairs = []
    for step in range(1, top):
        upper, lower = (top + step, top_column), (bottom - step, bottom_column)
        if sites.get(upper) != "P" or sites.get(lower) != "P":
            break
        moved = dict(sites)
        moved.update({(top, top_column): "P", (bottom, bottom_column): "P", upper: "R", lower: "R"})
        pairs.append((upper, lower, replica_difference(moved, pitch, power_w)[0]))
    return pairs


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def cells():
    """Schematic netlists of the blocks, as the models configuration lists them."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    return [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]


def header(pdk_root, params, blocks=()):
    """Model and parameter lines that stand after a deck's title line."""
    lines = [
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}",
        ".option klu",
        f".temp {TEMP_C}",
    ]
    lines += [f".param {name}={float(value):.9g}" for name, value in params.items()]
    lines += [f".include {block}" for block in blocks]
    return lines


def simulate(bench, folder, pdk_root, params, blocks=()):
    """Runs benches/BENCH.sp with the header in FOLDER; its figures by name."""
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice settings as signoff writes them, HSPICE compatibility among them
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]) + "\n")

    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([title, *header(pdk_root, params, blocks), *body]) + "\n")

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    if done.returncode != 0:
        raise HeatError(f"{bench}: ngspice exit {done.returncode}, see {folder / bench}.log")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise HeatError(f"{bench}: " + "; ".join(errors[:3]))
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}


def figure(figures, name, bench):
    if name not in figures or not math.isfinite(figures[name]):
        raise HeatError(f"{bench} printed no {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def short(sites, pitch, pdk_root, out, blocks, cold, irext_ua):
    """Temperature difference and limit shift at one I_REXT, from the cold run."""
    bench = "limit_heat"
    isc_ma = figure(cold, f"isc_ma_{irext_ua}", bench)
    vsg_v = figure(cold, f"vsg_v_{irext_ua}", bench)
    replica_vsd_v = figure(cold, f"replica_vsd_v_{irext_ua}", bench)
    pass_vsd_v = figure(cold, f"pass_vsd_v_{irext_ua}", bench)
    replica_units = sum(kind == "R" for kind in sites.values())
    replica_unit_ua = figure(cold, f"replica_ua_{irext_ua}", bench) / replica_units

    # replica units against the pass units' mean
    power_w = {"P": 1e-3 * isc_ma * pass_vsd_v / PASS_UNITS,
               "R": 1e-6 * replica_unit_ua * replica_vsd_v}
    difference_k, replica_k, pass_k = replica_difference(sites, pitch, power_w)
    unthinned_k = replica_difference(sites, pitch, power_w, WAFER_THICKNESS_M)[0]

    # one replica unit, cold and warm, at the short's bias
    unit = simulate("unit_heat", out / f"unit_{irext_ua}", pdk_root,
                    {"vdd": VIN_V, "vsg": vsg_v, "vsd": replica_vsd_v,
                     "temp_cold": TEMP_C, "temp_warm": TEMP_C + difference_k})
    replica_gain = 1 + 1e-6 * figure(unit, "excess_ppm", "unit_heat")

    # the limit with the warm replica's current
    warm = simulate(bench, out / f"warm_{irext_ua}", pdk_root,
                    {**SUPPLY, "replica_gain": replica_gain}, blocks)
    isc_warm_ma = figure(warm, f"isc_ma_{irext_ua}", bench)

    results = {
        "short_power_w": PASS_UNITS * power_w["P"] + replica_units * power_w["R"],
        "pass_unit_mw": 1e3 * power_w["P"],
        "replica_unit_mw": 1e3 * power_w["R"],
        "pass_mean_rise_k": pass_k,
        "replica_rise_k": replica_k,
        "replica_difference_k": difference_k,
        "replica_difference_unthinned_k": unthinned_k,
        "vsg_v": vsg_v,
        "replica_vsd_v": replica_vsd_v,
        "pass_vsd_v": pass_vsd_v,
        "replica_unit_ua": replica_unit_ua,
        "replica_gain_ppm": 1e6 * (replica_gain - 1),
        "isc_ma": isc_ma,
        "isc_warm_ma": isc_warm_ma,
        "isc_heat_shift_pct": 100 * (isc_warm_ma / isc_ma - 1),
    }
    return results, power_w


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/heat", help="run folder")
    args = parser.parse_args()

    out = Path(args.out).resolve()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    sites, pitch = site_map()
    blocks = cells()

    # bias of the array in the short, replica current as it is
    cold = simulate("limit_heat", out / "cold", pdk_root, {**SUPPLY, "replica_gain": 1.0}, blocks)

    lines = []
    shifts = {}
    for irext_ua in IREXT_UA:
        results, power_w = short(sites, pitch, pdk_root, out, blocks, cold, irext_ua)
        lines += [f"{name}_{irext_ua} = {value:.6g}" for name, value in results.items()]
        shifts[irext_ua] = (results["isc_heat_shift_pct"], power_w)

    worst = max(shifts, key=lambda irext_ua: abs(shifts[irext_ua][0]))
    shift_pct, power_w = shifts[worst]
    lines.append(f"isc_heat_shift_worst_pct = {shift_pct:.6g}")
    (out / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if abs(shift_pct) <= SHIFT_LIMIT_PCT:
        return 0

    # a shift beyond the bound asks for the replicas to move
    for upper, lower, difference in matched_sites(sites, pitch, power_w):
        print(f"replica sites row {upper[0]} column {upper[1]} and row {lower[0]} column {lower[1]}: "
              f"{difference:+.3f} K")
    print(f"heat: the limit moves {shift_pct:+.3f}% at I_REXT {worst} uA, beyond {SHIFT_LIMIT_PCT}%")
    return 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except HeatError as error:
        sys.exit(f"heat: {error}")
