# ============================================================================
# test_noise.py : the noise model's equations, parsing and failures
# ============================================================================
import json
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAKE = CASES / "fake_ngspice.py"
K = 1.380649e-23

# 20 points a decade from 10 Hz to 100 kHz, as the deck sweeps
SWEEP = [10 * 10 ** (k / 20) for k in range(81)]


# ----------------------------------------------------------------------------
# Thermal noise
# ----------------------------------------------------------------------------

def test_thermal_density_of_1k_at_27c():
    # sqrt(4 x 1.380649e-23 x 300.15 x 1000)
    assert noise.thermal_voltage_density(1e3, 27) == pytest.approx(4.0713722e-9, rel=1e-6)


def test_thermal_density_takes_celsius():
    # 0 C is 273.15 K, not 0 K and not 27 C
    assert noise.thermal_voltage_density(1e3, 0) == pytest.approx(3.8839376e-9, rel=1e-6)
    assert noise.thermal_voltage_psd(1e3, -273.15) == pytest.approx(0, abs=1e-30)


def test_thermal_psd_is_the_square_and_scales_with_r():
    assert noise.thermal_voltage_psd(1e3, 27) == pytest.approx(1.6576072e-17, rel=1e-6)
    assert noise.thermal_voltage_psd(4e3, 27) == pytest.approx(4 * noise.thermal_voltage_psd(1e3, 27))


def test_thermal_current_psd_is_4kt_over_r():
    assert noise.thermal_current_psd(1e3, 27) == pytest.approx(1.6576072e-23, rel=1e-6)
    # a current source of 4kT/R across R gives 4kTR across it
    r = 1776.46
    assert noise.thermal_current_psd(r, 125) * r * r == pytest.approx(noise.thermal_voltage_psd(r, 125))


# ----------------------------------------------------------------------------
# Integration over frequency
# ----------------------------------------------------------------------------

def test_white_density_integrates_to_density_times_root_bandwidth():
    density = [100e-9] * len(SWEEP)
    assert noise.integrate_density(SWEEP, density) == pytest.approx(100e-9 * math.sqrt(99990), rel=1e-9)


def test_flicker_density_integrates_to_log_of_span():
    # S = K/f: integral K ln(f2/f1), exact on a coarse grid
    freqs = [10, 1e3, 1e5]
    psd = [1e-12 / f for f in freqs]
    assert noise.integrate_psd(freqs, psd) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


def test_rising_density_integrates_as_a_power_law():
    # S = a f^2 on two points a decade apart: a (f2^3 - f1^3) / 3, where a
    # trapezoid would give 1.65 times too much
    freqs = [1e3, 1e4]
    psd = [1e-20 * f * f for f in freqs]
    assert noise.integrate_psd(freqs, psd) == pytest.approx(1e-20 * (1e12 - 1e9) / 3, rel=1e-9)


def test_integration_of_two_flat_bands():
    # 10 nV to 1 kHz and 10 nV after it: sums by power, not by density
    assert noise.integrate_density([1e3, 2e3, 3e3], [10e-9, 10e-9, 10e-9]) == pytest.approx(
        10e-9 * math.sqrt(2e3), rel=1e-9)


def test_integration_refuses_bad_input():
    with pytest.raises(ValueError):
        noise.integrate_psd([10, 100], [1e-18, 0.0])
    with pytest.raises(ValueError):
        noise.integrate_psd([100, 10], [1e-18, 1e-18])
    with pytest.raises(ValueError):
        noise.integrate_psd([10], [1e-18])


def test_density_at_interpolates_on_log_axes():
    freqs = [100.0, 10e3]
    density = [1e-6, 1e-8]          # falls as 1/f
    assert noise.density_at(freqs, density, 1e3) == pytest.approx(1e-7, rel=1e-9)
    assert noise.density_at(freqs, density, 100.0) == 1e-6
    # ngspice's last point misses 100 kHz by a few parts in 1e15
    assert noise.density_at(SWEEP[:-1] + [99999.99999999932], [1.0] * 81, 100e3) == 1.0
    with pytest.raises(ValueError):
        noise.density_at(freqs, density, 20e3)


def test_unit_conversions():
    assert noise.to_nv(42.3e-9) == pytest.approx(42.3)
    assert noise.to_uv(61.9e-6) == pytest.approx(61.9)
    assert noise.share_pct(1, 4) == pytest.approx(25)


# ----------------------------------------------------------------------------
# Divider hand sum
# ----------------------------------------------------------------------------

def test_divider_hand_sum_known_answer():
    # the tt divider: 40.8586 k over 24.8704 k, 3.30346 V over 1.24996 V,
    # R_th 15.4600 k, sqrt(4kT R_th) 16.0083 nV, times 2.64285
    got = noise.divider_hand_density(40858.6, 24870.4, 3.30346, 1.24996, 27)
    assert got == pytest.approx(42.30760e-9, rel=1e-5)


def test_divider_hand_sum_is_not_symmetric_in_voltages():
    # VFB/VOUT in place of VOUT/VFB would read 7 times lower
    got = noise.divider_hand_density(40858.6, 24870.4, 1.24996, 3.30346, 27)
    assert got < 10e-9


def test_thevenin_of_a_chain():
    chain = [("out", "t1", 1e3), ("t1", "fb", 2e3), ("fb", "b1", 1e3), ("b1", "gnd", 1e3),
             ("gnd", "gnd", 5e3)]
    # 3 k above, 2 k below
    assert noise.thevenin_resistance(chain, "fb", ["out", "gnd"]) == pytest.approx(1.2e3)
    # the ground end open: only the top half, whatever dangles below
    assert noise.thevenin_resistance(chain[:3], "fb", ["out"]) == pytest.approx(3e3)
    with pytest.raises(ValueError):
        noise.thevenin_resistance(chain, "gnd", ["gnd"])


def test_divider_halves_of_the_mini_netlist():
    subckts = noise.parse_subckts((CASES / "noise_mini.spice").read_text())
    sig = subckts["divider"].cards[0].signature()
    top, bottom = noise.divider_halves(subckts, {sig: 1000.0})
    assert (top, bottom) == (pytest.approx(3000), pytest.approx(2000))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def mini_subckts():
    subckts = noise.parse_subckts((CASES / "noise_mini.spice").read_text())
    subckts.update(noise.parse_subckts(noise.TOP_CELL.read_text()))
    return subckts


def test_poly_instances_are_found_through_the_hierarchy():
    paths = [p.path for p in noise.poly_instances(mini_subckts())]
    assert paths == ["xdut.xea.xrz", "xdut.xdiv.xt1", "xdut.xdiv.xt2", "xdut.xdiv.xt3",
                     "xdut.xdiv.xb1", "xdut.xdiv.xb2", "xdut.xdiv.xd1", "xdut.xls.xrn"]
    # the continuation line is part of XT2's card
    xt2 = next(p for p in noise.poly_instances(mini_subckts()) if p.path == "xdut.xdiv.xt2")
    assert xt2.card.params == ["w=1", "l=4.3"]


def test_the_project_netlist_holds_its_known_poly_resistors():
    text = "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in
                   ("bias", "error_amp", "divider", "pass_array", "limit_buffer", "limit_sense"))
    subckts = noise.parse_subckts(text)
    subckts.update(noise.parse_subckts(noise.TOP_CELL.read_text()))
    paths = {p.path for p in noise.poly_instances(subckts)}
    for known in ("xdut.xea.xrz", "xdut.xls.xrzm", "xdut.xls.xrc", "xdut.xls.xrn",
                  "xdut.xdiv.xt01", "xdut.xdiv.xb14"):
        assert known in paths


def test_no_poly_resistor_fails():
    subckts = noise.parse_subckts(".subckt lulldolimit VIN VSS VOUT REXT VREF IBIAS\n"
                                  "XN1 VOUT VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                                  ".ends\n")
    with pytest.raises(noise.NoiseError, match="no poly resistor"):
        noise.poly_instances(subckts)


def test_added_sources_sit_beside_each_card_in_its_subcircuit():
    text = (CASES / "noise_mini.spice").read_text()
    subckts = noise.parse_subckts(text)
    resistance = {c.signature(): 1e3 * float(c.params[-1].split("=")[1]) / 4.3
                  for s in subckts.values() for c in s.cards}
    out = noise.add_noise_sources(text, resistance)
    lines = out.splitlines()
    # after XT2's continuation, not between its two lines
    at = lines.index("+ w=1 l=4.3")
    assert lines[at + 1] == "rnoise_XT2 T1 T2 1000"
    assert lines[at + 2] == "rnoisec_XT2 T1 T2 -1000 noisy=0"
    assert "rnoise_XRZ CX N1 372093.023" in out
    assert out.count("noisy=0") == 8
    # the added cards are inside the subcircuits
    added = noise.parse_subckts(out.replace("rnoise", "Xrnoise"))
    assert len(added["divider"].cards) == 6 * 3


def test_header_without_klu_keeps_the_rest():
    text = (CASES / "noise_header.spice").read_text()
    out = noise.header_without_klu(text)
    assert ".option seed=1\n" in out
    assert "klu" not in out.lower().replace("* option klu dropped", "")
    assert ".temp 27" in out and ".param vdd=5.0" in out
    assert noise.header_without_klu(".options klu\n").startswith("*")
    assert noise.header_temp(text) == 27
    with pytest.raises(noise.NoiseError):
        noise.header_temp(".param vdd=5\n")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_figures_are_read_and_checked():
    figures = noise.read_figures("vout_v = 3.30346\nkit_r0 = 1.59287E+06\nngspice_total_v2 = nan\n"
                                 "Reference value :  1.00000e+01\n")
    assert figures["kit_r0"] == 1.59287e6
    assert noise.figure(figures, "vout_v") == 3.30346
    with pytest.raises(noise.NoiseError, match="printed no vfb_v"):
        noise.figure(figures, "vfb_v")
    with pytest.raises(noise.NoiseError, match="not a finite positive"):
        noise.figure(figures, "ngspice_total_v2")
    with pytest.raises(noise.NoiseError, match="not a finite positive"):
        noise.figure({"x": -1.0}, "x")


def write_raw(path, names, rows):
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage^2-density" for i, n in enumerate(names)]
    lines += ["Values:"] + [f" {k}\t" + "\n\t".join(str(v) for v in row) for k, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_is_read(tmp_path):
    write_raw(tmp_path / "n.raw", ["frequency", "onoise_spectrum"], [[10, 1e-12], [100, 2e-12]])
    vectors = noise.read_raw_ascii(tmp_path / "n.raw")
    assert vectors == {"frequency": [10.0, 100.0], "onoise_spectrum": [1e-12, 2e-12]}


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="wrote no"):
        noise.read_raw_ascii(tmp_path / "none.raw")
    write_raw(tmp_path / "n.raw", ["frequency", "onoise_spectrum"], [[10, 1e-12], [100, 2e-12]])
    text = (tmp_path / "n.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[:-12])
    with pytest.raises(noise.NoiseError, match="values for"):
        noise.read_raw_ascii(tmp_path / "cut.raw")
    (tmp_path / "bad.raw").write_text(text.replace("2e-12", "2e-1x"))
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_raw_ascii(tmp_path / "bad.raw")
    (tmp_path / "head.raw").write_text("Title: t\nValues:\n 0 1\n")
    with pytest.raises(noise.NoiseError, match="not an ngspice"):
        noise.read_raw_ascii(tmp_path / "head.raw")


def test_device_totals_are_told_from_their_parts():
    one = [1.0]
    vectors = {"frequency": one, "onoise_spectrum": one, "inoise_spectrum": one,
               "onoise_r.xdut.xdiv.xt01.rbody": one, "onoise_r.xdut.xdiv.xt01.rbody_thermal": one,
               "onoise_r.xdut.xdiv.xt01.rbody_1overf": one,
               "onoise.m.xdut.xea.xna.msky130_fd_pr__nfet_g5v0d10v5": one,
               "onoise.m.xdut.xea.xna.msky130_fd_pr__nfet_g5v0d10v5.id": one,
               "onoise.m.xdut.xea.xna.msky130_fd_pr__nfet_g5v0d10v5.1overf": one,
               "onoise_rext": one, "onoise_rext_thermal": one}
    assert sorted(noise.device_vectors(vectors)) == [
        "m.xdut.xea.xna.msky130_fd_pr__nfet_g5v0d10v5", "r.xdut.xdiv.xt01.rbody", "rext"]


# ----------------------------------------------------------------------------
# measure with a stand-in for ngspice
# ----------------------------------------------------------------------------

OPAMP = "m.xdut.xea.xna.msky130_fd_pr__nfet_g5v0d10v5"
# the mini divider's hand sum: 3 k over 2 k, R_th 1.2 k, 3.3 V over 1.25 V
HAND_PSD = 4 * K * 300.15 * 1200 * (3.3 / 1.25) ** 2
DEVICES = {
    OPAMP: 1e-14,                         # 100 nV/rtHz
    "r.xdut.xdiv.xt1.rbody": 0.6 * HAND_PSD,
    "r.xdut.xdiv.xb1.rhead": 0.4 * HAND_PSD,
    "r.xdut.xea.xrz.rbody": 2e-16,
    "r.xdut.xls.xrn.x0.rbody": 1e-16,     # inside the kit's wrapper subcircuit
    "rext": 1e-18,
}


def run_fake(tmp_path, monkeypatch, mode="ok", devices=DEVICES, silent=False, **kw):
    monkeypatch.setattr(noise, "NGSPICE", [sys.executable, str(FAKE)])
    monkeypatch.setenv("FAKE_MODE", mode)
    monkeypatch.setenv("FAKE_DEVICES", json.dumps(devices))
    if silent:
        monkeypatch.setenv("FAKE_KIT_SILENT", "1")
    else:
        monkeypatch.delenv("FAKE_KIT_SILENT", raising=False)
    return noise.measure(CASES / "noise_header.spice", CASES / "noise_mini.spice", tmp_path / "run", **kw)


def test_measure_figures_from_a_known_spectrum(tmp_path, monkeypatch):
    f = run_fake(tmp_path, monkeypatch)
    total = sum(DEVICES.values())
    poly = HAND_PSD + 3e-16
    assert f["noise_1khz_nv"] == pytest.approx(math.sqrt(total) * 1e9, rel=1e-9)
    assert f["noise_100khz_nv"] == pytest.approx(math.sqrt(total) * 1e9, rel=1e-9)
    assert f["noise_10hz_100khz_uv"] == pytest.approx(math.sqrt(total * 99990) * 1e6, rel=1e-9)
    assert f["noise_divider_1khz_nv"] == pytest.approx(math.sqrt(HAND_PSD) * 1e9, rel=1e-9)
    assert f["noise_divider_hand_nv"] == pytest.approx(11.7743, rel=1e-5)
    assert f["poly_share_10hz_100khz_pct"] == pytest.approx(100 * poly / total, rel=1e-6)
    assert f["noise_nopoly_1khz_nv"] == pytest.approx(math.sqrt(total - poly) * 1e9, rel=1e-9)
    assert f["poly_instances"] == 8 and f["poly_added"] == 0
    lines = (tmp_path / "run" / "noise_density.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,density_nv_rthz,density_without_poly_nv_rthz"
    assert len(lines) == 82
    freq, dens, rest = map(float, lines[41].split(","))
    assert (freq, dens, rest) == (pytest.approx(1e3), pytest.approx(math.sqrt(total) * 1e9, rel=1e-5),
                                  pytest.approx(math.sqrt(total - poly) * 1e9, rel=1e-5))
    # the deck got the header copy without KLU and the project's top cell
    deck = (tmp_path / "run" / "noise.sp").read_text()
    assert "noise_header.spice" in deck and str(noise.TOP_CELL) in deck
    assert "klu" not in (tmp_path / "run" / "noise_header.spice").read_text().split("dropped")[0].lower()


def test_measure_adds_sources_when_the_kit_is_silent(tmp_path, monkeypatch):
    devices = {OPAMP: 1e-14, "r.xdut.xdiv.rnoise_xt1": HAND_PSD, "r.xdut.xea.rnoise_xrz": 2e-16}
    f = run_fake(tmp_path, monkeypatch, devices=devices, silent=True)
    assert f["poly_added"] == 1
    assert f["noise_divider_1khz_nv"] == pytest.approx(f["noise_divider_hand_nv"], rel=1e-9)
    poly = HAND_PSD + 2e-16
    assert f["poly_share_1khz_pct"] == pytest.approx(100 * poly / (1e-14 + poly), rel=1e-9)
    netlist = (tmp_path / "run" / "noise_netlist.spice").read_text()
    assert netlist.count(" noisy=0") == 8


@pytest.mark.parametrize("mode, message", [
    ("fail", "exited 1"),
    ("silent", "printed no kit_r0"),
    ("noraw", "wrote no noise_spectrum.raw"),
    ("garbled", "values for"),
])
def test_measure_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, mode, message):
    with pytest.raises(noise.NoiseError, match=message):
        run_fake(tmp_path, monkeypatch, mode=mode)


def test_measure_fails_on_negative_noise(tmp_path, monkeypatch):
    # the kit's trap: a fully-on nfet_g5v0d10v5 gives negative thermal noise
    devices = dict(DEVICES)
    devices["m.xdut.xea.xsw.msky130_fd_pr__nfet_g5v0d10v5"] = -1e-15
    with pytest.raises(noise.NoiseError, match="negative noise"):
        run_fake(tmp_path, monkeypatch, devices=devices)


def test_measure_fails_when_the_divider_is_counted_twice(tmp_path, monkeypatch):
    # the kit's own 4kTR and an added 4kTR: the divider reads sqrt(2) high
    devices = dict(DEVICES)
    devices["r.xdut.xdiv.rnoise_xt1"] = HAND_PSD
    with pytest.raises(noise.NoiseError, match="counted twice"):
        run_fake(tmp_path, monkeypatch, devices=devices)


def test_kit_mode_from_the_ratios():
    assert noise.kit_mode({"a": 1.0, "b": 0.99}) == "native"
    assert noise.kit_mode({"a": 0.0}) == "add"
    with pytest.raises(noise.NoiseError):
        noise.kit_mode({"a": 0.5})
    with pytest.raises(noise.NoiseError):
        noise.kit_mode({"a": 1.0, "b": 0.0})


def test_measure_fails_on_a_total_that_is_not_positive(tmp_path, monkeypatch):
    with pytest.raises(noise.NoiseError, match="not positive"):
        run_fake(tmp_path, monkeypatch, devices={OPAMP: -1e-14})


def test_measure_fails_when_ngspice_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "NGSPICE", [str(tmp_path / "no_ngspice")])
    with pytest.raises(noise.NoiseError, match="did not run"):
        noise.measure(CASES / "noise_header.spice", CASES / "noise_mini.spice", tmp_path / "run")


# ----------------------------------------------------------------------------
# The kit itself, where ngspice and the kit are present (under a second)
# ----------------------------------------------------------------------------

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.mark.skipif(shutil.which("ngspice") is None or not (PDK_ROOT / "sky130A").is_dir(),
                    reason="needs ngspice and sky130A")
def test_kit_poly_resistor_value_and_noise_at_tt(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(noise.header_without_klu(
        (CASES / "noise_header_tt.spice").read_text().replace("@PDK_ROOT@", str(PDK_ROOT))))
    card = noise.parse_card("XT01 VOUT T01 VSS sky130_fd_pr__res_high_po w=1 l=4.3")
    resistance, ratios = noise.probe_kit(header, [card], tmp_path)
    # 325 Ohm/sq body and the heads, at 27 C
    assert resistance[card.signature()] == pytest.approx(1776.46, rel=1e-4)
    # ngspice gives the kit's resistor its full 4kTR: it is not silent
    assert ratios["sky130_fd_pr__res_high_po"] == pytest.approx(1.0, abs=1e-3)
    assert noise.kit_mode(ratios) == "native"
