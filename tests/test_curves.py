# ============================================================================
# test_curves.py : readers of the datasheet curves
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "curves"))
import curves  # noqa: E402


# ----------------------------------------------------------------------------
# Pin bench log
# ----------------------------------------------------------------------------

def pin_log(path, steps):
    lines = ["error               =  4.3e-04"]
    for microamps, error in steps:
        lines += [f"vpin_error_mv = {error}", f"iref_error_{microamps}ua_pct = 0.5",
                  f"return_mirror_{microamps}ua_pct = 0.01"]
    lines.append("cap_ua = 31.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pin_errors_pair_each_value_with_its_step(tmp_path):
    log = pin_log(tmp_path / "run.log", [(0, 0.4), (5, -1.5), (10, 2.0), (15, 3.25), (20, 4.0)])
    assert curves.pin_errors(log) == {0: 0.4, 5: -1.5, 10: 2.0, 15: 3.25, 20: 4.0}


def test_pin_errors_fail_on_a_missing_step(tmp_path):
    log = pin_log(tmp_path / "run.log", [(0, 0.4), (5, 1.5), (15, 3.25), (20, 4.0)])
    with pytest.raises(curves.CurveError):
        curves.pin_errors(log)


def test_figures_keep_every_value_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ishort              =  3.4e-03\nisc_open_ma = 3.45\nvout_error_pct = 0.1\nvout_error_pct = -0.2\n")
    found = curves.figures(log)
    assert found == {"isc_open_ma": [3.45], "vout_error_pct": [0.1, -0.2]}
    with pytest.raises(curves.CurveError):
        curves.figure(found, "isc_5u_ma", log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.figures(tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Waveforms, netlists and the noise table
# ----------------------------------------------------------------------------

def test_waveform_checks_its_columns(tmp_path):
    path = tmp_path / "load_step.txt"
    np.savetxt(path, [[0.0, 3.3, 0.0, 1.0], [1e-6, 3.2, 1e-6, 1.1]])
    time, (vout, gate) = curves.waveform(path, 2)
    assert list(vout) == [3.3, 3.2] and list(gate) == [1.0, 1.1]
    with pytest.raises(curves.CurveError):
        curves.waveform(path, 1)


def test_source_reads_the_netlist_header(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(curves.CurveError):
        curves.source(tmp_path)
    (netlists / "pass_array.schematic.spice").write_text("* pass_array\n")
    assert curves.source(tmp_path) == "schematic"
    (netlists / "pass_array.spice").write_text("* pass_array, extracted by Magic\n")
    assert curves.source(tmp_path).startswith("extracted")


def test_noise_density_finds_its_columns_in_any_order(tmp_path):
    path = tmp_path / "noise_density.csv"
    path.write_text("density_without_poly_nv_rthz,frequency_hz,density_nv_rthz\n50,10,80\n40,1000,60\n")
    freq, density, without = curves.noise_density(path)
    assert list(freq) == [10, 1000]
    assert list(density) == [80, 60]
    assert list(without) == [50, 40]


@pytest.mark.parametrize("text", [
    "frequency_hz,density_nv_rthz\n10,80\n1000,60\n",
    "frequency_hz,density_nv_rthz,other\n10,80,abc\n1000,60,40\n",
    "frequency_hz,density_nv_rthz,other\n10,80,50\n",
    "",
])
def test_noise_density_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "noise_density.csv"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.noise_density(path)
