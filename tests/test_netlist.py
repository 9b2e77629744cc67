# ----------------------------------------------------------------------------
# test_netlist.py    Merged-finger extraction of the core
# ----------------------------------------------------------------------------

import pytest

from capwake import netlist
from capwake.netlist import NetlistError


def finger(drain, source, ad, as_, m="1"):
    return (drain, "g", source, "avdd", "sg13_hv_pmos",
            ["l=1u", "w=5u", f"ad={ad}", f"as={as_}", "pd=1u", "ps=2u", f"m={m}"])


def test_fingers_in_either_orientation_merge_with_their_areas():
    # the second finger is drawn with drain and source swapped
    merged = netlist.merge_mos([finger("out", "tail", "1p", "3p"), finger("tail", "out", "3p", "1p")])
    assert len(merged) == 1
    drain, gate, source, bulk, model, parameters = merged[0]
    values = dict(parameter.split("=") for parameter in parameters)
    assert {drain, source} == {"out", "tail"}
    assert values["m"] == "2"
    # each merged finger keeps one finger's areas on the right terminals
    assert netlist.number(values["ad"]) + netlist.number(values["as"]) == pytest.approx(4e-12)
    assert netlist.number(values["ad" if drain == "out" else "as"]) == pytest.approx(1e-12)


def test_fingers_of_other_sizes_or_nets_stay_apart():
    wide = ("out", "g", "tail", "avdd", "sg13_hv_pmos", ["l=1u", "w=10u", "ad=1p", "as=1p", "m=1"])
    other_gate = ("out", "h", "tail", "avdd", "sg13_hv_pmos", ["l=1u", "w=5u", "ad=1p", "as=3p", "m=1"])
    assert len(netlist.merge_mos([finger("out", "tail", "1p", "3p"), wide, other_gate])) == 3


def test_number_reads_spice_suffixes_and_refuses_garble():
    assert netlist.number("2.5u") == pytest.approx(2.5e-6)
    assert netlist.number("4meg") == pytest.approx(4e6)
    with pytest.raises(NetlistError):
        netlist.number("two")


def test_one_layout_node_with_two_schematic_nets_fails():
    with pytest.raises(NetlistError, match="carries the nets"):
        netlist.schematic_name({"out1", "out2"}, ["out1", "out2"], {})


def test_a_port_missing_from_the_layout_fails(tmp_path):
    spice = tmp_path / "flat.spice"
    ext = tmp_path / "flat.ext"
    spice.write_text(".subckt core_flat a b\nX0 a g b b sg13_hv_nmos w=1u l=1u ad=0 as=0\n.ends\n")
    ext.write_text('node "a" 0 0 0 0\nnode "b" 0 0 0 0\nnode "g" 0 0 0 0\n')
    with pytest.raises(NetlistError, match="no node for port c"):
        netlist.build(spice, ext, "core", ["a", "b", "c"], {})
