# ============================================================================
# test_loopgain.py : phase margin by double injection
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "loopgain.py"


# ----------------------------------------------------------------------------
# Synthetic loops
# ----------------------------------------------------------------------------

def two_pole_gain(freq, dc_gain, pole1, pole2):
    s = 2j * math.pi * freq
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def write_loop(folder, name, freq, gain, ratio):
    """Probe data of a driver with open-circuit gain A and impedance ratio r = Z_D/Z_L.

    The return ratio of such a loop is A / (1 + r), so gain is set to A and the
    expected loop gain is gain / (1 + ratio).
    """
    # voltage run: v(y) = v(x) + 1, v(x) = -(A + r) v(y)
    vy = 1 / (1 + gain + ratio)
    vx = vy - 1
    iv_probe = -(vy * np.ones_like(freq))
    # current run: 1 A into x, v = Z_D / (1 + A + r), i_y = v / Z_L = r / (1 + A + r)
    i_y = ratio / (1 + gain + ratio)
    ii_probe = -i_y
    v_i = i_y * np.ones_like(freq)

    def columns(*values):
        out = []
        for value in values:
            value = value * np.ones_like(freq)
            out += [freq, value.real, value.imag]
        return np.column_stack(out)

    np.savetxt(folder / f"{name}.v.txt", columns(vx * np.ones_like(freq), vy * np.ones_like(freq), iv_probe))
    np.savetxt(folder / f"{name}.i.txt", columns(v_i, v_i, ii_probe))


def analytic_margin(dc_gain, pole1, pole2):
    """Phase margin of dc_gain / ((1 + s/p1)(1 + s/p2)) by bisection on |T| = 1."""
    low, high = pole1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole_gain(mid, dc_gain, pole1, pole2)) > 1:
            low = mid
        else:
            high = mid
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


FREQ = np.logspace(0, 9, 901)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole2", [1e5, 1e6, 3e6])
def test_margin_of_two_pole_loop(tmp_path, pole2):
    gain = two_pole_gain(FREQ, 1000.0, 100.0, pole2)
    write_loop(tmp_path, "loop", FREQ, gain, 0.0)
    margin, crossover = loopgain.measure(tmp_path)["loop"]
    expected, expected_fc = analytic_margin(1000.0, 100.0, pole2)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_fc, rel=0.02)


def test_loaded_driver_gives_return_ratio(tmp_path):
    # a driver of finite impedance: the return ratio is A / (1 + r), a factor 2 here
    ratio = 1.0
    gain = two_pole_gain(FREQ, 2000.0, 100.0, 3e5)
    write_loop(tmp_path, "loaded", FREQ, gain, ratio)
    margin, crossover = loopgain.measure(tmp_path)["loaded"]
    expected, expected_fc = analytic_margin(1000.0, 100.0, 3e5)
    assert crossover == pytest.approx(expected_fc, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_reversed_probe_fails(tmp_path):
    gain = -two_pole_gain(FREQ, 1000.0, 100.0, 1e6)
    write_loop(tmp_path, "reversed", FREQ, gain, 0.0)
    with pytest.raises(loopgain.LoopError):
        loopgain.measure(tmp_path)


def test_worst_of_two_crossings(tmp_path):
    # conditionally shaped loop: the smaller margin of its crossings is reported
    s = 2j * math.pi * FREQ
    gain = 1e4 * (1 + s / (2 * math.pi * 1e4)) / ((1 + s / (2 * math.pi * 10)) * (1 + s / (2 * math.pi * 100)))
    gain = gain / (1 + s / (2 * math.pi * 2e6)) ** 2
    write_loop(tmp_path, "shaped", FREQ, gain, 0.0)
    margin, _ = loopgain.measure(tmp_path)["shaped"]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude = np.abs(gain)
    crossings = np.nonzero(np.diff(np.sign(magnitude - 1)))[0]
    assert margin == pytest.approx(min(180 + phase[k] for k in crossings), abs=1.0)


def test_worst_margin_in_either_order(tmp_path, capsys):
    for name, pole2 in (("first", 1e5), ("second", 3e6)):
        write_loop(tmp_path, name, FREQ, two_pole_gain(FREQ, 1000.0, 100.0, pole2), 0.0)
    loopgain.main(["loopgain.py", str(tmp_path)])
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("pm_deg")]
    assert len(values) == 2
    expected = sorted(analytic_margin(1000.0, 100.0, p)[0] for p in (1e5, 3e6))
    assert sorted(values) == pytest.approx(expected, abs=0.5)


def test_aside_loop_left_out_of_main_figure(tmp_path, capsys):
    write_loop(tmp_path, "main", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 3e6), 0.0)
    write_loop(tmp_path, "light", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 1e5), 0.0)
    assert loopgain.main(["loopgain.py", str(tmp_path), "--aside", "light"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len([line for line in out if line.startswith("pm_deg")]) == 1
    assert any(line.startswith("pm_light_deg") for line in out)


def test_family_printed_apart_in_either_order(tmp_path, capsys):
    write_loop(tmp_path, "main", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 3e6), 0.0)
    for name, pole2 in (("push1", 1e5), ("push2", 1e6)):
        write_loop(tmp_path, name, FREQ, two_pole_gain(FREQ, 1000.0, 100.0, pole2), 0.0)
    assert loopgain.main(["loopgain.py", str(tmp_path), "--family", "push"]) == 0
    out = capsys.readouterr().out.splitlines()
    family = sorted(float(line.split("=")[1]) for line in out if line.startswith("pm_push_deg"))
    main = [float(line.split("=")[1]) for line in out if line.startswith("pm_deg")]
    expected = sorted(analytic_margin(1000.0, 100.0, p)[0] for p in (1e5, 1e6))
    assert family == pytest.approx(expected, abs=0.5)
    assert main == pytest.approx([analytic_margin(1000.0, 100.0, 3e6)[0]], abs=0.5)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_current_run_fails(tmp_path):
    write_loop(tmp_path, "loop", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 1e6), 0.0)
    (tmp_path / "loop.i.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_loop(tmp_path, "loop", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 1e6), 0.0)
    (tmp_path / "loop.v.txt").write_text("1 2 3\nnot a number\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_sweep_ending_above_unity_fails(tmp_path):
    freq = np.logspace(0, 4, 41)
    write_loop(tmp_path, "loop", freq, two_pole_gain(freq, 1000.0, 100.0, 1e6), 0.0)
    with pytest.raises(loopgain.LoopError):
        loopgain.measure(tmp_path)


def test_unknown_aside_fails(tmp_path):
    write_loop(tmp_path, "loop", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 1e6), 0.0)
    assert loopgain.main(["loopgain.py", str(tmp_path), "--aside", "nothing"]) == 1


def test_unknown_family_fails(tmp_path):
    write_loop(tmp_path, "loop", FREQ, two_pole_gain(FREQ, 1000.0, 100.0, 1e6), 0.0)
    assert loopgain.main(["loopgain.py", str(tmp_path), "--family", "push"]) == 1
