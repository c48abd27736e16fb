#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet plots from typical bench runs
# ============================================================================
"""Writes doc/function_tt.png, doc/limit_tt.png and doc/load_burst_tt.png.

Reads the run folders that `signoff sim` leaves under build/signoff: the
function and load_burst benches' waveform files and the limit bench's
printed figures, all at the typical corner with the extracted pass array.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMIT_STEPS = [("isc_open_ma", 0), ("isc_5u_ma", 5), ("isc_10u_ma", 10), ("isc_15u_ma", 15), ("isc_20u_ma", 20)]


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            found.setdefault(match.group(1), float(match.group(2)))
    return found


def plot_waveforms(path, out, title, traces, vout_range=None, time_range=None):
    """VOUT above, and traces (wrdata column, label, colour) below."""
    data = np.loadtxt(path)
    time_us = data[:, 0] * 1e6
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    axes[0].plot(time_us, data[:, 1], color="tab:blue")
    if vout_range:
        axes[0].set_ylim(*vout_range)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title(title)
    for column, label, colour in traces:
        axes[1].plot(time_us, data[:, 2 * column + 1], color=colour, label=label)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower right", fontsize=8)
    for axis in axes:
        if time_range:
            axis.set_xlim(*time_range)
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_function(run, out):
    plot_waveforms(run / "function.txt", out, "Start-up, 200 us short and recovery, 110 Ohm, tt, extracted array",
                   [(1, "GATE", "tab:red"), (4, "REXT", "tab:green")])


def plot_limit(log, out):
    found = figures(log)
    missing = [name for name, _ in LIMIT_STEPS if name not in found]
    if missing:
        raise SystemExit(f"plots: {log} lacks {', '.join(missing)}")
    current = np.array([step for _, step in LIMIT_STEPS], dtype=float)
    limit = np.array([found[name] for name, _ in LIMIT_STEPS])
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(current, limit, "o-", label="extracted array, tt, 5 V")
    axis.plot(current, 3.0 * (current + 1.0), "--", color="gray", label="3000 x (I_REXT + 1 uA)")
    axis.set_xlabel("I_REXT (uA)")
    axis.set_ylabel("short-circuit current (mA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_burst(run, out):
    plot_waveforms(run / "load_burst.txt", out, "30 mA bursts after start-up and after a release, tt, extracted array",
                   [(1, "GATE", "tab:red"), (4, "clamp gate", "tab:purple")],
                   vout_range=(3.2, 3.4), time_range=(900, 2100))


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else Path("build/signoff")
    out = Path(argv[2]) if len(argv) > 2 else Path("doc")
    plot_function(build / "lulldolimit.sim.function/spec/function/tt", out / "function_tt.png")
    plot_limit(build / "lulldolimit.sim.limit/spec/limit/tt/run.log", out / "limit_tt.png")
    plot_burst(build / "lulldolimit.sim.load_burst/spec/load_burst/tt", out / "load_burst_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
