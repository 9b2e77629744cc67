# ----------------------------------------------------------------------------
# test_stress.py    Known answers for device voltages and junctions
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from capwake import stress
from capwake.stress import StressError


def write_raw(path, columns, flags="real", cut=0):
    names = list(columns)
    points = len(columns["time"])
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.endswith("#branch") else "voltage"
        label = name if kind != "voltage" else f"v({name})"
        lines.append(f"\t{number}\t{label}\t{kind}")
    table = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table[:len(table) - cut])


DECK = """* test deck
.subckt inverter in out avdd vss
xn out in vss vss sg13_hv_nmos w=1u l=0.6u
xp out in avdd avdd sg13_hv_pmos w=2u l=0.5u
xc out vss cparasitic c=1f
.ends
.subckt pair a b avdd vss
x1 a mid avdd vss inverter
x2 mid b avdd vss inverter
.ends
vdd avdd 0 3.3
xtop in out avdd 0 pair
.control
xbogus not a device
.endc
.end
"""


def deck(tmp_path, text=DECK):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def test_flatten_names_nodes_as_ngspice_does(tmp_path):
    devices = stress.flatten(stress.read_deck(deck(tmp_path)))
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp"]
    assert by_name["xtop.x1.xn"] == stress.Device("xtop.x1.xn", "n", "xtop.mid", "in", "0", "0")
    assert by_name["xtop.x2.xp"] == stress.Device("xtop.x2.xp", "p", "out", "xtop.mid", "avdd", "avdd")


def test_flatten_follows_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(DECK.split("\nvdd avdd")[0])
    path = deck(tmp_path, "* top\n.include cells.spice\nxtop in out avdd 0 pair\n.end\n")
    assert len(stress.flatten(stress.read_deck(path))) == 4


def test_unknown_subcircuit_fails(tmp_path):
    path = deck(tmp_path, DECK.replace("xtop in out avdd 0 pair", "xtop in out avdd 0 pear"))
    with pytest.raises(StressError, match="no subcircuit pear"):
        stress.flatten(stress.read_deck(path))


def test_port_count_mismatch_fails(tmp_path):
    path = deck(tmp_path, DECK.replace("xtop in out avdd 0 pair", "xtop in out avdd pair"))
    with pytest.raises(StressError, match="ports"):
        stress.flatten(stress.read_deck(path))


def test_deck_without_mos_fails(tmp_path):
    with pytest.raises(StressError, match="no MOS"):
        stress.flatten(stress.read_deck(deck(tmp_path, "* empty\nr1 a 0 1k\n.end\n")))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(StressError, match="no netlist"):
        stress.read_deck(tmp_path / "run.sp")


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "in": 2 * time, "vdd#branch": time, "xtop.mid": 3 * time})
    voltages = stress.read_raw(tmp_path / "a.raw")
    assert sorted(voltages) == ["in", "time", "xtop.mid"]
    assert np.allclose(voltages["xtop.mid"], 3 * time)


def test_raw_cut_short_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "in": time}, cut=8)
    with pytest.raises(StressError, match="cut short"):
        stress.read_raw(tmp_path / "a.raw")


def test_raw_complex_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "in": time}, flags="complex")
    with pytest.raises(StressError, match="no real analysis"):
        stress.read_raw(tmp_path / "a.raw")


def test_raw_garbled_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: * test\nNo. Variables: two\n")
    with pytest.raises(StressError):
        stress.read_raw(tmp_path / "a.raw")


def test_raw_missing_fails(tmp_path):
    with pytest.raises(StressError, match="no raw file"):
        stress.read_raw(tmp_path / "a.raw")


# ----------------------------------------------------------------------------
# Stresses
# ----------------------------------------------------------------------------

NMOS = stress.Device("mn", "n", "d", "g", "s", "b")
PMOS = stress.Device("mp", "p", "d2", "g2", "s2", "b2")


def voltages(**nodes):
    time = np.linspace(0, 1e-6, 5)
    result = {"time": time}
    for name, value in nodes.items():
        result[name] = np.broadcast_to(np.asarray(value, dtype=float), time.shape).copy()
    return result


def test_gate_overshoot_is_found():
    # gate 0.4 V above a 3.6 V rail at the third point, source and bulk at 0
    wave = voltages(d=[3.6, 3.6, 0.2, 0, 0], g=[0, 3.6, 4.0, 3.6, 0], s=0, b=0)
    worst = stress.stresses([NMOS], wave)
    assert worst["vgs"][0] == pytest.approx(4.0)
    assert worst["vgs"][2] == pytest.approx(0.5e-6)
    assert worst["vgd"][0] == pytest.approx(3.8)
    assert worst["vds"][0] == pytest.approx(3.6)
    assert worst["vgb"][0] == pytest.approx(4.0)


def test_worst_device_in_both_orders():
    wave = voltages(d=0, g=3.0, s=0, b=0, d2=0, g2=0, s2=3.5, b2=3.5)
    for order in ([NMOS, PMOS], [PMOS, NMOS]):
        worst = stress.stresses(order, wave)
        assert worst["vgs"][:2] == (pytest.approx(3.5), "mp")
        assert worst["vds"][:2] == (pytest.approx(3.5), "mp")


def test_junction_signs():
    # NMOS drain 0.5 V below its bulk is forward; a PMOS drain 0.94 V above its well
    forward_n = voltages(d=-0.5, g=0, s=0, b=0)
    assert stress.stresses([NMOS], forward_n)["junction"][0] == pytest.approx(0.5)
    forward_p = voltages(d2=0.94, g2=0, s2=0, b2=0)
    assert stress.stresses([PMOS], forward_p)["junction"][0] == pytest.approx(0.94)
    # reverse bias of both gives a negative figure, not zero
    reverse = voltages(d=1.0, g=0, s=0.5, b=0, d2=1.0, g2=0, s2=2.0, b2=3.3)
    assert stress.stresses([NMOS, PMOS], reverse)["junction"][0] == pytest.approx(-0.5)


def test_well_below_substrate_is_forward():
    wave = voltages(d2=-0.4, g2=0, s2=-0.4, b2=-0.4)
    assert stress.stresses([PMOS], wave)["junction"][0] == pytest.approx(0.4)


def test_ground_needs_no_column():
    device = stress.Device("mg", "n", "d", "g", "0", "gnd")
    assert stress.stresses([device], voltages(d=1.0, g=2.0))["vgs"][0] == pytest.approx(2.0)


def test_missing_node_fails():
    with pytest.raises(StressError, match="node b"):
        stress.stresses([NMOS], voltages(d=0, g=0, s=0))


def test_main_prints_figures(tmp_path, capsys):
    path = deck(tmp_path)
    time = np.linspace(0, 1e-6, 5)
    ramp = 3.3 * time / 1e-6
    write_raw(tmp_path / "bench.raw", {"time": time, "avdd": 3.3 + 0 * time, "in": ramp,
                                       "xtop.mid": 3.3 - ramp, "out": ramp})
    assert stress.main(["bench", "--dir", str(path.parent)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vgs_max_v"]) == pytest.approx(3.3)
    assert float(printed["junction_v"]) == pytest.approx(0.0)
    assert float(printed["rail_excess_v"]) == pytest.approx(0.0)
    assert printed["devices"] == "4"


def test_main_fails_without_raw(tmp_path):
    deck(tmp_path)
    assert stress.main(["bench", "--dir", str(tmp_path)]) == 1


def test_excursions_above_and_below():
    wave = voltages(avdd=3.3, d=[3.3, 3.7, 3.3, 3.3, 3.3], g=[0, 0, -0.25, 0, 0], s=0, b=0)
    found = stress.excursions([NMOS], wave, "avdd")
    assert found[0][:2] == (pytest.approx(0.4), "d")
    assert found[0][2] == pytest.approx(0.25e-6)
    assert found[1][:2] == (pytest.approx(0.25), "g")


def test_excursions_need_the_rail():
    with pytest.raises(StressError, match="node avdd"):
        stress.excursions([NMOS], voltages(d=0, g=0, s=0, b=0), "avdd")
