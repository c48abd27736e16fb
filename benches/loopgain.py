#!/usr/bin/env python3
# ============================================================================
# loopgain.py : loop gain and phase margin from double injection
# ============================================================================
"""Loop gain by Tian's double injection, and its phase margin.

Each loop is written by its deck as two ngspice wrdata files in the run
folder: NAME.v.txt with the series probe driven (voltage injection) and
NAME.i.txt with 1 A pushed into the driver side (current injection). Both
hold v(x), v(y) and i(probe), where the probe is "V y x 0" so that x is the
driver side and y the side that carries the signal on round the loop.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class LoopError(Exception):
    pass


def read_run(path):
    """Frequency and the complex v(x), v(y), i(probe) of one wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise LoopError(f"{path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] != 9:
        raise LoopError(f"{path}: expected 9 columns and 2 rows or more, got {data.shape}")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError(f"{path}: frequencies are not rising")
    columns = [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(3)]
    if not all(np.all(np.isfinite(c)) for c in columns):
        raise LoopError(f"{path}: values are not finite")
    return freq, columns[0], columns[1], columns[2]


def loop_gain(v_run, i_run):
    """Return ratio T from the voltage and the current injection runs."""
    freq_v, vx_v, vy_v, _ = v_run
    freq_i, _, _, iprobe_i = i_run
    if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
        raise LoopError("the two runs have different frequencies")

    # voltage injection: v(y) = v(x) + 1
    t_v = -vx_v / vy_v

    # current injection: 1 A into x, i_y flows on through the probe to y,
    # so T_i = (1 - i_y) / i_y
    i_y = -iprobe_i

    # T = (T_v T_i - 1) / (T_v + T_i + 2), multiplied through by i_y so that
    # an ideal driver (i_y = 0) gives T = T_v instead of 0/0
    return freq_v, (t_v * (1 - i_y) - i_y) / (1 + i_y * (1 + t_v))


def phase_margin(freq, gain):
    """Smallest margin over the unity crossings, and the first crossing frequency."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise LoopError("loop gain is not positive at the lowest frequency (probe reversed or positive feedback)")
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency, so there is no crossover")
    if magnitude[-1] >= 1:
        raise LoopError("loop gain is still above 1 at the highest frequency")

    level = np.log(magnitude)
    margins = []
    first = None
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        log_f = math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(180.0 + math.degrees(angle))
        if first is None:
            first = math.exp(log_f)
    return min(margins), first


def measure(folder):
    """Margin and crossover of every NAME.v.txt / NAME.i.txt pair in folder."""
    folder = Path(folder)
    names = sorted(p.name[: -len(".v.txt")] for p in folder.glob("*.v.txt"))
    if not names:
        raise LoopError(f"{folder}: no loop files")
    results = {}
    for name in names:
        v_run = read_run(folder / f"{name}.v.txt")
        i_run = read_run(folder / f"{name}.i.txt")
        results[name] = phase_margin(*loop_gain(v_run, i_run))
    return results


def main(argv):
    parser = argparse.ArgumentParser(description="phase margin by double injection")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--aside", action="append", default=[], metavar="NAME",
                        help="a loop printed on its own but left out of pm_deg")
    parser.add_argument("--family", action="append", default=[], metavar="PREFIX",
                        help="loops named PREFIX*, each also printed as pm_PREFIX_deg and left out of pm_deg")
    args = parser.parse_args(argv[1:])
    try:
        results = measure(args.folder)
        missing = [name for name in args.aside if name not in results]
        missing += [f"{prefix}*" for prefix in args.family
                    if not any(name.startswith(prefix) for name in results)]
        if missing:
            raise LoopError(f"no loop files for {', '.join(missing)}")
    except LoopError as err:
        print(f"loopgain: {err}", file=sys.stderr)
        return 1

    for name, (margin, crossover) in results.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"fc_{name}_khz = {crossover / 1e3:.3f}")
    for name, (margin, _) in results.items():
        family = [prefix for prefix in args.family if name.startswith(prefix)]
        for prefix in family:
            print(f"pm_{prefix}_deg = {margin:.2f}")
        if name not in args.aside and not family:
            print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
