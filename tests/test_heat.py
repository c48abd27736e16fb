# ============================================================================
# test_heat.py : known answers of the short's heat estimate
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import heat  # noqa: E402

from model import limit  # noqa: E402


# ----------------------------------------------------------------------------
# Heated rectangle and images
# ----------------------------------------------------------------------------

def test_square_centre_against_closed_form():
    # 1 / r over a unit square from its centre is 4 asinh(1)
    assert heat.rectangle(np.array(0.0), np.array(0.0), 0.5, 0.5) == pytest.approx(4 * math.asinh(1), rel=1e-12)


def test_rectangle_far_away_is_a_point():
    area = 1e-6 * 8e-6
    value = heat.rectangle(np.array(1e-3), np.array(0.0), 0.5e-6, 4e-6)
    assert value == pytest.approx(area / 1e-3, rel=1e-6)


def test_rectangle_against_a_sum():
    steps = 400
    xs = (np.arange(steps) + 0.5) / steps - 0.5
    x, y = np.meshgrid(0.3 * xs + 0.2, 2.0 * xs + 1.5)
    direct = np.sum(1 / np.hypot(x, y)) * 0.3 * 2.0 / steps ** 2
    assert heat.rectangle(np.array(0.2), np.array(1.5), 0.15, 1.0) == pytest.approx(direct, rel=1e-4)


def test_images_under_a_point_sum_to_minus_ln2_over_t():
    # 2 sum (-1)^n / (2 n t) = -ln 2 / t
    thickness = 300e-6
    assert heat.images(np.array([0.0]), thickness)[0] == pytest.approx(-math.log(2) / thickness, rel=1e-5)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def test_site_map_of_the_drawn_array():
    sites, pitch = heat.site_map()
    assert sum(kind == "P" for kind in sites.values()) == 500
    assert sum(kind == "R" for kind in sites.values()) == 2
    assert pitch == pytest.approx((2.8e-6, 9.6e-6))


def test_rise_scales_with_power():
    sites, pitch = heat.site_map()
    one = heat.replica_difference(sites, pitch, {"P": 1e-3, "R": 1e-3})
    two = heat.replica_difference(sites, pitch, {"P": 2e-3, "R": 2e-3})
    assert np.array(two) == pytest.approx(2 * np.array(one), rel=1e-9)


def test_uniform_block_centre_runs_hottest():
    sites = {(row, column): "P" for row in range(20) for column in range(25)}
    rise = heat.rises(sites, (2.8e-6, 9.6e-6), {"P": 1e-3})
    assert max(rise, key=rise.get) in {(9, 12), (10, 12)}
    assert rise[(9, 12)] == pytest.approx(rise[(10, 12)], rel=1e-9)
    assert rise[(0, 0)] < rise[(9, 12)]


# ----------------------------------------------------------------------------
# Model term
# ----------------------------------------------------------------------------

def test_heat_term_lowers_the_limit_as_a_replica_gain():
    t = limit.terms(limit.load(Path(__file__).parent / "cases" / "limit_ideal.toml"))
    assert t["heat_error"] == 0
    warm = dict(t, heat_error=limit.HEAT_ERROR[20])
    assert limit.limit(warm) == pytest.approx(limit.limit(t) / (1 + limit.HEAT_ERROR[20]), rel=1e-12)
