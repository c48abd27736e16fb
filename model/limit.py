# ============================================================================
# limit.py : short-circuit limit from its parts, and its mismatch budget
# ============================================================================
"""The limit of the regulator, built up from block testbench figures.

    I_LIM = N / (1 + e_rep) * (G_REF * (1 + e_ref) * I_IREF + I_cmp)
    I_IREF = G_RET * (1 + e_ret) * (V_pin / R_EXT + I_floor)

N = 250 is the array ratio, G_RET = 1/2 the return mirror (P4 to P5) and
G_REF = 94/4 the reference mirror, so N * G_RET * G_REF = 2937.5.
"""

import math
import tomllib
from pathlib import Path

N = 250
G_RET = 0.5
G_REF = 94 / 4

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

REQUIRED = {
    "buffer": ["rext_ohm", "vref_v", "vpin_v", "ifollower_a", "iref_a"],
    "comparator": ["iref_a", "irep_trip_a", "ixnb2_a", "vrdrain_v"],
    "array": ["irep_a", "ipass_a", "replica_gm_per_a"],
}

SPREAD = ["pin_offset_v", "floor_a", "return_error", "reference_error", "comparator_a"]


class ParameterError(ValueError):
    pass


def number(table, section, key):
    try:
        value = table[section][key]
    except KeyError:
        raise ParameterError(f"missing {section}.{key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{section}.{key} is not a finite number: {value!r}")
    return float(value)


def load(path):
    """Reads a parameter file and checks that every figure is there."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    for section, keys in REQUIRED.items():
        for key in keys:
            number(table, section, key)
    if "spread" in table:
        for key in SPREAD:
            if number(table, "spread", key) < 0:
                raise ParameterError(f"spread.{key} is negative")
    return table


# ----------------------------------------------------------------------------
# Error terms, one for each block figure
# ----------------------------------------------------------------------------

def pin_offset(table):
    """REXT pin against the reference, V."""
    return number(table, "buffer", "vpin_v") - number(table, "buffer", "vref_v")


def floor_current(table):
    """Pin sink current, the follower's current less that of R_EXT, A."""
    buffer = table["buffer"]
    return number(table, "buffer", "ifollower_a") - number(table, "buffer", "vpin_v") / buffer["rext_ohm"]


def return_error(table):
    """Return mirror ratio against 1/2."""
    return number(table, "buffer", "iref_a") / (G_RET * number(table, "buffer", "ifollower_a")) - 1


def reference_error(table):
    """Reference mirror ratio against 94/4, at the comparator bench's I_IREF."""
    return number(table, "comparator", "ixnb2_a") / (G_REF * number(table, "comparator", "iref_a")) - 1


def comparator_current(table):
    """Replica current beyond the reference mirror's that trips the clamp, A."""
    return number(table, "comparator", "irep_trip_a") - number(table, "comparator", "ixnb2_a")


def replica_error(table):
    """Replica current against pass / N at the floor's drain voltage."""
    return N * number(table, "array", "irep_a") / number(table, "array", "ipass_a") - 1


def terms(table):
    return {
        "vref_v": number(table, "buffer", "vref_v"),
        "rext_ohm": number(table, "buffer", "rext_ohm"),
        "pin_offset_v": pin_offset(table),
        "floor_a": floor_current(table),
        "return_error": return_error(table),
        "reference_error": reference_error(table),
        "comparator_a": comparator_current(table),
        "replica_error": replica_error(table),
    }


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def limit(t):
    """Short-circuit current, A, from the error terms."""
    follower = (t["vref_v"] + t["pin_offset_v"]) / t["rext_ohm"] + t["floor_a"]
    iref = G_RET * (1 + t["return_error"]) * follower
    replica = G_REF * (1 + t["reference_error"]) * iref + t["comparator_a"]
    return N / (1 + t["replica_error"]) * replica


def ideal_limit(rext_ohm, vref_v=1.25, floor_a=1e-6):
    return N * G_RET * G_REF * (vref_v / rext_ohm + floor_a)


def error_pct(model_a, transistor_a):
    return 100 * (model_a / transistor_a - 1)


# ----------------------------------------------------------------------------
# Mismatch budget
# ----------------------------------------------------------------------------

def sensitivity(t, name, step):
    """d ln(I_LIM) / d term, by a central difference."""
    up = dict(t, **{name: t[name] + step})
    down = dict(t, **{name: t[name] - step})
    return (math.log(limit(up)) - math.log(limit(down))) / (2 * step)


STEPS = {
    "pin_offset_v": 1e-4,
    "floor_a": 1e-9,
    "return_error": 1e-4,
    "reference_error": 1e-4,
    "comparator_a": 1e-9,
    "replica_error": 1e-4,
}


def replica_sigma(avt_v_um, width_um, length_um, replica_units, pass_units, gm_per_a):
    """Replica ratio sigma: threshold spread of both groups times gm / I."""
    area = width_um * length_um
    sigma_vt = avt_v_um * math.sqrt(1 / (replica_units * area) + 1 / (pass_units * area))
    return gm_per_a * sigma_vt


def quadrature(contributions):
    return math.sqrt(sum(value * value for value in contributions))


def budget(table):
    """Relative sigma of the limit from each group, and their sum, in %."""
    t = terms(table)
    spread = dict((key, number(table, "spread", key)) for key in SPREAD)
    spread["replica_error"] = replica_sigma(
        number(table, "replica", "avt_v_um"),
        number(table, "replica", "width_um"),
        number(table, "replica", "length_um"),
        number(table, "replica", "replica_units"),
        number(table, "replica", "pass_units"),
        number(table, "array", "replica_gm_per_a"),
    )
    parts = {}
    for name, sigma in spread.items():
        parts[name] = 100 * abs(sensitivity(t, name, STEPS[name])) * sigma
    return parts, quadrature(parts.values())
