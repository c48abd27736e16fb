# ============================================================================
# test_application.py : bench variants and their margin tables
# ============================================================================
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "doc"))
import application  # noqa: E402
import application_tables  # noqa: E402
import crossings  # noqa: E402


def variant(name):
    return next(v for v in application.VARIANTS if v.name == name)


# ----------------------------------------------------------------------------
# Deck variants
# ----------------------------------------------------------------------------

def test_value_replaced_and_nodes_kept():
    text = "* title\nCO    vesr 0 1u\nRESR  vout vesr 20m\n"
    text = application.replace_value(text, "CO", "2.2u", "deck")
    text = application.replace_value(text, "RESR", "500m", "deck")
    assert "CO    vesr 0 2.2u\n" in text
    assert "RESR  vout vesr 500m\n" in text


@pytest.mark.parametrize("value, name", [(0.47, "0u47"), (10.0, "10u"), (2.2, "2u2"), (1.0, "1u")])
def test_capacitor_names_keep_every_digit(value, name):
    assert application.microfarads(value) == name


def test_element_name_is_not_a_prefix():
    text = "* title\nCOUT a b 1p\nCO a 0 1u\n"
    assert "COUT a b 1p" in application.replace_value(text, "CO", "2u", "deck")


@pytest.mark.parametrize("text", ["* title\nRL vout 0 1\n", "* title\nCO a 0 1u\nCO b 0 1u\n"])
def test_missing_or_doubled_line_fails(text):
    with pytest.raises(SystemExit):
        application.replace_value(text, "CO", "2u", "deck")


def test_every_variant_writes_from_the_benches():
    for item in application.VARIANTS:
        for loop in item.benches:
            text = application.deck(item, loop, ROOT / f"benches/{loop}.sp")
            assert text.startswith(f"* {item.bench(loop)} : ")
            for element, value in item.lines.items():
                assert any(line.split()[:1] == [element] and line.split()[3] == value
                           for line in text.splitlines())


def test_pin_variant_sweeps_every_current(tmp_path):
    text = application.deck(variant("pin40p"), "loop_buffer", ROOT / "benches/loop_buffer.sp")
    assert "foreach ua 0 5 10 20\n" in text
    base = tmp_path / "loop_buffer.sp"
    base.write_text((ROOT / "benches/loop_buffer.sp").read_text().replace("foreach ua 0 20", "foreach i 0 20"))
    with pytest.raises(SystemExit):
        application.deck(variant("pin40p"), "loop_buffer", base)


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def rows(name):
    own, locked = crossings.load()
    return {row["name"]: row for row in tomllib.loads(application.configuration(own, locked, name))["spec"]}


def test_ends_gate_and_beyond_is_recorded():
    spec = rows("schematic")
    assert "stretch" not in spec["pm_push_loop_regulation_cap2u2_esr5m"]
    assert "stretch" not in spec["pm_rext5ua_loop_buffer_pin220p"]
    assert spec["pm_rext0ua_loop_buffer_pin220p"]["stretch"]
    assert spec["pm_noload_loop_regulation_cap4u7_esr20m"]["stretch"]
    assert all(row["min"] == 45 for row in spec.values())


def test_crossing_set_judges_nothing():
    spec = rows("crossing")
    assert spec and all(row.get("stretch") for row in spec.values())
    assert all(row["figure"].startswith("loop_regulation_") for row in spec.values())


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(52.1, 47.3), (47.3, 52.1)])
def test_worst_of_repeated_figure(values):
    text = "".join(f"pm_deg = {value}\n" for value in values) + "fc_x_khz = 3\n"
    assert application_tables.read_margins(text) == {"pm_deg": 47.3}


def test_garbled_figure_fails():
    with pytest.raises(application_tables.RunError):
        application_tables.read_margins("pm_deg = 4x.1\n")


def write_run(folder, post, cells):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "cells.spice").write_text(cells)


SCHEMATIC_CELLS = "* bias\n* pass_array\n.subckt pass_array VIN GATE VOUT RDRAIN VSENSE\n"
EXTRACTED_CELLS = "* pass_array, extracted by Magic\n.subckt pass_array VIN GATE VOUT RDRAIN VSENSE\n"


def test_run_read_with_its_source(tmp_path):
    write_run(tmp_path / "a", "pm_rext0ua_deg = 46.3\npm_rext20ua_deg = 76.1\n", EXTRACTED_CELLS)
    assert application_tables.read_run(tmp_path / "a", ["pm_rext0ua_deg"], "extracted") == {"pm_rext0ua_deg": 46.3}
    with pytest.raises(application_tables.RunError):
        application_tables.read_run(tmp_path / "a", ["pm_rext0ua_deg"], "schematic")


def test_missing_figure_or_run_fails(tmp_path):
    write_run(tmp_path / "a", "pm_rext20ua_deg = 76.1\n", SCHEMATIC_CELLS)
    with pytest.raises(application_tables.RunError):
        application_tables.read_run(tmp_path / "a", ["pm_rext0ua_deg"], "schematic")
    with pytest.raises(application_tables.RunError):
        application_tables.read_run(tmp_path / "b", ["pm_rext0ua_deg"], "schematic")
    write_run(tmp_path / "c", "pm_rext0ua_deg = 46.3\n", "* bias\n")
    with pytest.raises(application_tables.RunError):
        application_tables.read_run(tmp_path / "c", ["pm_rext0ua_deg"], "schematic")


class Stub:
    name = "schematic"
    corners = ["tt", "ss_hot"]

    def __init__(self, values):
        self.values = values

    def get(self, item, loop, figure, corner):
        return self.values.get((loop, figure, corner), 80.0)


@pytest.mark.parametrize("low, high", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_end_picks_lowest_gating_margin(low, high):
    pin = variant("pin220p")
    stub = Stub({("loop_buffer", "pm_rext5ua_deg", low): 47.0,
                 ("loop_buffer", "pm_rext5ua_deg", high): 51.0,
                 ("loop_buffer", "pm_rext0ua_deg", low): 21.0})
    value, loop, about, corner = application_tables.worst(stub, pin)
    assert (value, loop, about, corner) == (47.0, "loop_buffer", "250 kOhm", low)


def test_worst_end_with_a_failed_run_is_none():
    stub = Stub({})
    stub.get = lambda *args: None
    assert application_tables.worst(stub, variant("pin40p")) is None
