# ----------------------------------------------------------------------------
# test_measure.py    Known answers for the bench measures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from capwake import measure
from capwake.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def exponential_wake(vsense, vdd=3.3, tau=5e-6, ripple=2e-3, exc_shift=4e-3, sense_shift=-9e-3):
    """out settles from vdd/2 at 12 us to 0.3*vdd*vsense above it, then takes each stray as a step."""
    time = np.linspace(0, 180e-6, 36001)
    step = 0.3 * vdd * vsense
    rise = np.where(time > 12e-6, 1 - np.exp(-(time - 12e-6) / tau), 0.0)
    strays = np.where(time > 95e-6, exc_shift, 0.0)
    strays = np.where(time > 135e-6, sense_shift, strays)
    saw = ripple * (np.mod(time, 250e-9) / 250e-9 - 0.5)
    ready = np.where(time > 82.25e-6, 1.2, 0.0)
    ones = np.ones_like(time)
    return {"time": time, "out": vdd / 2 + step * rise + strays + saw, "ready": ready, "iavdd": -0.6e-3 * ones,
            "vdd": vdd * ones, "vddl": 1.2 * ones, "vsense": vsense * ones, "twake": 1e-6 * ones,
            "tavg": 2e-6 * ones, "tfit": 3e-6 * ones, "tau": 8.9e-6 * ones,
            "tbase": 95e-6 * ones, "texc": 135e-6 * ones, "tsense": 180e-6 * ones}


# ----------------------------------------------------------------------------
# Basic measures
# ----------------------------------------------------------------------------

def test_window_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    values = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    mean, low, high = measure.window(time, values, 0.0, 3.0)
    assert mean == pytest.approx(1.0 / 3.0)
    assert (low, high) == (0.0, 10.0)


def test_first_rise_interpolates_and_ignores_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert measure.first_rise(time, values, 0.5) == pytest.approx(2.5)


def test_first_rise_missing_fails():
    with pytest.raises(MeasureError):
        measure.first_rise(np.arange(4.0), np.zeros(4), 0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    tau = 2e-6
    time = np.linspace(0, 40e-6, 40001)
    values = sign * (1 - np.exp(-time / tau))
    expected = tau * np.log(1 / 0.01)
    assert measure.settle_time(time, values, sign * 1.0, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settle_time_sees_late_overshoot():
    time = np.linspace(0, 10, 1001)
    values = np.where((time > 6) & (time < 7), 1.05, 1.0)
    assert measure.settle_time(time, values, 1.0, 0.01) == pytest.approx(7.0, abs=0.02)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 0.0, 0.01)


def tail(final, amplitude, tau=7e-6, stop=60e-6, ripple=0.0):
    """out settling to final as one exponential, amplitude left at stop, with a 1 us sawtooth."""
    time = np.linspace(0, stop, int(round(stop / 5e-9)) + 1)
    saw = ripple * (np.mod(time, 1e-6) / 1e-6 - 0.5)
    return time, final + amplitude * np.exp(-(time - stop) / tau) + saw


@pytest.mark.parametrize("amplitude", [8e-3, -8e-3])
def test_settled_extrapolates_the_tail(amplitude):
    time, out = tail(1.234, amplitude, ripple=2e-3)
    final, tau, left = measure.settled(time, out, 60e-6, 3e-6, 8.9e-6)
    # the sampled sawtooth leaves 5 uV in each average
    assert final == pytest.approx(1.234, abs=10e-6)
    assert tau == pytest.approx(7e-6, rel=1e-3)
    assert left == pytest.approx(amplitude, rel=1e-3)


def test_settled_fits_a_small_shift_with_a_given_tau():
    # 30 uV of tail under 5 uV of simulator noise: its own steps give no tau
    time, out = tail(0.5, 30e-6)
    final, tau, _ = measure.settled(time, out + 5e-6 * np.sin(time / 0.7e-6), 60e-6, 3e-6, 8.9e-6, tau=7e-6)
    assert tau == 7e-6
    assert final == pytest.approx(0.5, abs=5e-6)


def test_settled_refuses_a_tail_that_is_not_yet_one_exponential():
    # a 2 us pole still 15 mV strong beside the slow one
    time, out = tail(1.0, 5e-3)
    out = out + 15e-3 * np.exp(-(time - 60e-6) / 2e-6)
    with pytest.raises(MeasureError, match="not yet"):
        measure.settled(time, out, 60e-6, 3e-6, 8.9e-6)


def test_settled_refuses_a_tail_still_moving_too_much():
    time, out = tail(1.0, 150e-3)
    with pytest.raises(MeasureError, match="still"):
        measure.settled(time, out, 60e-6, 3e-6, 8.9e-6)


@pytest.mark.parametrize("shape", ["ramp", "overshoot"])
def test_settled_refuses_a_tail_that_does_not_decay(shape):
    time = np.linspace(0, 60e-6, 12001)
    if shape == "ramp":
        out = 1.0 + 100.0 * (time - 60e-6)
    else:
        out = 1.0 + 5e-3 * np.sin(2 * np.pi * (time - 50e-6) / 12e-6)
    with pytest.raises(MeasureError, match="not a decaying"):
        measure.settled(time, out, 60e-6, 3e-6, 8.9e-6)


def test_settled_window_before_the_run_fails():
    time, out = tail(1.0, 1e-3, stop=8e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.settled(time, out, 8e-6, 3e-6, 8.9e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_endpoint_error_picks_the_worst_in_either_order(order):
    levels = [0, 1, 2, 3, 4]
    bows = [0, 0.002, -0.005, 0.001, 0][::order]
    outputs = [0.4 * level + bow for level, bow in zip(levels, bows)]
    error, slope = measure.endpoint_error(levels, outputs)
    assert error == pytest.approx(0.005)
    assert slope == pytest.approx(0.4)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vsense", [1, -1])
def test_wake_known_answer(tmp_path, vsense):
    columns = exponential_wake(vsense)
    write(tmp_path / "wake.dat", columns)
    figures = measure.wake(measure.load(tmp_path / "wake.dat"))
    step = 0.99
    # band of 10 mV less half the 2 mV sawtooth, to within one sawtooth period
    expected_settle = 11e-6 + 5e-6 * np.log(step / 9e-3)
    assert figures["fs_ratio"] == pytest.approx(0.3, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(expected_settle * 1e6, abs=0.3)
    assert figures["ripple_mvpp"] == pytest.approx(2.0, abs=0.05)
    assert figures["ready_us"] == pytest.approx(81.25, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(81.25 - expected_settle * 1e6, abs=0.3)
    assert figures["power_mw"] == pytest.approx(1.98)
    assert figures["exc_shift_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["sense_shift_mv"] == pytest.approx(-9.0, abs=0.05)


def test_wake_reads_a_tail_still_moving(tmp_path):
    # 3.6 mV of tail left at tbase, which would add 1.2 mV to a plain ripple reading
    columns = exponential_wake(1)
    columns["tbase"] = 40e-6 * np.ones_like(columns["time"])
    write(tmp_path / "wake.dat", columns)
    figures = measure.wake(measure.load(tmp_path / "wake.dat"))
    assert figures["fs_ratio"] == pytest.approx(0.3, abs=1e-5)
    assert figures["ripple_mvpp"] == pytest.approx(2.0, abs=0.05)
    assert figures["settle_us"] == pytest.approx((11e-6 + 5e-6 * np.log(0.99 / 9e-3)) * 1e6, abs=0.3)


def test_wake_settling_from_the_tail_when_the_window_ends_early(tmp_path):
    # 12 mV of tail left at tbase: out is still outside the 10 mV band there
    columns = exponential_wake(1)
    columns["tbase"] = 33e-6 * np.ones_like(columns["time"])
    write(tmp_path / "wake.dat", columns)
    figures = measure.wake(measure.load(tmp_path / "wake.dat"))
    assert figures["settle_us"] == pytest.approx((11e-6 + 5e-6 * np.log(0.99 / 9e-3)) * 1e6, abs=0.3)
    assert figures["fs_ratio"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("shifts", [(4e-3, -9e-3), (-9e-3, 4e-3)])
def test_wake_keeps_the_strays_apart(tmp_path, shifts):
    columns = exponential_wake(1, exc_shift=shifts[0], sense_shift=shifts[1])
    write(tmp_path / "wake.dat", columns)
    figures = measure.wake(measure.load(tmp_path / "wake.dat"))
    assert figures["exc_shift_mv"] == pytest.approx(shifts[0] * 1e3, abs=0.05)
    assert figures["sense_shift_mv"] == pytest.approx(shifts[1] * 1e3, abs=0.05)


def test_wake_settling_ignores_the_strays(tmp_path):
    quiet = exponential_wake(1)
    loud = exponential_wake(1, exc_shift=30e-3, sense_shift=-40e-3)
    for name, columns in (("quiet", quiet), ("loud", loud)):
        (tmp_path / name).mkdir()
        write(tmp_path / name / "wake.dat", columns)
    settle = [measure.wake(measure.load(tmp_path / name / "wake.dat"))["settle_us"] for name in ("quiet", "loud")]
    assert settle[1] == pytest.approx(settle[0], abs=1e-6)


def test_wake_sign_of_fs_ratio_follows_out(tmp_path):
    columns = exponential_wake(1)
    columns["out"] = 3.3 - columns["out"]
    write(tmp_path / "wake.dat", columns)
    assert measure.wake(measure.load(tmp_path / "wake.dat"))["fs_ratio"] == pytest.approx(-0.3, abs=1e-4)


def test_wake_windows_out_of_order_fail(tmp_path):
    columns = exponential_wake(1)
    columns["texc"], columns["tsense"] = columns["tsense"].copy(), columns["texc"].copy()
    write(tmp_path / "wake.dat", columns)
    with pytest.raises(MeasureError, match="out of order"):
        measure.wake(measure.load(tmp_path / "wake.dat"))


def transfer_run(order, tau=6e-6):
    """out steps through the levels in the given order of Cx, settling with tau, each held 30 us."""
    time = np.linspace(0, 170e-6, 34001)
    stops = [50e-6, 80e-6, 110e-6, 140e-6, 170e-6]
    level = {0.0: 1.65 - 0.99, 1.25: 1.65 - 0.495 + 0.004, 2.5: 1.65, 3.75: 1.65 + 0.495 - 0.001, 5.0: 1.65 + 0.99}
    out = np.full_like(time, 1.65)
    for start, cx in zip([0.0] + stops[:-1], order):
        after = time > start
        out[after] = level[cx] + (out[after][0] - level[cx]) * np.exp(-(time[after] - start) / tau)
    ones = np.ones_like(time)
    columns = {"time": time, "out": out, "tfit": 3e-6 * ones, "tau": 8.9e-6 * ones}
    columns.update({f"stop{k + 1}": stop * ones for k, stop in enumerate(stops)})
    columns.update({f"cx{k + 1}": cx * ones for k, cx in enumerate(order)})
    return columns


@pytest.mark.parametrize("order", [(0.0, 1.25, 2.5, 3.75, 5.0), (2.5, 1.25, 0.0, 3.75, 5.0)])
def test_transfer_known_answer(tmp_path, order):
    write(tmp_path / "transfer.dat", transfer_run(order))
    figures = measure.transfer(measure.load(tmp_path / "transfer.dat"))
    assert figures["sensitivity_mv_pf"] == pytest.approx(396.0, abs=0.01)
    assert figures["linearity_pct"] == pytest.approx(0.4 / 1.98 * 100 / 100, rel=1e-3)
    assert figures["out_cx2p5"] == pytest.approx(1.65, abs=10e-6)
    assert figures["out_cx0"] == pytest.approx(1.65 - 0.99, abs=10e-6)


def test_transfer_with_a_missing_level_fails(tmp_path):
    columns = transfer_run((2.5, 1.25, 0.0, 3.75, 5.0))
    columns["cx4"] = 2.5 * np.ones_like(columns["time"])
    write(tmp_path / "transfer.dat", columns)
    with pytest.raises(MeasureError, match="steps Cx"):
        measure.transfer(measure.load(tmp_path / "transfer.dat"))


def test_baseline_offset_and_stray_shift(tmp_path):
    # offset and shift each settle with Rf·Cf at tt and end 3 tau into their
    # windows, 5% of each still to come
    tau = 7.2e-6
    time = np.linspace(0, 56.2e-6, 11241)
    start, base_end, stray_end = 13e-6, 34.6e-6, 56.2e-6
    out = 1.65 - 12e-3 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    out = out + 24e-3 * (1 - np.exp(-np.clip(time - base_end, 0, None) / tau))
    ones = np.ones_like(time)
    write(tmp_path / "baseline.dat", {"time": time, "out": out, "vdd": 3.3 * ones, "tfit": 3e-6 * ones,
                                      "tau": tau * ones, "stop_base": base_end * ones, "stop_stray": stray_end * ones})
    figures = measure.baseline(measure.load(tmp_path / "baseline.dat"))
    assert figures["offset_mv"] == pytest.approx(-12.0, abs=0.01)
    assert figures["sense_shift_mv"] == pytest.approx(24.0, abs=0.01)


def test_sleep_current_sign(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    ones = np.ones_like(time)
    write(tmp_path / "sleep.dat", {"time": time, "iavdd": -0.4e-6 * ones, "idvdd": -2e-9 * ones, "tavg": 10e-6 * ones})
    figures = measure.sleep(measure.load(tmp_path / "sleep.dat"))
    assert figures["current_ua"] == pytest.approx(0.4)
    assert figures["logic_na"] == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.load(CASES / "garbled_wake.dat")


@pytest.mark.parametrize("name", ["ready", "tfit"])
def test_missing_column_fails(tmp_path, name):
    columns = exponential_wake(1)
    del columns[name]
    write(tmp_path / "wake.dat", columns)
    with pytest.raises(MeasureError, match=f"no column {name}"):
        measure.wake(measure.load(tmp_path / "wake.dat"))


def test_truncated_run_fails(tmp_path):
    columns = {name: values[:1000] for name, values in exponential_wake(1).items()}
    write(tmp_path / "wake.dat", columns)
    with pytest.raises(MeasureError):
        measure.wake(measure.load(tmp_path / "wake.dat"))
