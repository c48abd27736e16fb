# ============================================================================
# limit.py : short-circuit limit from its parts, and its mismatch budget
# ============================================================================
"""The limit of the regulator, built up from block testbench figures.

    I_LIM = N / ((1 + e_rep) * (1 + e_heat)) * (G_REF * (1 + e_ref) * I_IREF + I_cmp)
    I_IREF = G_RET * (1 + e_ret) * (V_pin / R_EXT + I_floor)

N = 250 is the array ratio, G_RET = 1/2 the return mirror (P4 to P5) and
G_REF = 94/4 the reference mirror, so N * G_RET * G_REF = 2937.5. The heat
term e_heat is zero in every testbench, which are all isothermal.
"""

import math
import tomllib
from pathlib import Path

N = 250
G_RET = 0.5
G_REF = 94 / 4

# replica's extra current from its warmer site in a short at tt, by I_REXT in uA (datasheet, section 8.1)
HEAT_ERROR = {0: 1.08e-3, 5: 1.64e-3, 10: 1.40e-3, 15: 0.95e-3, 20: 0.40e-3}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

REQUIRED = {
    "buffer": ["rext_ohm", "vref_v", "vpin_v", "ifollower_a", "iref_a"],
    "comparator": ["iref_a", "irep_trip_a", "ixnb2_a", "vrdrain_v"],
    "array": ["irep_a", "ipass_a", "replica_gm_per_a"],
}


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
    if "kit" in table:
        for key in ("avt_nfet_v_um", "avt_pfet_v_um", "step_v"):
            if number(table, "kit", key) <= 0:
                raise ParameterError(f"kit.{key} must be positive")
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
        "heat_error": 0.0,
    }


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def limit(t):
    """Short-circuit current, A, from the error terms."""
    follower = (t["vref_v"] + t["pin_offset_v"]) / t["rext_ohm"] + t["floor_a"]
    iref = G_RET * (1 + t["return_error"]) * follower
    replica = G_REF * (1 + t["reference_error"]) * iref + t["comparator_a"]
    return N / ((1 + t["replica_error"]) * (1 + t["heat_error"])) * replica


def ideal_limit(rext_ohm, vref_v=1.25, floor_a=1e-6):
    return N * G_RET * G_REF * (vref_v / rext_ohm + floor_a)


def error_pct(model_a, transistor_a):
    return 100 * (model_a / transistor_a - 1)


# ----------------------------------------------------------------------------
# Mismatch budget
# ----------------------------------------------------------------------------

# matched groups, by block and device; a device not named here counts in
# its block's "other"
GROUPS = {
    "limit_buffer": {
        "pin buffer": ["xn2", "xn4", "xn5", "xp2", "xp3", "xn6"],
        "floor sink": ["xn1", "xn3"],
        "return mirror": ["xp4a", "xp4b", "xp5", "xk4a", "xk4b", "xk5", "xn8", "xpkb"],
        "current cap": ["xn7", "xpbd", "xpc"],
    },
    "limit_sense": {
        "reference mirror": ["xnb1", "xnb2"],
        "comparator": ["xnc", "xnr", "xpr", "xpl", "xpi", "xni", "xpp", "xnp", "xnd"],
        "matching loop": ["xmt", "xma", "xmb", "xml1", "xml2", "xml3", "xml4", "xmn1", "xmn2", "xnm"],
    },
    "bias": {"bias": ["xn0", "xn1", "xp0", "xp1", "xp2", "xp3", "xp4"]},
}

BLOCKS = {"xlb": "limit_buffer", "xls": "limit_sense", "xbias": "bias"}

BENCH_FIGURES = {
    "buffer": ["vpin_v", "ifollower_a", "iref_a"],
    "comparator": ["irep_trip_a", "ixnb2_a"],
}


def group_of(device):
    """Matched group of a device path such as xlb.xp5."""
    instance, name = device.split(".", 1)
    block = BLOCKS.get(instance)
    if block is None:
        raise ParameterError(f"device {device} is in no known block")
    for group, members in GROUPS[block].items():
        if name in members:
            return group
    return f"{block} other"


def sigma_vt(avt_v_um, width_um, length_um, mult=1):
    """The kit's threshold spread of one instance, V."""
    return avt_v_um / math.sqrt(width_um * length_um * mult)


def replica_sigma(avt_v_um, width_um, length_um, replica_units, pass_units, gm_per_a):
    """Replica ratio sigma: threshold spread of both groups times gm / I."""
    area = width_um * length_um
    sigma = avt_v_um * math.sqrt(1 / (replica_units * area) + 1 / (pass_units * area))
    return gm_per_a * sigma


def quadrature(contributions):
    return math.sqrt(sum(value * value for value in contributions))


def stepped(table, bench, device):
    """The parameter table with one bench's figures from a threshold step."""
    changed = {section: dict(values) for section, values in table.items() if isinstance(values, dict)}
    for key in BENCH_FIGURES[bench]:
        changed[bench][key] = number({"step": device}, "step", key)
    return changed


def device_slopes(table):
    """d ln(I_LIM) / d V_T of each device, summed over the benches it is in."""
    step = number(table, "kit", "step_v")
    nominal = math.log(limit(terms(table)))
    slopes = {}
    for device in table.get("device", []):
        name, bench = device.get("name"), device.get("bench")
        if not isinstance(name, str) or bench not in BENCH_FIGURES:
            raise ParameterError(f"device entry without a name or a known bench: {device!r}")
        moved = math.log(limit(terms(stepped(table, bench, device))))
        slopes[name] = slopes.get(name, 0.0) + (moved - nominal) / step
    if not slopes:
        raise ParameterError("no device steps for the budget")
    return slopes


def budget(table):
    """Relative sigma of the limit, in %, from each matched group and in all."""
    avt = {"nfet": number(table, "kit", "avt_nfet_v_um"), "pfet": number(table, "kit", "avt_pfet_v_um")}
    geometry = {}
    for device in table.get("device", []):
        kind = device.get("kind")
        if kind not in avt:
            raise ParameterError(f"device {device.get('name')!r} has no kind nfet or pfet")
        geometry[device["name"]] = sigma_vt(avt[kind], number({"d": device}, "d", "w_um"),
                                            number({"d": device}, "d", "l_um"),
                                            number({"d": device}, "d", "mult"))

    variance = {}
    for name, slope in device_slopes(table).items():
        group = group_of(name)
        variance[group] = variance.get(group, 0.0) + (100 * slope * geometry[name]) ** 2

    t = terms(table)
    replica = replica_sigma(avt["pfet"], number(table, "replica", "width_um"),
                            number(table, "replica", "length_um"), number(table, "replica", "replica_units"),
                            number(table, "replica", "pass_units"), number(table, "array", "replica_gm_per_a"))
    variance["replica"] = (100 * abs(sensitivity(t, "replica_error", 1e-4)) * replica) ** 2

    parts = dict((group, math.sqrt(value)) for group, value in variance.items())
    return parts, quadrature(parts.values())


def sensitivity(t, name, step):
    """d ln(I_LIM) / d term, by a central difference."""
    up = dict(t, **{name: t[name] + step})
    down = dict(t, **{name: t[name] - step})
    return (math.log(limit(up)) - math.log(limit(down))) / (2 * step)
