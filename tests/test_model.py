# ----------------------------------------------------------------------------
# test_model.py    Known answers and bad inputs of the model
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from capwake import blocks, model
from capwake.bench import BenchError, compose, parse_value
from capwake.model import ModelError

VDD = 3.3


def ideal(**changes):
    """The design as drawn on paper: Rf, Cs and gain at their design values,
    references at vdd/2, no offset and an opamp with no error."""
    values = dict(
        vdd=VDD, rf1=120e3, rf2=120e3, cf1=60e-12, cf2=60e-12, cs=2.5e-12,
        r1n=400e3, r2n=200e3, r1p=400e3, r2p=200e3, c2n=16e-12, c_tap=2e-12, c_stray=2e-12,
        vcm=VDD / 2, vcmx=VDD / 2, vos1=0.0, vos2=0.0, vos_sub=0.0, gbw_hz=1e15,
        error_levels=(-1.5, 0.0, 1.5), error_volts=(0.0, 0.0, 0.0), onoise_v=20e-6)
    values.update(changes)
    return model.Parameters(**values)


# ----------------------------------------------------------------------------
# Settled output
# ----------------------------------------------------------------------------

def test_full_scale_is_0p99_v_above_vcm_at_5_pf():
    assert model.settled(5e-12, ideal()) - VDD / 2 == pytest.approx(0.99, abs=1e-4)
    assert model.settled(0.0, ideal()) - VDD / 2 == pytest.approx(-0.99, abs=1e-4)
    assert model.sensitivity(ideal()) * 1e-9 == pytest.approx(396.0, rel=1e-4)


def test_rf_and_cs_at_the_corner():
    slow = ideal(rf1=132e3, rf2=132e3, cs=2.75e-12)
    # 435.6 mV/pF with Cx - Cs = -0.25 pF at Cx = 2.5 pF
    assert model.settled(2.5e-12, slow) - VDD / 2 == pytest.approx(-0.1089, abs=1e-4)
    assert model.terms(5e-12, slow)["rf_spread"] == pytest.approx(0.099, abs=1e-4)


def test_vcmx_error_of_1_mv_costs_1p8_mv_at_5_pf():
    shift = model.settled(5e-12, ideal(vcmx=VDD / 2 + 1e-3)) - model.settled(5e-12, ideal())
    assert shift == pytest.approx(-1.8e-3, rel=1e-3)


def test_tia_offset_difference_and_its_sign():
    # 1 mV more on TIA1's virtual ground: half of it reaches out directly and
    # the packets of Cx + Cs + Cp = 7 pF add 2*f*Rf*7 pF = 3.36 times that
    shifted = ideal(vos1=1e-3)
    assert model.settled(2.5e-12, shifted) - VDD / 2 == pytest.approx(-0.5e-3 * 4.36, rel=1e-3)


def test_subtracter_offset_is_multiplied_by_its_noise_gain():
    assert model.settled(2.5e-12, ideal(vos_sub=1e-3)) - VDD / 2 == pytest.approx(1.5e-3, rel=1e-6)


def test_a_reference_leg_of_other_ratio_moves_the_gain_of_out2():
    # R2p halved: out2 reaches out through 1.5*100k/500k = 0.3 instead of 0.5
    slip = ideal(r2p=100e3)
    assert model.reference_gain(slip) == pytest.approx(0.3)
    assert model.settled(5e-12, slip) - VDD / 2 == pytest.approx(0.99 * 0.8, rel=1e-6)
    assert model.settled(2.5e-12, slip) - VDD / 2 == pytest.approx(0.0, abs=1e-9)


def test_finite_gain_shrinks_the_swing():
    # error of 1 mV per V of output, the same at both TIAs
    lossy = ideal(error_volts=(1.5e-3, 0.0, -1.5e-3))
    loss = model.settled(5e-12, ideal()) - model.settled(5e-12, lossy)
    assert loss == pytest.approx(0.99 * 1e-3 * (1 + 2 * 2e6 * 120e3 * 9.5e-12), rel=1e-3)


def test_tracking_raises_the_gain_by_two_csense_f_over_gbw_cf():
    tracking = ideal(gbw_hz=10e6)
    relative = (model.settled(5e-12, tracking) - VDD / 2) / 0.99 - 1
    c_sense = 5e-12 + 2.5e-12 + 2e-12
    expected = (1 + 2 * 2e6 * 120e3 * c_sense) / (120e3 * 60e-12 * 2 * math.pi * 10e6)
    assert relative == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Dynamics, ripple, noise and current
# ----------------------------------------------------------------------------

def test_step_response_through_two_poles():
    p = ideal()
    assert model.poles(p) == pytest.approx((7.2e-6, 3.2e-6))
    assert model.step_response(p, 0.0) == pytest.approx(1.0)
    # far out only the slower pole is left
    t = 60e-6
    assert model.step_response(p, t) == pytest.approx(7.2 / 4.0 * math.exp(-t / 7.2e-6), rel=1e-3)


def test_settling_from_precharge():
    p = ideal()
    time = model.settle_time(0.0, p) - model.release_time(p)
    left = 0.99 * model.step_response(p, time)
    assert left == pytest.approx(10e-3 - 0.5 * model.ripple(0.0, p), rel=2e-3)
    assert model.release_time(p) == pytest.approx(11e-6)


def test_ripple_follows_the_packet():
    p = ideal()
    assert model.ripple(2.5e-12, p) == pytest.approx(0.0, abs=1e-9)
    assert model.ripple(0.0, p) == pytest.approx(model.ripple(5e-12, p), rel=1e-9)
    # halving C2 lets about twice the ripple through
    assert model.ripple(0.0, ideal(c2n=8e-12)) / model.ripple(0.0, p) == pytest.approx(2.0, rel=0.15)


def test_record_settles_on_each_step():
    p = ideal(onoise_v=0.0)
    steps = np.repeat([0.0, 1e-12, 2e-12], 1000)
    out = model.record(p, steps, 1e-6)
    assert out[999] == pytest.approx(model.settled(0.0, p), abs=1e-9)
    assert out[1999] == pytest.approx(model.settled(1e-12, p), abs=1e-6)
    assert out[1000] < out[1100] < out[1999]


def test_noise_is_referred_through_the_sensitivity():
    assert model.input_noise_ff(ideal(onoise_v=39.6e-6)) == pytest.approx(0.1, rel=1e-3)


def test_average_current_at_one_percent_duty():
    # 1 us of sync asleep, 10 us of START, 89 us running, 9.9 ms asleep
    average = model.average_current(500.0, 600.0, 0.1)
    assert average == pytest.approx((500 * 10 + 600 * 89 + 0.1 * 9901) / 10000, rel=1e-9)
    with pytest.raises(ModelError):
        model.average_current(500.0, 600.0, 0.1, duty=0.005)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"rf1": float("nan")}, {"cs": -2.5e-12}, {"vcm": 5.0}, {"gbw_hz": 0.0},
    {"vos1": 0.5}, {"rf2": "120k"}, {"error_levels": (0.0, -1.0, 1.0)},
    {"error_volts": (0.0, float("nan"), 0.0)},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ModelError):
        ideal(**change)


def test_output_beyond_the_opamp_run_fails():
    with pytest.raises(ModelError):
        model.settled(5e-12, ideal(error_levels=(-0.5, 0.0, 0.5)))


def test_garbled_currents_fail():
    with pytest.raises(ModelError):
        model.average_current(float("nan"), 600.0, 0.1)


# ----------------------------------------------------------------------------
# Netlist reading and deck composition
# ----------------------------------------------------------------------------

NETLIST = """\
.subckt cell a b out vss
xr1 a mid vss rppd w=1u l=10u
xr2 mid b vss rppd w=1u l=10u
xr3 a b vss rppd w=1u l=20u
xcap mid vss cap_cmim w=10u l=10u
xm1 out b vss vss sg13_hv_nmos w=1u l=1u
xr4 b out vss rppd w=1u l=5u
xc1 a b cap_cmim w=20u l=20u
c9 a b 1.5f
.ends
"""


def test_resistor_chains_in_series_and_parallel():
    ports, bodies = blocks.subcircuits(NETLIST)
    devices = [found for found in map(blocks.two_terminal, bodies["cell"]) if found]
    chain = blocks.resistor_chain(devices, ports["cell"], "a", "b")
    assert sorted(fields[0] for fields in chain) == ["xr1", "xr2", "xr3"]
    assert [fields[0] for fields in blocks.capacitors_between(devices, "a", "b")] == ["xc1", "c9"]


def test_a_chain_through_a_transistor_net_fails():
    ports, bodies = blocks.subcircuits(NETLIST.replace("xr4 b out", "xr4 mid2 out")
                                       .replace("xm1 out b", "xm1 out mid2"))
    devices = [found for found in map(blocks.two_terminal, bodies["cell"]) if found]
    with pytest.raises(blocks.BlockError):
        blocks.resistor_chain(devices, ports["cell"], "a", "out", {"mid2"})


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "rf1.txt"
    path.write_text("v-sweep i_rf1\n0.0 1e-6\n0.1 nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path)
    with pytest.raises(blocks.BlockError):
        blocks.read_error(tmp_path / "missing.txt")


def test_compose_drops_listed_cells_and_fails_on_a_missing_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    own = tmp_path / "cell.spice"
    own.write_text(NETLIST)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {own}\nx1 1 2 3 0 cell\n.end\n")
    text = compose(deck, tmp_path / "header.spice", netlist)
    assert text.startswith("* title\n.include ") and ".subckt" not in text
    deck.write_text(f"* title\n.include {tmp_path / 'none.spice'}\n.end\n")
    with pytest.raises(BenchError):
        compose(deck, tmp_path / "header.spice", netlist)


def test_values_with_suffixes():
    assert parse_value("2p") == pytest.approx(2e-12)
    assert parse_value("1.5e-15") == pytest.approx(1.5e-15)
    assert parse_value("3meg") == pytest.approx(3e6)
    with pytest.raises(BenchError):
        parse_value("two")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_sine_lags_by_both_poles():
    from capwake import records
    _, _, _, figures = records.sine(ideal(onoise_v=0.0))
    assert figures["sine_lag_deg"] == pytest.approx(math.degrees(2 * math.pi * 1e3 * 10.4e-6), rel=0.02)
    assert figures["sine_amplitude_mv"] == pytest.approx(990.0, rel=2e-3)
    assert figures["sine_harmonics_db"] < -80


def test_steps_give_the_sensitivity():
    from capwake import records
    _, _, _, figures = records.steps(ideal(onoise_v=0.0))
    assert figures["steps_sensitivity_mv_pf"] == pytest.approx(396.0, rel=1e-4)
    assert figures["steps_linearity_pct"] == pytest.approx(0.0, abs=1e-6)


def test_garbled_parameter_files_fail(tmp_path):
    from capwake import records
    path = tmp_path / "parameters.json"
    with pytest.raises(ModelError):
        records.load_parameters(path)
    path.write_text("{\"vdd\": 3.3,")
    with pytest.raises(ModelError):
        records.load_parameters(path)
    values = dataclasses.asdict(ideal())
    values["volume"] = 1.0
    path.write_text(__import__("json").dumps(values))
    with pytest.raises(ModelError):
        records.load_parameters(path)
    del values["volume"], values["cs"]
    path.write_text(__import__("json").dumps(values))
    with pytest.raises(ModelError):
        records.load_parameters(path)


def test_sequencer_timing_is_the_rtl_s():
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv").read_text()
    found = dict(re.findall(r"parameter\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)", text))
    assert int(found["START_CYCLES"]) == model.START_CYCLES
    assert int(found["READY_CYCLE"]) == model.READY_CYCLE
    # two flops of the wake synchroniser ahead of the state register
    assert text.count("wake_sync <= wake_meta;") == 1 and model.SYNC_CYCLES == 2
