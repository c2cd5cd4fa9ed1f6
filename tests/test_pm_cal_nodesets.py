import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_pm_cal_nodesets as generator  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

CELL = """
.subckt caldac_array_cell AVDD VSS CALG held_out
xtrim mid held AVDD AVDD sg13_hv_pmos w=0.6u l=6u ; comment
xhold held trk_n CALG AVDD sg13_hv_pmos w=4u l=0.45u
xdump1 dump1 on_h mid AVDD sg13_hv_pmos w=1u l=0.45u
.ends caldac_array_cell
.subckt caldac_array AVDD VSS CALG
xcell0 AVDD VSS CALG x caldac_array_cell
.ends caldac_array
"""

DECK = """title
vavdd AVDD 0 3.3
xarray AVDD 0 CALG caldac_array
+ 
xota AVDD 0 slot CALG narrow_top caldac_fake
.if (0)
xblock AVDD 0 CALG other caldac_array
.endif
"""


def subckts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    return generator.read_subckts([path])


# NET LIST
def test_flattens_hierarchy_and_drops_nets_without_dc_path(tmp_path):
    nets = generator.nodeset_nets(DECK, subckts(tmp_path))
    assert "xarray.xcell0.mid" in nets
    assert "calg" in nets
    assert "xarray.xcell0.held" not in nets
    assert "xarray.xcell0.dump1" not in nets
    assert "xarray.xcell0.trk_n" not in nets
    assert "avdd" not in nets


def test_skips_the_block_reference_and_unknown_cells(tmp_path):
    nets = generator.nodeset_nets(DECK, subckts(tmp_path))
    assert "other" not in nets
    assert not any(net.startswith("xota.") for net in nets)


def test_switched_rules():
    assert generator.SWITCHED_TOP.match("trk16")
    assert not generator.SWITCHED_TOP.match("trk0")
    assert not generator.SWITCHED_TOP.match("cal")
    assert generator.SWITCHED_INNER.search("xota.sourcecal")
    assert not generator.SWITCHED_INNER.search("xota.narrow")
    assert generator.SWITCHED_INNER.search("xarray.xcell16.on_h")
    assert not generator.SWITCHED_INNER.search("xarray.xcell15.on_h")


# RENDERING
def test_parameters_follow_the_order_of_the_control_list():
    section, control = generator.render(["b", "a.c"])
    assert "v(b)={ns1}" in section and "v(a.c)={ns2}" in section
    assert re.search(r"foreach net b a\.c\n", control)


def test_missing_marker_fails():
    with pytest.raises(ValueError):
        generator.replace("no markers here", generator.SECTION, "x")


# COMMITTED DECK
def test_deck_is_up_to_date():
    text = (ROOT / "benches" / "pm_cal.sp").read_text()
    cells = generator.read_subckts([ROOT / "analog" / f"{block}.spice" for block in generator.BLOCKS])
    section, control = generator.render(generator.nodeset_nets(text, cells))
    assert section in text
    assert control in text
