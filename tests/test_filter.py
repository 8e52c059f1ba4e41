import re

import numpy as np
import pytest

from convclock import filter as loop_filter
from convclock import spice
from convclock.filter import FilterError

CELL_TEXT = (spice.ROOT / "cells" / "lf.spice").read_text()

SMALL = """* two sections
.subckt lf in vtune vss
xr1 in n1 vss rppd w=2u l=20u $ the zero
xc1 n1 vss cap_cmim w=30u
+ l=30u m=4
c2 in vss 2p ; wire and more
r3 in vtune 10k
xc3 vtune vss cap_cmim w=10u l=10u
.ends lf
"""


# netlist

def test_parse_small_cell():
    cell = loop_filter.parse_cell(SMALL)
    assert cell.ports == ("in", "vtune", "vss")
    assert [d.name for d in cell.devices] == ["xr1", "xc1", "c2", "r3", "xc3"]
    assert cell.devices[0].nodes == ("in", "n1", "vss")
    assert cell.devices[1].parameters() == {"w": "30u", "l": "30u", "m": "4"}
    assert cell.devices[2].rest == "2p"
    assert loop_filter.cmim_area(cell) == pytest.approx((4 * 900 + 100) * 1e-12)


def test_parse_the_project_cell():
    cell = loop_filter.parse_cell(CELL_TEXT)
    kinds = [d.kind for d in cell.devices]
    assert kinds.count("resistor") >= 3 and kinds.count("capacitor") >= 4
    loop_filter.check_realistic(cell)


def test_area_limit_raises():
    big = SMALL.replace("m=4", "m=200")
    with pytest.raises(FilterError, match="exceeds"):
        loop_filter.check_realistic(loop_filter.parse_cell(big))


def test_spice_numbers():
    assert loop_filter.spice_number("2u") == pytest.approx(2e-6)
    assert loop_filter.spice_number("1.5MEG") == pytest.approx(1.5e6)
    assert loop_filter.spice_number("10k") == pytest.approx(1e4)
    assert loop_filter.spice_number("3.3") == pytest.approx(3.3)
    with pytest.raises(FilterError):
        loop_filter.spice_number("u2")


@pytest.mark.parametrize("text,message", [
    ("", "found 0 times"),
    (SMALL + SMALL, "found 2 times"),
    (SMALL.replace(".ends lf\n", ""), "no .ends"),
    (SMALL.replace("xc3 vtune vss cap_cmim", "xc3 vtune vss cap_nokit"), "neither"),
    (SMALL.replace("r3 in vtune 10k", "m3 in vtune vss vss sg13_lv_nmos"), "only resistors"),
    (SMALL.replace("xr1 in n1 vss rppd", "xr1 in n1 rppd"), "nodes"),
    (SMALL.replace("c2 in vss 2p", "c2 in vss"), "no value"),
    (SMALL.replace(".subckt lf in vtune vss", ".subckt lf in out vss"), "port 'vtune'"),
    (SMALL.replace("xc1 n1", ".param k=2\nxc1 n1"), "not handled"),
    (SMALL.replace("xc3 vtune", "xr1 vtune"), "twice"),
])
def test_garbled_cells_fail(text, message):
    with pytest.raises(FilterError, match=message):
        loop_filter.parse_cell(text)


def test_a_netlist_without_the_filter_fails(tmp_path):
    setup = spice.Setup("tt", "* no models\n", "* no cells\n", 27.0, 3.3)
    with pytest.raises(FilterError, match="found 0 times"):
        loop_filter.at_corner(setup, tmp_path)
    garbled = spice.Setup("tt", "* no models\n", SMALL.replace("xr1 in n1", "xr1 in"), 27.0, 3.3)
    with pytest.raises(FilterError):
        loop_filter.at_corner(garbled, tmp_path)
    assert not any(tmp_path.iterdir())


def test_an_element_missing_from_a_node_fails():
    # C1 gone leaves n1 hanging on R1
    without_c1 = "\n".join(line for line in SMALL.splitlines()
                           if not line.startswith(("xc1", "+ l=30u")))
    with pytest.raises(FilterError, match="n1 has one connection"):
        loop_filter.parse_cell(without_c1)
    # R4 gone cuts vtune off the pump
    cell = CELL_TEXT.replace("xr4 ", "* xr4 ")
    with pytest.raises(FilterError, match="resistive path"):
        loop_filter.parse_cell(cell)
    # a misspelt node
    with pytest.raises(FilterError, match="one connection"):
        loop_filter.parse_cell(CELL_TEXT.replace("xc3 n3 ", "xc3 n33 "))


def test_element_values_from_figures_and_a_missing_one():
    cell = loop_filter.parse_cell(SMALL)
    text, _ = loop_filter.element_text(cell)
    figures = {}
    for line in text.splitlines():
        if line.startswith("let "):
            name = line.split()[1]
            device, drive, terminal = name[3:].rsplit("_", 3)[:3]
            same = drive[1:] == terminal[1:]
            if name.endswith("_c"):
                figures[name] = 2e-12 if same else -2e-12
            elif device.startswith(("xr", "r")):
                figures[name] = 1e-4 if same else -1e-4
            else:
                figures[name] = 0.0
    values = {e.name: e.value for e in loop_filter.element_values(cell, figures)}
    assert values["xr1"] == pytest.approx(1e4)
    assert values["xc1"] == pytest.approx(2e-12)
    del figures["lf_xr1_d1_t0_g"]
    with pytest.raises(FilterError, match="no figure lf_xr1_d1_t0_g"):
        loop_filter.element_values(cell, figures)


# at the corners, through ngspice

@pytest.fixture(scope="module", params=["tt", "ss", "ff"])
def corner_run(request, tmp_path_factory):
    setup = spice.Setup.from_environment(request.param)
    folder = tmp_path_factory.mktemp(f"lf_{request.param}")
    return setup, loop_filter.at_corner(setup, folder / "model"), folder


def test_model_matches_the_cell_ac(corner_run):
    setup, corner, folder = corner_run
    frequency, impedance = loop_filter.cell_impedance(setup, folder / "ac")
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e8)
    error = np.abs(corner.network.impedance(frequency) / impedance - 1)
    assert np.max(error) < 0.005
    assert corner.network.source.startswith(f"lf at {setup.corner}")


def test_corner_values_move_with_the_kit(corner_run):
    # rppd 260, 286 and 234 ohm/sq, cap_cmim x1.0, x1.1 and x0.9 (passives at tt, wcs, bcs),
    # plus rppd's own temperature coefficient at 27, 125 and -40 C
    setup, corner, _ = corner_run
    values = {element.name: element.value for element in corner.network.elements}
    resistance = {"tt": (0.99, 1.01), "ss": (1.08, 1.15), "ff": (0.86, 0.92)}[setup.corner]
    capacitance = {"tt": 1.0, "ss": 1.1, "ff": 0.9}[setup.corner]
    assert resistance[0] < values["xr1"] / 7.94e3 < resistance[1]
    drawn = re.search(r"^xc1 .* w=([0-9.]+)u l=([0-9.]+)u m=(\d+)", CELL_TEXT, re.M)
    width, length, count = float(drawn[1]), float(drawn[2]), int(drawn[3])
    assert values["xc1"] / (count * width * length * 1.5e-15) == pytest.approx(capacitance, rel=0.02)


def test_vco_capacitance_moves_the_impedance(corner_run):
    _, corner, _ = corner_run
    bare = corner.network
    loaded = corner.with_vco(1e-12)
    assert abs(loaded.impedance(20e6)) < 0.8 * abs(bare.impedance(20e6))
    assert loaded.impedance(1e4) == pytest.approx(bare.impedance(1e4), rel=0.02)
