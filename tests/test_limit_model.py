# ============================================================================
# test_limit_model.py : known answers of the limit model
# ============================================================================

import shutil
from pathlib import Path

import pytest

from model import limit

CASES = Path(__file__).parent / "cases"


def terms(name):
    return limit.terms(limit.load(CASES / name))


# ----------------------------------------------------------------------------
# Error terms
# ----------------------------------------------------------------------------

def test_ideal_figures_give_no_error_and_47_ma():
    t = terms("limit_ideal.toml")
    for name in ("pin_offset_v", "return_error", "reference_error", "comparator_a", "replica_error"):
        assert t[name] == pytest.approx(0, abs=1e-12)
    assert t["floor_a"] == pytest.approx(1e-6, rel=1e-6)
    assert limit.limit(t) == pytest.approx(47.0e-3, rel=1e-9)
    assert limit.ideal_limit(t["rext_ohm"]) == pytest.approx(47.0e-3, rel=1e-9)


def test_each_error_term_with_its_sign():
    t = terms("limit_errors.toml")
    assert t["pin_offset_v"] == pytest.approx(12.5e-3, rel=1e-6)
    assert t["floor_a"] == pytest.approx(1.2e-6, rel=1e-6)
    assert t["return_error"] == pytest.approx(0.01, rel=1e-6)
    assert t["reference_error"] == pytest.approx(-0.01, rel=1e-6)
    assert t["comparator_a"] == pytest.approx(1e-6, rel=1e-6)
    assert t["replica_error"] == pytest.approx(-0.02, rel=1e-6)


def test_limit_from_all_terms():
    # 250 / 0.98 * (23.5 * 0.99 * 0.5 * 1.01 * 16.35 uA + 1 uA)
    assert limit.limit(terms("limit_errors.toml")) == pytest.approx(49.2585e-3, rel=1e-5)


@pytest.mark.parametrize("name, value, expected_ma", [
    ("replica_error", -0.02, 47.0 / 0.98),
    ("replica_error", 0.02, 47.0 / 1.02),
    ("return_error", 0.01, 47.47),
    ("reference_error", -0.01, 46.53),
    ("comparator_a", 1e-6, 47.25),
    ("pin_offset_v", 12.5e-3, 47.440625),
    ("floor_a", 2e-6, 49.9375),
])
def test_one_term_at_a_time(name, value, expected_ma):
    t = dict(terms("limit_ideal.toml"), **{name: value})
    assert 1e3 * limit.limit(t) == pytest.approx(expected_ma, rel=1e-6)


def test_error_sign_is_model_above_transistors():
    assert limit.error_pct(48.5e-3, 48.0e-3) == pytest.approx(1.0417, rel=1e-4)
    assert limit.error_pct(48.0e-3, 48.5e-3) == pytest.approx(-1.0309, rel=1e-4)


# ----------------------------------------------------------------------------
# Mismatch budget
# ----------------------------------------------------------------------------

def test_sensitivities():
    t = terms("limit_ideal.toml")
    assert limit.sensitivity(t, "replica_error", 1e-4) == pytest.approx(-1, rel=1e-6)
    assert limit.sensitivity(t, "return_error", 1e-4) == pytest.approx(1, rel=1e-6)
    # 12 uA/V of pin current over 16 uA of follower current
    assert limit.sensitivity(t, "pin_offset_v", 1e-4) == pytest.approx(0.75, rel=1e-6)
    # 1 A of replica current over 188 uA
    assert limit.sensitivity(t, "comparator_a", 1e-9) == pytest.approx(1 / 188e-6, rel=1e-6)


def test_replica_sigma():
    # 12 mV um over 2 and 500 units of 8 um2, times 2 /V
    sigma = limit.replica_sigma(0.012, 8, 1, 2, 500, 2.0)
    assert sigma == pytest.approx(2.0 * 0.012 * (1 / 16 + 1 / 4000) ** 0.5, rel=1e-9)
    assert sigma == pytest.approx(6.012e-3, rel=1e-3)


def test_sigma_vt_scales_with_area_and_mult():
    assert limit.sigma_vt(0.012, 16, 9) == pytest.approx(1e-3)
    assert limit.sigma_vt(0.0082, 16, 4, 94) == pytest.approx(0.0082 / (64 * 94) ** 0.5)


def test_groups():
    assert limit.group_of("xlb.xp5") == "return mirror"
    assert limit.group_of("xls.xnb1") == "reference mirror"
    assert limit.group_of("xls.xpcl") == "limit_sense other"
    with pytest.raises(limit.ParameterError):
        limit.group_of("xea.xna")


def test_quadrature_in_both_orders():
    assert limit.quadrature([0.3, 0.4]) == pytest.approx(0.5)
    assert limit.quadrature([0.4, 0.3]) == pytest.approx(0.5)
    assert limit.quadrature([0.3, 0.4]) < 0.3 + 0.4


def spread_case(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return limit.budget(limit.load(path))


def test_budget_with_unequal_groups_in_both_orders(tmp_path):
    text = (CASES / "limit_spread.toml").read_text()
    parts, total = spread_case(tmp_path, text)
    assert parts["return mirror"] == pytest.approx(0.29955, rel=1e-3)
    assert parts["reference mirror"] == pytest.approx(0.39920, rel=1e-3)
    assert parts["replica"] == 0
    assert total == pytest.approx(0.4991, rel=1e-3)

    # the two steps exchanged
    swapped = text.replace("iref_a      = 8.024e-6", "iref_a      = 8.032e-6")
    swapped = swapped.replace("188.752e-6", "188.564e-6")
    parts, total = spread_case(tmp_path, swapped)
    assert parts["return mirror"] == pytest.approx(0.39920, rel=1e-3)
    assert parts["reference mirror"] == pytest.approx(0.29955, rel=1e-3)
    assert total == pytest.approx(0.4991, rel=1e-3)

    # the device entries in the other order
    head, first, second = text.split("[[device]]")
    parts, total = spread_case(tmp_path, head + "[[device]]" + second + "\n[[device]]" + first)
    assert total == pytest.approx(0.4991, rel=1e-3)


def test_one_device_in_two_benches_adds_before_squaring(tmp_path):
    text = (CASES / "limit_spread.toml").read_text().replace('"xls.xnb2"', '"xlb.xp5"')
    text = text.replace("188.752e-6", "187.436e-6")
    parts, total = spread_case(tmp_path, text)
    assert parts["return mirror"] == pytest.approx(0.0, abs=1e-3)
    assert total == pytest.approx(0.0, abs=1e-3)


def test_replica_group_from_the_kit_spread(tmp_path):
    text = (CASES / "limit_spread.toml").read_text().replace("replica_gm_per_a = 0.0", "replica_gm_per_a = 2.0")
    parts, _ = spread_case(tmp_path, text)
    assert parts["replica"] == pytest.approx(0.6012, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad parameter files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(limit.ParameterError):
        limit.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(limit.ParameterError):
        limit.load(CASES / "limit_garbled.toml")


def test_missing_figure_fails(tmp_path):
    text = (CASES / "limit_ideal.toml").read_text().replace("ixnb2_a     = 188e-6\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(limit.ParameterError, match="ixnb2_a"):
        limit.load(path)


def test_figure_that_is_not_a_number_fails(tmp_path):
    text = (CASES / "limit_ideal.toml").read_text().replace("ipass_a          = 47e-3", 'ipass_a = "nan"')
    path = tmp_path / "text.toml"
    path.write_text(text)
    with pytest.raises(limit.ParameterError, match="ipass_a"):
        limit.load(path)


def test_kit_spread_must_be_positive(tmp_path):
    path = tmp_path / "negative.toml"
    shutil.copy(CASES / "limit_spread.toml", path)
    path.write_text(path.read_text().replace("avt_nfet_v_um = 0.010", "avt_nfet_v_um = -0.010"))
    with pytest.raises(limit.ParameterError, match="positive"):
        limit.load(path)


def test_device_without_kind_fails(tmp_path):
    text = (CASES / "limit_spread.toml").read_text().replace('kind        = "nfet"', 'kind        = "npn"')
    with pytest.raises(limit.ParameterError, match="kind"):
        spread_case(tmp_path, text)
