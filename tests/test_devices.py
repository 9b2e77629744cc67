# ----------------------------------------------------------------------------
# test_devices.py    Gate lengths and MIM units of the macro
# ----------------------------------------------------------------------------

import pytest

from capwake import devices
from capwake.devices import DeviceError

NETLIST = """* two cells
.subckt leaf a b vss
xn a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xp a b vss vss sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xc a vss cap_cmim w=70u l=70u m=4
.ends
.subckt top a b vss
x1 a b vss leaf
x2 b a vss leaf
xbig a vss cap_cmim w=100u l=50u m=1
.ends
"""


def cells(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return devices.read_cells([path])


def test_value_suffixes():
    assert devices.value("0.45u") == pytest.approx(0.45e-6)
    assert devices.value("1meg") == pytest.approx(1e6)
    assert devices.value("2") == pytest.approx(2.0)
    with pytest.raises(DeviceError):
        devices.value("two")


def test_short_gates_by_kind(tmp_path):
    short = devices.short_gates(cells(tmp_path))
    # 0.45 um NMOS is short, 0.5 um PMOS is rated
    assert [(cell, instance) for cell, instance, _, _ in short] == [("leaf", "xn")]


def test_mim_area_counts_units_and_placements(tmp_path):
    rows = devices.mim_areas(cells(tmp_path), "top")
    by_name = {(cell, instance): (area, units) for cell, instance, area, units in rows}
    assert by_name[("leaf", "xc")][0] == pytest.approx(2 * 4 * 70e-6 * 70e-6)
    assert by_name[("leaf", "xc")][1] == 8
    assert by_name[("top", "xbig")][0] == pytest.approx(100e-6 * 50e-6)
    # largest first
    assert rows[0][:2] == ("leaf", "xc")


def test_oversized_side(tmp_path):
    # 100 by 50 um is under 5,625 um2 but one side is over 75 um
    assert [device[:2] for device in devices.oversized(cells(tmp_path))] == [("top", "xbig")]


def test_missing_length_fails(tmp_path):
    with pytest.raises(DeviceError, match="no l"):
        devices.short_gates(cells(tmp_path, NETLIST.replace(" l=0.45u", "")))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeviceError, match="no netlist"):
        devices.read_cells([tmp_path / "none.spice"])


def test_missing_top_fails(tmp_path):
    with pytest.raises(DeviceError, match="no cell capwake"):
        devices.mim_areas(cells(tmp_path))


# ----------------------------------------------------------------------------
# The macro as built
# ----------------------------------------------------------------------------

def macro():
    return devices.read_cells(devices.macro_netlists())


def test_macro_gates_are_rated():
    assert devices.short_gates(macro()) == []


def test_macro_mim_units():
    assert devices.oversized(macro()) == []


def test_macro_mim_budget():
    rows = devices.mim_areas(macro())
    assert sum(row[2] for row in rows) <= devices.MIM_BUDGET
