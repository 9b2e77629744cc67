# ----------------------------------------------------------------------------
# model.py    Error and noise model of the capwake readout
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

# design values, against which the corner terms are written
RF_DESIGN    = 120e3
CS_DESIGN    = 2.5e-12
GAIN_DESIGN  = 0.5
CLOCK_HZ     = 2e6

# sequencer timing, in clock cycles from the rise of wake
SYNC_CYCLES  = 2
START_CYCLES = 20
READY_CYCLE  = 160

SETTLE_BAND  = 10e-3
NOISE_BAND   = 1e3


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """Everything the model needs at one corner, from the block runs."""
    vdd:       float
    rf1:       float
    rf2:       float
    cf1:       float
    cf2:       float
    cs:        float
    r1n:       float
    r2n:       float
    r1p:       float
    r2p:       float
    c2n:       float
    c_tap:     float
    c_stray:   float
    vcm:       float
    vcmx:      float
    vos1:      float
    vos2:      float
    vos_sub:   float
    gbw_hz:    float
    error_levels: tuple = field(repr=False)
    error_volts:  tuple = field(repr=False)
    onoise_v:  float = 0.0
    clock_hz:  float = CLOCK_HZ

    def __post_init__(self):
        for name in ("vdd", "rf1", "rf2", "cf1", "cf2", "cs", "r1n", "r2n", "r1p", "r2p",
                     "c2n", "gbw_hz", "clock_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"parameter {name} must be a positive number, not {value!r}")
        for name in ("c_tap", "c_stray", "onoise_v"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"parameter {name} must be zero or positive, not {value!r}")
        for name in ("vcm", "vcmx"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and 0 < value < self.vdd):
                raise ModelError(f"parameter {name} must lie between the rails, not {value!r}")
        for name in ("vos1", "vos2", "vos_sub"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and abs(value) < 0.1):
                raise ModelError(f"offset {name} must be a number under 100 mV, not {value!r}")
        levels = np.asarray(self.error_levels, dtype=float)
        volts = np.asarray(self.error_volts, dtype=float)
        if levels.ndim != 1 or levels.size < 3 or levels.shape != volts.shape \
                or not np.all(np.isfinite(volts)) or not np.all(np.diff(levels) > 0):
            raise ModelError("the opamp error curve needs three or more rising levels")


# ----------------------------------------------------------------------------
# Settled output
# ----------------------------------------------------------------------------

def gain(p):
    return p.r2n / p.r1n


def reference_gain(p):
    """Gain from out2 through the divider R1p, R2p of the reference leg."""
    return p.r2p / (p.r1p + p.r2p) * (1 + gain(p))


def tia_error(p, level):
    """Virtual-ground error of a TIA opamp at an output level from vcm,
    without its offset, which the held run gives for each TIA."""
    levels, volts = np.asarray(p.error_levels), np.asarray(p.error_volts)
    if not levels[0] <= level <= levels[-1]:
        raise ModelError(f"a TIA output {level:+.3f} V from vcm lies outside the opamp run")
    return float(np.interp(level, levels, volts) - np.interp(0.0, levels, volts))


def terms(cx, p):
    """Each term of out - vcm at a settled Cx, in volts."""
    f, vdd, g = p.clock_hz, p.vdd, gain(p)
    rf = 0.5 * (p.rf1 + p.rf2)
    cf = 0.5 * (p.cf1 + p.cf2)
    c_sense = cx + p.cs + p.c_stray
    sense_gain = 1 + 2 * f * rf * c_sense

    swing = g * rf * f * vdd * (cx - p.cs)
    out1 = -0.5 * swing / g
    out2 = +0.5 * swing / g

    return {
        "ideal":       GAIN_DESIGN * RF_DESIGN * f * vdd * (cx - CS_DESIGN),
        "rf_spread":   (g * rf - GAIN_DESIGN * RF_DESIGN) * f * vdd * (cx - CS_DESIGN),
        "cs_corner":   -g * rf * f * vdd * (p.cs - CS_DESIGN),
        "vcmx_error":  -g * 2 * rf * f * (cx + p.cs) * (p.vcmx - vdd / 2),
        "tia_offset":  -g * (p.vos1 - p.vos2) * sense_gain,
        "finite_gain": -g * (tia_error(p, out1) - tia_error(p, out2)) * sense_gain,
        "tracking":    swing * sense_gain / (rf * cf * 2 * math.pi * p.gbw_hz),
        "legs":        (reference_gain(p) - g) * out2,
        "subtractor":  (1 + g) * p.vos_sub,
    }


def settled(cx, p):
    """Settled output in volts."""
    return p.vcm + sum(terms(cx, p).values())


def sensitivity(p):
    """End-point slope over 0 to 5 pF, in V/F."""
    return (settled(5e-12, p) - settled(0.0, p)) / 5e-12


# ----------------------------------------------------------------------------
# Ripple, settling and noise
# ----------------------------------------------------------------------------

def subtracter_response(p, frequency):
    """out over out2 - out1 through the T-network R1 and the R2 || C2 pole."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    half = 0.5 * p.r1n
    feedback = p.r2n / (1 + s * p.r2n * p.c2n)
    transfer = 2 * half + half * half * s * p.c_tap
    return feedback / transfer


def ripple(cx, p, harmonics=40):
    """Peak-to-peak ripple of out: each half-period one TIA takes a packet, so
    out2 - out1 is a sawtooth at twice the clock, stepped by Q/Cf."""
    packet = abs(cx * (p.vdd - p.vcmx) - p.cs * p.vcmx)
    step = packet / (0.5 * (p.cf1 + p.cf2))
    rate = 2 * p.clock_hz
    phase = np.linspace(0, 1, 400, endpoint=False)
    wave = np.zeros_like(phase)
    for n in range(1, harmonics + 1):
        response = subtracter_response(p, n * rate)
        wave += step / (math.pi * n) * abs(response) * np.sin(2 * math.pi * n * phase + np.angle(response))
    return float(np.ptp(wave))


def poles(p):
    """Time constants of the TIA average and of the subtracter."""
    return 0.5 * (p.rf1 * p.cf1 + p.rf2 * p.cf2), p.r2n * p.c2n


def release_time(p):
    """Time from the rise of wake to the end of precharge."""
    return (SYNC_CYCLES + START_CYCLES) / p.clock_hz


def step_response(p, time):
    """Fraction of a step still to come, t after the step, through both poles."""
    tau1, tau2 = poles(p)
    time = np.asarray(time, dtype=float)
    if abs(tau1 - tau2) < 1e-3 * tau1:
        return (1 + time / tau1) * np.exp(-time / tau1)
    return (tau1 * np.exp(-time / tau1) - tau2 * np.exp(-time / tau2)) / (tau1 - tau2)


def settle_time(cx, p):
    """Time from the rise of wake until out stays within 10 mV of its final
    value, from the precharged start at vcm, with half the ripple added."""
    distance = abs(settled(cx, p) - p.vcm)
    band = SETTLE_BAND - 0.5 * ripple(cx, p)
    if band <= 0:
        raise ModelError("the ripple alone leaves out outside its settling band")
    if distance <= band:
        return release_time(p)
    tau1, _ = poles(p)
    time = np.linspace(0, 40 * tau1, 40001)
    outside = np.flatnonzero(distance * step_response(p, time) > band)
    return release_time(p) + float(time[outside[-1] + 1])


def input_noise_ff(p):
    """The .noise estimate of the held run, referred to the input."""
    return p.onoise_v / sensitivity(p) * 1e15


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(p, capacitance, step, seed=1):
    """out for Cx samples taken every step seconds, through both poles, from
    the settled value of the first sample. The .noise density of the 1 kHz
    band is taken as white and enters ahead of the poles."""
    capacitance = np.asarray(capacitance, dtype=float)
    grid = np.linspace(capacitance.min(), capacitance.max(), 101)
    target = np.interp(capacitance, grid, [settled(cx, p) for cx in grid])
    density = p.onoise_v / math.sqrt(NOISE_BAND)
    target = target + np.random.default_rng(seed).normal(0.0, density * math.sqrt(0.5 / step), target.size)

    tau1, tau2 = poles(p)
    decay1, decay2 = math.exp(-step / tau1), math.exp(-step / tau2)
    average = np.empty_like(target)
    out = np.empty_like(target)
    average[0] = out[0] = settled(capacitance[0], p)
    # each pole is driven by the mean of its input over the step
    for k in range(1, target.size):
        drive = 0.5 * (target[k - 1] + target[k])
        average[k] = drive + (average[k - 1] - drive) * decay1
        drive = 0.5 * (average[k - 1] + average[k])
        out[k] = drive + (out[k - 1] - drive) * decay2
    return out


# ----------------------------------------------------------------------------
# Duty-cycled current
# ----------------------------------------------------------------------------

def average_current(start, running, sleeping, clock_hz=CLOCK_HZ, period=10e-3, duty=0.01):
    """Mean avdd current over one period: the synchroniser in sleep, START
    with the clock stopped, then running until the duty cycle ends."""
    for name, value in (("start", start), ("running", running), ("sleeping", sleeping)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ModelError(f"current {name} must be zero or positive, not {value!r}")
    awake = duty * period
    sync, start_time = SYNC_CYCLES / clock_hz, START_CYCLES / clock_hz
    if awake < (READY_CYCLE + 1) / clock_hz:
        raise ModelError(f"a duty cycle of {duty:g} ends before ready")
    charge = start * start_time + running * (awake - sync - start_time) + sleeping * (period - awake + sync)
    return charge / period
