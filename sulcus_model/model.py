"""Loop with the errors and noise of its blocks"""

import math
import numbers
from dataclasses import dataclass, fields, replace
from typing import NamedTuple

import numpy as np
from scipy.linalg import expm

from sulcus_model.sweep import (FLOOR_LEVELS, PEAK_LEVELS, RECORD, TONES_IN_BAND, averaged_sndr,
                                dynamic_range_from_sweep, sine_rows)

FULL_SCALE = 0.4
STATES = ("x1", "e1", "x2", "e2", "y")
X1, E1, X2, E2, Y = range(len(STATES))

# Near-ideal OTAs leave a leak and an excess delay of about 1e-9 of a clock.
IDEAL_OTA_GAIN = 1e9
IDEAL_UNITY_CLOCKS = 1e8

# independent random streams, so switching one term on leaves the others unchanged
WHITE, FLICKER, JITTER_START, JITTER_END = range(4)

POSITIVE = ("fs_hz", "k1", "k2", "tau_s", "dac_gain", "tau_d", "ota1_unity_hz", "ota2_unity_hz")
NON_NEGATIVE = ("kg", "w1", "w2", "noise_white_v2hz", "noise_corner_hz", "comp_delay_s",
                "jitter_s", "c_vg1", "c_vg2")


@dataclass(frozen=True)
class Blocks:
    fs_hz: float
    k1: float
    k2: float
    kg: float
    w1: float
    w2: float
    tau_s: float
    dac_gain: float
    tau_d: float
    pulse_start: float
    ota1_gain: float
    ota1_unity_hz: float
    ota2_gain: float
    ota2_unity_hz: float
    noise_white_v2hz: float
    noise_corner_hz: float
    comp_offset_v: float
    comp_delay_s: float
    jitter_s: float
    seed: int
    dac_tail: float = 0.0
    c_vg1: float = 0.0
    c_vg2: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise TypeError(f"{field.name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} = {value} is not finite")
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} must be positive")
        for name in NON_NEGATIVE:
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} must not be negative")
        for name in ("ota1_gain", "ota2_gain"):
            if getattr(self, name) <= 1:
                raise ValueError(f"{name} = {getattr(self, name)} must exceed 1")
        if self.w1 + self.w2 <= 0:
            raise ValueError("summing weights w1 and w2 are both zero")
        if not 0 <= self.pulse_start < 1:
            raise ValueError(f"pulse_start = {self.pulse_start} lies outside 0..1")
        if self.comp_delay_s * self.fs_hz >= 1:
            raise ValueError(f"a decision of {self.comp_delay_s:g} s leaves no time to dump")
        if not -0.5 < self.dac_tail < 0.5:
            raise ValueError(f"dac_tail = {self.dac_tail} must lie between -0.5 and 0.5")
        if int(self.seed) != self.seed or self.seed < 0:
            raise ValueError(f"seed = {self.seed} is not a whole number")

    @classmethod
    def ideal(cls, loop, fs_hz, **changes):
        """Blocks of an ideal Loop, with any field changed by keyword."""
        blocks = cls(
            fs_hz=fs_hz, k1=loop.k1, k2=loop.k2, kg=loop.kg, w1=loop.w1, w2=loop.w2,
            tau_s=loop.tau_s, dac_gain=1.0, tau_d=loop.tau_d, pulse_start=loop.pulse_start,
            ota1_gain=IDEAL_OTA_GAIN, ota1_unity_hz=IDEAL_UNITY_CLOCKS * fs_hz,
            ota2_gain=IDEAL_OTA_GAIN, ota2_unity_hz=IDEAL_UNITY_CLOCKS * fs_hz,
            noise_white_v2hz=0.0, noise_corner_hz=0.0, comp_offset_v=0.0, comp_delay_s=0.0,
            jitter_s=0.0, seed=1)
        return replace(blocks, **changes)

    @property
    def residue(self):
        """Share of the dump charge left undelivered at the next clock edge."""
        return math.exp(-(1.0 - self.pulse_start) / self.tau_d)

    @property
    def dump_start(self):
        """Start of the dump in clocks, which waits for the comparator's decision."""
        return max(self.pulse_start, self.comp_delay_s * self.fs_hz)

    @property
    def dump_charge(self):
        """Charge of one dump, on average, over the design charge."""
        full = self.dac_gain / (1.0 - self.residue)
        return full * (1.0 - math.exp(-(1.0 - self.dump_start) / self.tau_d))

    def ota(self, number):
        """Unity-gain frequency and pole of one OTA, in radians per clock."""
        gain = getattr(self, f"ota{number}_gain")
        unity = 2 * math.pi * getattr(self, f"ota{number}_unity_hz") / self.fs_hz
        return unity, unity / gain


def matrices(blocks):
    """State matrix and input and DAC vectors of (x1, e1, x2, e2, y)."""
    k1, k2, kg = blocks.k1, blocks.k2, blocks.kg
    unity1, pole1 = blocks.ota(1)
    unity2, pole2 = blocks.ota(2)
    a = np.zeros((5, 5))
    b_input = np.zeros(5)
    b_dac = np.zeros(5)

    # first integrator: i1 = k1 (u - e1) - kg (x2 + e1) - k1 v p
    current = np.zeros(5)
    current[E1] = -(k1 + kg)
    current[X2] = -kg
    output = np.zeros(5)
    output[E1], output[X1] = unity1, -pole1
    a[X1] = output
    a[E1] = current - output
    b_input[E1] = k1
    b_dac[E1] = -k1

    # second integrator: i2 = k2 (x1 - e2)
    current = np.zeros(5)
    current[X1], current[E2] = k2, -k2
    output = np.zeros(5)
    output[E2], output[X2] = unity2, -pole2
    a[X2] = output
    a[E2] = current - output

    # capacitance on each virtual ground, over its integrating capacitor, slows the error:
    # C (de/dt + dx/dt) + C_vg de/dt = i
    a[E1] /= 1.0 + blocks.c_vg1
    b_input[E1] /= 1.0 + blocks.c_vg1
    b_dac[E1] /= 1.0 + blocks.c_vg1
    a[E2] /= 1.0 + blocks.c_vg2

    # summing pole
    a[Y, X1] = blocks.w1 / blocks.tau_s
    a[Y, X2] = blocks.w2 / blocks.tau_s
    a[Y, Y] = -1.0 / blocks.tau_s
    return a, b_input, b_dac


def sampled(blocks):
    """Per-clock transition, input vector and DAC vector for a dump of unit charge."""
    a, b_input, b_dac = matrices(blocks)

    # hold the input over the clock
    block = np.zeros((6, 6))
    block[:5, :5] = a
    block[:5, 5] = b_input
    full = expm(block)
    phi, gamma_input = full[:5, :5], full[:5, 5]

    # Every clock waits the small-overdrive decision time, so one fixed, truncated shape
    # stands for every dump; a strong overdrive would in fact start it a little earlier.
    start, tau = blocks.dump_start, blocks.tau_d
    length = 1.0 - start
    block = np.zeros((6, 6))
    block[:5, :5] = a
    block[:5, 5] = b_dac
    block[5, 5] = -1.0 / tau
    source = np.zeros(6)
    source[5] = 1.0 / (tau * (1.0 - math.exp(-length / tau)))
    gamma_dac = (expm(block * length) @ source)[:5]

    # the share of a dump that reaches C1 after the next clock edge, with the same time
    # constant from the start of that clock
    source[5] = 1.0 / (tau * (1.0 - math.exp(-1.0 / tau)))
    gamma_tail = (expm(block) @ source)[:5]
    return phi, gamma_input, gamma_dac, gamma_tail


def stream(blocks, row, term):
    return np.random.default_rng([int(blocks.seed), row, term])


def input_noise(blocks, row, clocks):
    """Input-referred noise of one row in FS units, one held sample a clock."""
    noise = np.zeros(clocks)
    if blocks.noise_white_v2hz == 0:
        return noise

    # a held sequence of variance sigma^2 has the one-sided density sigma^2 / (fs / 2)
    sigma = math.sqrt(blocks.noise_white_v2hz * blocks.fs_hz / 2) / FULL_SCALE
    noise += sigma * stream(blocks, row, WHITE).standard_normal(clocks)

    # shape a second white sequence by sqrt(corner / f) over the record
    if blocks.noise_corner_hz > 0:
        frequency = np.fft.rfftfreq(clocks, 1.0 / blocks.fs_hz)
        shape = np.zeros(frequency.size)
        shape[1:] = np.sqrt(blocks.noise_corner_hz / frequency[1:])
        white = sigma * stream(blocks, row, FLICKER).standard_normal(clocks)
        noise += np.fft.irfft(np.fft.rfft(white) * shape, n=clocks)
    return noise


def dump_charges(blocks, row, clocks):
    """Charge of every dump of one row, over the design charge."""
    charge = np.full(clocks, blocks.dump_charge)
    if blocks.jitter_s == 0:
        return charge

    # A later end or an earlier start lengthens the dump, which then delivers the charge
    # still on C_D at the rate left at its end. Jitter of the comparator's sampling edge is
    # left out, because the loop shapes it like quantisation noise.
    sigma = blocks.jitter_s * blocks.fs_hz
    start = sigma * stream(blocks, row, JITTER_START).standard_normal(clocks)
    end = sigma * stream(blocks, row, JITTER_END).standard_normal(clocks)
    full = blocks.dac_gain / (1.0 - blocks.residue)
    slope = full * math.exp(-(1.0 - blocks.dump_start) / blocks.tau_d) / blocks.tau_d
    return charge + slope * (end - start)


class Run(NamedTuple):
    bits: np.ndarray
    states: np.ndarray


def run(blocks, inputs, start=None, states=False, pending=None):
    """Bitstreams (+1/-1) of one input record a row, one sample a clock in FS units.

    `blocks` is one Blocks for every row or one a row. `start` is the state (x1, e1, x2, e2, y)
    at the first clock edge, for every row or one a row. With `states`, the state at every
    clock edge before its decision is returned too, shaped (rows, clocks, 5); otherwise
    states is None. A one-dimensional input gives one-row results without the row axis.
    The random terms of a row are drawn from its seed and its index in the run. `pending` is the
    signed charge of the dump before the start (the bit times its charge), whose tail is still to
    arrive, for every row or one a row.
    """
    inputs = np.asarray(inputs, dtype=float)
    single = inputs.ndim == 1
    rows_in = inputs[None, :] if single else inputs
    if rows_in.ndim != 2 or rows_in.size == 0:
        raise ValueError(f"inputs of shape {inputs.shape}: need one record a row")
    if not np.all(np.isfinite(rows_in)):
        raise ValueError("inputs hold non-finite samples")
    rows, clocks = rows_in.shape

    by_row = [blocks] * rows if isinstance(blocks, Blocks) else list(blocks)
    if len(by_row) != rows or not all(isinstance(item, Blocks) for item in by_row):
        raise ValueError(f"{len(by_row)} Blocks for {rows} rows")

    # discretise each distinct Blocks once
    cache = {}
    for item in by_row:
        if item not in cache:
            cache[item] = sampled(item)
    shared = len(cache) == 1
    phi = np.array([cache[item][0] for item in by_row])
    gamma_input = np.array([cache[item][1] for item in by_row])
    gamma_dac = np.array([cache[item][2] for item in by_row])
    gamma_tail = np.array([cache[item][3] for item in by_row])
    tail = np.array([item.dac_tail for item in by_row])
    threshold = np.array([item.comp_offset_v / FULL_SCALE for item in by_row])

    # draw the per-clock random terms
    drive = rows_in + np.array([input_noise(item, row, clocks) for row, item in enumerate(by_row)])
    charges = np.array([dump_charges(item, row, clocks) for row, item in enumerate(by_row)])
    drive, charges = np.ascontiguousarray(drive.T), np.ascontiguousarray(charges.T)

    state = np.zeros((rows, 5))
    if start is not None:
        start = np.asarray(start, dtype=float)
        if start.shape not in ((5,), (rows, 5)):
            raise ValueError(f"start state of shape {start.shape}: need (5,) or ({rows}, 5)")
        if not np.all(np.isfinite(start)):
            raise ValueError("start state holds non-finite values")
        state[:] = start
    history = np.empty((clocks, rows, 5)) if states else None
    bits = np.empty((clocks, rows))

    transition = phi[0].T.copy()
    previous = np.zeros(rows)
    if pending is not None:
        pending = np.asarray(pending, dtype=float)
        if pending.shape not in ((), (rows,)) or not np.all(np.isfinite(pending)):
            raise ValueError(f"pending dump of shape {pending.shape}: need one value or one a row")
        previous[:] = pending
    for index in range(clocks):
        bit = np.where(state[:, Y] >= threshold, 1.0, -1.0)
        bits[index] = bit
        if states:
            history[index] = state
        if shared:
            state = state @ transition
        else:
            state = np.einsum("rij,rj->ri", phi, state)
        dump = bit * charges[index]
        state += (gamma_input * drive[index][:, None] + gamma_dac * ((1.0 - tail) * dump)[:, None]
                  + gamma_tail * (tail * previous)[:, None])
        previous = dump

    bits = bits.T
    if states:
        history = history.transpose(1, 0, 2)
    if single:
        return Run(bits[0], history[0] if states else None)
    return Run(bits, history)


class DynamicRange(NamedTuple):
    dr_db: float
    peak_dbfs: float
    zero_db_dbfs: float
    levels: np.ndarray
    sndr_db: np.ndarray


def dynamic_range(blocks, osr, record=RECORD, phases=3, tones=TONES_IN_BAND,
                  peak_levels=PEAK_LEVELS, floor_levels=FLOOR_LEVELS):
    """Dynamic range from an amplitude sweep, the in-band noise averaged over phases and tones.

    Returns the DR, the level at peak SNDR, the level at 0 dB SNR (both dBFS) and the
    swept levels with their SNDR.
    """
    if not isinstance(blocks, Blocks):
        raise TypeError("dynamic_range takes one Blocks")
    peak_levels = np.asarray(peak_levels, dtype=float)
    floor_levels = np.asarray(floor_levels, dtype=float)
    levels = np.concatenate([floor_levels, peak_levels])
    inputs, bins = sine_rows(osr, levels, record, phases, tones)
    bits = run(blocks, inputs).bits
    sndr, = averaged_sndr(bits, bins, levels, osr)
    floor = floor_levels.size
    dr, peak, zero = dynamic_range_from_sweep(floor_levels, sndr[:floor], peak_levels, sndr[floor:])
    return DynamicRange(dr, peak, zero, levels, sndr)
