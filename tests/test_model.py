"""Behavioural model against the ideal loop and against each error term's equation"""

import dataclasses
import math

import numpy as np
import pytest
from scipy.linalg import expm

from design import coefficients
from sulcus_model.loop import run_many
from sulcus_model.model import (FULL_SCALE, X1, E1, X2, E2, Y, Blocks, dump_charges,
                                dynamic_range, input_noise, matrices, run, sampled)
from sulcus_model.sndr import spectrum
from sulcus_model.sweep import (FLOOR_LEVELS, PEAK_LEVELS, averaged_sndr,
                                dynamic_range_from_sweep, sine_rows)

WIDE = coefficients.RANGES["wide"]
FS = WIDE["fs"]
OSR = coefficients.oversampling(WIDE)
N = 16384


@pytest.fixture(scope="module")
def loop():
    print("\ndesigning and centring the loop for the wide range")
    loops, weights, _ = coefficients.design_loops()
    centre, _ = coefficients.centre_loop(loops["wide"], OSR)
    values = coefficients.component_values(loops, weights, centre)["wide"]
    return coefficients.loop_for(values)


@pytest.fixture(scope="module")
def ideal(loop):
    return Blocks.ideal(loop, FS)


def mean_bit(blocks, level, clocks=N):
    return run(blocks, np.full(clocks, level)).bits.mean()


# ideal limit

def test_ideal_model_follows_the_loop_bit_for_bit(loop, ideal):
    print("running the ideal model beside the ideal loop")
    u = 0.6 * np.sin(2 * np.pi * np.arange(3000) / 173.0)
    bits, states = run(ideal, u, states=True)
    loop_bits, loop_states = loop.run(u)
    assert np.array_equal(bits, loop_bits)
    assert np.allclose(states[:, [X1, X2, Y]], loop_states, atol=1e-6)
    assert np.max(np.abs(states[:, E1])) < 1e-6


def test_ideal_model_dynamic_range_is_the_loop_dynamic_range(loop, ideal):
    print("sweeping the ideal model and the ideal loop, wide range")
    model = dynamic_range(ideal, OSR)

    levels = np.concatenate([FLOOR_LEVELS, PEAK_LEVELS])
    inputs, bins = sine_rows(OSR, levels, phases=3)
    sndr, = averaged_sndr(run_many([loop] * len(inputs), inputs), bins, levels, OSR)
    floor = FLOOR_LEVELS.size
    same_sweep = dynamic_range_from_sweep(FLOOR_LEVELS, sndr[:floor], PEAK_LEVELS, sndr[floor:])[0]
    design_sweep, = coefficients.dynamic_ranges([loop], OSR)

    print(f"model {model.dr_db:.2f} dB, loop {same_sweep:.2f} dB (three phases),"
          f" {design_sweep:.2f} dB (design sweep)")
    assert model.dr_db == pytest.approx(same_sweep, abs=0.5)
    assert model.dr_db == pytest.approx(design_sweep, abs=0.5)
    assert model.levels.shape == model.sndr_db.shape == (FLOOR_LEVELS.size + PEAK_LEVELS.size,)
    assert model.peak_dbfs - model.zero_db_dbfs == pytest.approx(model.dr_db)


# OTAs

def test_halving_ota1_gain_lowers_the_dynamic_range(ideal):
    # Down to a gain of 100 the leak moves the DR by less than the sweep's 0.5 dB grid,
    # so the test halves a gain of 10.
    print("sweeping OTA1 gains of 10 and 5")
    high = dynamic_range(dataclasses.replace(ideal, ota1_gain=10.0, ota1_unity_hz=2e9), OSR)
    low = dynamic_range(dataclasses.replace(ideal, ota1_gain=5.0, ota1_unity_hz=2e9), OSR)
    reference = dynamic_range(ideal, OSR)
    print(f"DR {reference.dr_db:.1f} dB ideal, {high.dr_db:.1f} dB at 10, {low.dr_db:.1f} dB at 5")
    assert low.dr_db < high.dr_db - 1.0
    assert high.dr_db < reference.dr_db - 1.0
    assert low.zero_db_dbfs > high.zero_db_dbfs + 1.0


def open_loop(blocks, clocks, level=1.5):
    """Integrator states with every bit +1, held there by a large negative offset."""
    blocks = dataclasses.replace(blocks, kg=0.0, comp_offset_v=-100.0)
    bits, states = run(blocks, np.full(clocks, level), states=True)
    assert np.all(bits == 1.0)
    return states


def test_finite_gain_integrator_leaks_by_one_over_gain(ideal):
    # C1 d(e1 + x1)/dt = i1 with x1 = A0 e1 gives dx1/dt = k1 (A0 u - x1) / (A0 + 1)
    print("stepping the open first integrator with an OTA gain of 100")
    gain, net = 100.0, 0.5
    blocks = dataclasses.replace(ideal, ota1_gain=gain, ota1_unity_hz=2e9)
    states = open_loop(blocks, 3000)
    leak = ideal.k1 / (gain + 1)
    clocks = np.arange(3000)
    expected = gain * net * (1 - np.exp(-leak * clocks))
    assert np.allclose(states[:, X1], expected, rtol=0.01, atol=0.01 * gain * net)
    assert states[291, X1] < 0.7 * ideal.k1 * net * 291
    assert states[-1, X1] == pytest.approx(gain * net, rel=0.01)
    assert states[-1, E1] == pytest.approx(net, rel=0.02)


def test_finite_bandwidth_integrator_slows_by_unity_over_unity_plus_k1(ideal):
    # with A = wu / s the integrator's slope is k1 wu / (wu + k1)
    print("stepping the open first integrator with a unity-gain frequency of 2 rad a clock")
    unity = 2.0
    blocks = dataclasses.replace(ideal, ota1_unity_hz=unity * FS / (2 * np.pi))
    states = open_loop(blocks, 200)
    slope = np.diff(states[100:, X1]).mean()
    assert slope == pytest.approx(0.5 * ideal.k1 * unity / (unity + ideal.k1), rel=0.01)


# virtual-ground capacitance

# OTA unity-gain frequencies well apart, so a c_vg on the wrong integrator shows
UNITY1_HZ, UNITY2_HZ = 200e6, 120e6


def held_response(blocks, times, level=0.0, start=None):
    """States at each time of a continuous run with the input held at level, no dumps."""
    a, b_input, _ = matrices(blocks)
    block = np.zeros((6, 6))
    block[:5, :5] = a
    block[:5, 5] = b_input * level
    initial = np.zeros(6)
    initial[5] = 1.0
    if start is not None:
        initial[:5] = start
    return np.array([(expm(block * time) @ initial)[:5] for time in times])


def settling(output, times, slope):
    """Lag behind the final ramp, and the time constant of the approach to it."""
    # read the lag from the last point, where the approach has died away
    lag = times[-1] - output[-1] / slope
    residue = output - slope * (times - lag)

    # fit the decay of the residue while it stands well above rounding
    early = residue > 1e-4 * residue[0]
    rate, _ = np.polyfit(times[early], np.log(residue[early]), 1)
    return lag, -1.0 / rate


def test_zero_virtual_ground_leaves_the_model_unchanged(loop, ideal):
    print("running c_vg of 0 beside the ideal loop and beside the default Blocks")
    zero = dataclasses.replace(ideal, c_vg1=0.0, c_vg2=0.0)
    for built, default in zip(matrices(zero), matrices(ideal)):
        assert np.array_equal(built, default)

    u = 0.6 * np.sin(2 * np.pi * np.arange(3000) / 173.0)
    loop_bits, loop_states = loop.run(u)
    bits, states = run(zero, u, states=True)
    assert np.array_equal(bits, loop_bits)
    assert np.allclose(states[:, [X1, X2, Y]], loop_states, atol=1e-6)

    real = dataclasses.replace(ideal, ota1_gain=800.0, ota1_unity_hz=UNITY1_HZ, ota2_gain=300.0,
                               ota2_unity_hz=UNITY2_HZ, dac_tail=0.05)
    assert np.array_equal(run(dataclasses.replace(real, c_vg1=0.0, c_vg2=0.0), u).bits,
                          run(real, u).bits)


def test_virtual_ground_of_ideal_otas_follows_the_loop(loop, ideal):
    # An ideal OTA holds its virtual ground, so no charge is left on C_vg.
    print("running c_vg1 = 1.5 and c_vg2 = 0.7 with ideal OTAs beside the ideal loop")
    loaded = dataclasses.replace(ideal, c_vg1=1.5, c_vg2=0.7)
    u = 0.6 * np.sin(2 * np.pi * np.arange(3000) / 173.0)
    loop_bits, loop_states = loop.run(u)
    bits, states = run(loaded, u, states=True)
    assert np.array_equal(bits, loop_bits)
    assert np.allclose(states[:, [X1, X2, Y]], loop_states, atol=1e-6)


@pytest.mark.parametrize("c_vg1, c_vg2", [(0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (1.0, 3.0)])
def test_virtual_ground_slows_the_first_integrator(ideal, c_vg1, c_vg2):
    # (1 + c_vg1) de1/dt + dx1/dt = k1 (u - e1) with dx1/dt = wu e1 gives a ramp of slope
    # k1 wu / (wu + k1) u, reached with the time constant (1 + c_vg1) / (wu + k1)
    print(f"stepping the open first integrator with c_vg1 = {c_vg1:g}, c_vg2 = {c_vg2:g}")
    blocks = dataclasses.replace(ideal, kg=0.0, ota1_unity_hz=UNITY1_HZ, ota2_unity_hz=UNITY2_HZ,
                                 c_vg1=c_vg1, c_vg2=c_vg2)
    unity, _ = blocks.ota(1)
    k1, level = blocks.k1, 0.5
    times = np.linspace(0.0, 12 * (1 + c_vg1) / unity, 400)
    x1 = held_response(blocks, times, level)[:, X1]

    slope = k1 * unity / (unity + k1) * level
    lag, constant = settling(x1, times, slope)
    print(f"  time constant {constant:.4f} clock, (1 + c_vg1) / wu = {(1 + c_vg1) / unity:.4f}")
    assert np.diff(x1[-20:]).mean() / np.diff(times[-20:]).mean() == pytest.approx(slope, rel=1e-4)
    assert lag == pytest.approx((1 + c_vg1) / (unity + k1), rel=1e-3)
    assert constant == pytest.approx((1 + c_vg1) / (unity + k1), rel=0.01)
    assert constant == pytest.approx((1 + c_vg1) / unity, rel=0.1)

    # the run holds the input over a clock through the same equations
    _, gamma_input, _, _ = sampled(blocks)
    assert gamma_input == pytest.approx(held_response(blocks, [1.0], 1.0)[0], rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("c_vg1, c_vg2", [(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (3.0, 1.0)])
def test_virtual_ground_slows_the_second_integrator(ideal, c_vg1, c_vg2):
    # x1 held at its start by an ideal first OTA, so the second integrator sees a step
    print(f"stepping the second integrator from x1 = 0.5 with c_vg1 = {c_vg1:g}, c_vg2 = {c_vg2:g}")
    blocks = dataclasses.replace(ideal, kg=0.0, ota1_unity_hz=UNITY1_HZ, ota2_unity_hz=UNITY2_HZ,
                                 c_vg1=c_vg1, c_vg2=c_vg2)
    unity, _ = blocks.ota(2)
    k2, level = blocks.k2, 0.5
    start = np.zeros(5)
    start[X1], start[E1] = level, level / blocks.ota1_gain
    times = np.linspace(0.0, 12 * (1 + c_vg2) / unity, 400)
    states = held_response(blocks, times, start=start)
    assert states[:, X1] == pytest.approx(np.full(times.size, level), rel=1e-6)

    slope = k2 * unity / (unity + k2) * level
    lag, constant = settling(states[:, X2], times, slope)
    print(f"  time constant {constant:.4f} clock, (1 + c_vg2) / wu = {(1 + c_vg2) / unity:.4f}")
    assert lag == pytest.approx((1 + c_vg2) / (unity + k2), rel=1e-3)
    assert constant == pytest.approx((1 + c_vg2) / (unity + k2), rel=0.01)
    assert constant == pytest.approx((1 + c_vg2) / unity, rel=0.1)
    assert np.max(np.abs(states[:, E2])) < level


@pytest.mark.parametrize("c_vg1", [1.0, 3.0])
def test_dump_charge_settles_on_c1(ideal, c_vg1):
    # Once e1 has settled back to zero, C_vg holds no charge, so the dump's whole charge sits
    # on C1. The part k1 / wu of it that e1 takes from R1 does not depend on C_vg.
    print(f"stepping x1 by a single dump with c_vg1 = {c_vg1:g} and a 200 MHz OTA")
    bare = dataclasses.replace(ideal, ota1_unity_hz=UNITY1_HZ, ota2_unity_hz=UNITY2_HZ)
    unity, _ = bare.ota(1)
    reference = single_dump(bare, clocks=12)
    loaded = single_dump(dataclasses.replace(bare, c_vg1=c_vg1), clocks=12)
    step = -ideal.k1 * unity / (unity + ideal.k1)
    assert reference[2:, X1] == pytest.approx(np.full(10, step), rel=1e-6)

    # (1 + c_vg1) / wu is 0.3 clock at c_vg1 = 3, so clock 8 is well settled
    assert loaded[8:, X1] == pytest.approx(reference[8:, X1], rel=1e-6)
    assert np.max(np.abs(loaded[8:, E1])) < 1e-6
    assert abs(loaded[1, X1] - step) > abs(reference[1, X1] - step)


# noise

def test_four_times_the_noise_power_moves_the_zero_db_level_6_db(ideal):
    print("sweeping input noise of 1 and 4 pV^2/Hz")
    white = 1e-12
    once = dynamic_range(dataclasses.replace(ideal, noise_white_v2hz=white), OSR)
    four = dynamic_range(dataclasses.replace(ideal, noise_white_v2hz=4 * white), OSR)
    band = WIDE["band"]
    expected = 10 * np.log10(2 * white / FULL_SCALE**2 * band)
    print(f"0 dB SNR at {once.zero_db_dbfs:.2f} and {four.zero_db_dbfs:.2f} dBFS,"
          f" {expected:.2f} dBFS expected")
    assert once.zero_db_dbfs == pytest.approx(expected, abs=0.5)
    assert four.zero_db_dbfs - once.zero_db_dbfs == pytest.approx(6.02, abs=0.5)


def test_flicker_raises_the_low_bins_by_its_corner(ideal):
    print("measuring the bitstream density with a 200 kHz flicker corner")
    white, corner, rows = 1e-11, 200e3, 16
    blocks = dataclasses.replace(ideal, noise_white_v2hz=white, noise_corner_hz=corner)
    bits = run(blocks, np.zeros((rows, N))).bits
    measured = np.mean([spectrum(row) for row in bits], axis=0)

    # periodogram of the density after the Hann window, per bin, a full-scale sine at 0 dB
    frequency = np.arange(measured.size) * FS / N
    density = np.zeros(measured.size)
    density[1:] = white / FULL_SCALE**2 * (1 + corner / frequency[1:])
    density[1:-1] = (density[1:-1] + 0.25 * (density[:-2] + density[2:])) / 1.5
    expected = 3 * density * FS / N

    low, high = slice(3, 9), slice(60, 120)
    ratio = measured[low].mean() / measured[high].mean()
    print(f"low over high bins {ratio:.2f}, {expected[low].mean() / expected[high].mean():.2f} expected")
    assert measured[high].mean() == pytest.approx(expected[high].mean(), rel=0.1)
    assert measured[low].mean() == pytest.approx(expected[low].mean(), rel=0.2)
    assert ratio == pytest.approx(expected[low].mean() / expected[high].mean(), rel=0.2)


# comparator, DAC and clock

@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_comparator_offset_refers_to_the_input_through_the_resonator(ideal, offset):
    # holding y at the offset takes x2 = offset / w2, which the resonator returns to the input
    print(f"comparator offset of {offset:+g} V")
    blocks = dataclasses.replace(ideal, comp_offset_v=offset)
    shift = mean_bit(blocks, 0.1) - mean_bit(ideal, 0.1)
    expected = -ideal.kg * offset / FULL_SCALE / (ideal.w2 * ideal.k1)
    assert shift == pytest.approx(expected, rel=0.1)


def test_dac_gain_scales_the_bitstream(ideal):
    print("DAC gain of 0.5")
    half = dataclasses.replace(ideal, dac_gain=0.5)
    assert mean_bit(half, 0.1) == pytest.approx(0.2, abs=0.003)
    assert mean_bit(ideal, 0.1) == pytest.approx(0.1, abs=0.003)
    u = 0.4 * np.sin(2 * np.pi * np.arange(4000) / 211.0)
    assert np.array_equal(run(half, 0.5 * u).bits, run(ideal, u).bits)


def test_late_decision_truncates_the_dump(ideal):
    print("decision 0.7 of a clock after the edge")
    late = dataclasses.replace(ideal, comp_delay_s=0.7 / FS)
    tau = ideal.tau_d
    truncated = (1 - math.exp(-0.3 / tau)) / (1 - math.exp(-0.5 / tau))
    assert late.dump_charge == pytest.approx(truncated, rel=1e-12)
    assert mean_bit(late, 0.3) / mean_bit(ideal, 0.3) == pytest.approx(1 / truncated, rel=0.003)

    early = dataclasses.replace(ideal, comp_delay_s=0.4 / FS)
    u = 0.4 * np.sin(2 * np.pi * np.arange(4000) / 211.0)
    assert np.array_equal(run(early, u).bits, run(ideal, u).bits)


def test_residue_of_the_dump(ideal):
    assert ideal.residue == pytest.approx(math.exp(-0.5 / 0.1))
    assert dataclasses.replace(ideal, pulse_start=0.6, tau_d=0.2).residue == pytest.approx(math.exp(-2))
    assert ideal.dump_charge == pytest.approx(1.0)


def test_zero_jitter_is_exactly_the_unjittered_loop(ideal):
    print("zero jitter with input noise on")
    noisy = dataclasses.replace(ideal, noise_white_v2hz=1e-12, noise_corner_hz=1e5)
    u = 0.4 * np.sin(2 * np.pi * np.arange(4000) / 211.0)
    assert np.all(dump_charges(noisy, 0, 4000) == noisy.dump_charge)
    reference = run(noisy, u).bits
    assert np.array_equal(run(dataclasses.replace(noisy, jitter_s=0.0), u).bits, reference)
    assert not np.array_equal(run(dataclasses.replace(noisy, jitter_s=1e-11), u).bits, reference)


def test_jitter_adds_the_dump_slope_times_the_edge_noise(ideal):
    # each dump moves by residue / (1 - residue) / tau_d times the end minus the start jitter
    print("jitter of 0.03 clock with a dump of 0.2 clock")
    sigma = 0.03
    blocks = dataclasses.replace(ideal, tau_d=0.2, jitter_s=sigma / FS)
    slope = blocks.residue / (1 - blocks.residue) / blocks.tau_d
    charges = dump_charges(blocks, 0, 200000)
    assert charges.mean() == pytest.approx(1.0, abs=1e-3)
    assert charges.std() == pytest.approx(slope * math.sqrt(2) * sigma, rel=0.02)

    result = dynamic_range(blocks, OSR)
    expected = 10 * np.log10(2 * 2 * (slope * sigma) ** 2 / OSR)
    print(f"0 dB SNR at {result.zero_db_dbfs:.2f} dBFS, {expected:.2f} dBFS expected")
    assert result.zero_db_dbfs == pytest.approx(expected, abs=0.5)


# DAC tail

def test_zero_tail_follows_the_loop_bit_for_bit(loop, ideal):
    print("running a zero tail and a tail of 0.1 beside the ideal loop")
    u = 0.6 * np.sin(2 * np.pi * np.arange(3000) / 173.0)
    loop_bits, loop_states = loop.run(u)
    bits, states = run(dataclasses.replace(ideal, dac_tail=0.0), u, states=True)
    assert np.array_equal(bits, loop_bits)
    assert np.allclose(states[:, [X1, X2, Y]], loop_states, atol=1e-6)
    assert not np.array_equal(run(dataclasses.replace(ideal, dac_tail=0.1), u).bits, loop_bits)


def test_zero_tail_is_the_untailed_update(ideal):
    # Run the update without the tail term beside the model, with every error term on.
    print("rebuilding a run of real blocks from the per-clock update without the tail")
    blocks = dataclasses.replace(ideal, ota1_gain=800.0, ota1_unity_hz=200e6, ota2_gain=300.0,
                                 ota2_unity_hz=110e6, dac_gain=0.94, tau_d=0.067, pulse_start=0.57,
                                 noise_white_v2hz=4e-16, noise_corner_hz=2e4, comp_offset_v=1e-3,
                                 comp_delay_s=0.9e-9, jitter_s=1e-12, seed=3)
    clocks = 3000
    u = 0.4 * np.sin(2 * np.pi * np.arange(clocks) / 211.0)
    bits, states = run(blocks, u, states=True)

    phi, gamma_input, gamma_dac, _ = sampled(blocks)
    drive = u + input_noise(blocks, 0, clocks)
    charges = dump_charges(blocks, 0, clocks)
    threshold = blocks.comp_offset_v / FULL_SCALE
    state = np.zeros(5)
    for index in range(clocks):
        bit = 1.0 if state[Y] >= threshold else -1.0
        assert bits[index] == bit
        assert np.allclose(states[index], state, rtol=1e-12, atol=1e-12)
        state = phi @ state + gamma_input * drive[index] + gamma_dac * bit * charges[index]


def test_tail_pulse_starts_at_the_edge(ideal):
    # With ideal OTAs x2 gains k2 times the time integral of x1. For a unit dump that decays
    # with tau over the last L of the clock, that integral is -k1 (L / (1 - exp(-L / tau)) - tau).
    print("checking the tail's pulse against the dump's, tau_d of 0.2 clock")
    blocks = dataclasses.replace(ideal, kg=0.0, tau_d=0.2, pulse_start=0.5)
    _, _, gamma_dac, gamma_tail = sampled(blocks)
    k1, k2, tau = blocks.k1, blocks.k2, blocks.tau_d

    def x2_gain(length):
        return -k1 * k2 * (length / (1 - math.exp(-length / tau)) - tau)

    assert gamma_tail[X1] == pytest.approx(-k1, rel=1e-6)
    assert gamma_dac[X1] == pytest.approx(-k1, rel=1e-6)
    assert gamma_tail[X2] == pytest.approx(x2_gain(1.0), rel=1e-6)
    assert gamma_dac[X2] == pytest.approx(x2_gain(0.5), rel=1e-6)


def single_dump(blocks, clocks=6):
    """States after one dump of unit charge, half the difference of runs that differ in the first bit.

    With the resonator off x1 does not depend on y, so a start of y far above a threshold
    of 250 FS takes the first bit alone to +1.
    """
    blocks = dataclasses.replace(blocks, kg=0.0, comp_offset_v=100.0)
    start = np.zeros(5)
    start[Y] = 1000.0
    raised = run(blocks, np.zeros(clocks), start=start, states=True)
    held = run(blocks, np.zeros(clocks), states=True)
    assert list(raised.bits) == [1.0] + [-1.0] * (clocks - 1)
    assert np.all(held.bits == -1.0)
    return (raised.states - held.states) / 2


@pytest.mark.parametrize("tail", [0.1, -0.1])
def test_tail_of_a_single_dump_arrives_one_clock_later(ideal, tail):
    print(f"stepping x1 by a single dump with a tail of {tail:+g}")
    untailed = single_dump(ideal)
    tailed = single_dump(dataclasses.replace(ideal, dac_tail=tail))
    assert untailed[:, X1] == pytest.approx([0.0] + [-ideal.k1] * 5, rel=1e-6, abs=1e-9)

    # (1 - tail) of the step at the next edge, the rest within the clock after it
    x1, reference = tailed[:, X1], untailed[:, X1]
    assert x1[0] == 0.0
    assert x1[1] == pytest.approx((1 - tail) * reference[1], rel=1e-6)
    assert x1[2] - x1[1] == pytest.approx(tail * reference[1], rel=1e-6)
    assert x1[2:] == pytest.approx(reference[2:], rel=1e-6)

    # the tail starts at the edge, so x2 integrates it over the whole clock
    k1, k2, tau = ideal.k1, ideal.k2, ideal.tau_d
    late = -k1 * k2 * (1 / (1 - math.exp(-1 / tau)) - tau)
    assert tailed[1, X2] == pytest.approx((1 - tail) * untailed[1, X2], rel=1e-6)
    assert tailed[2, X2] == pytest.approx((1 - tail) * untailed[2, X2] + tail * late, rel=1e-6)


@pytest.mark.parametrize("level", [0.1, -0.1])
def test_tail_leaves_the_mean_of_the_bits(ideal, level):
    # The charge of a dump is the same with any tail, so only the resonator's share of the
    # pattern moves the mean, by a few 1e-4 over this record.
    print(f"mean of the bits at {level:+g} FS for tails of 0, +-0.1 and +-0.2")
    tails = [0.0, 0.1, -0.1, 0.2, -0.2]
    rows = [dataclasses.replace(ideal, dac_tail=tail) for tail in tails]
    means = run(rows, np.full((len(tails), N), level)).bits.mean(axis=1)
    print("  " + ", ".join(f"{tail:+.1f}: {mean:.5f}" for tail, mean in zip(tails, means)))
    assert means[0] == pytest.approx(level, abs=1e-3)
    assert means[1:] == pytest.approx(np.full(len(tails) - 1, means[0]), abs=1e-3)


# running

def test_start_state_continues_a_run(ideal):
    print("restarting a run from its state at clock 256")
    u = 0.5 * np.sin(2 * np.pi * np.arange(512) / 97.0)
    bits, states = run(ideal, u, states=True)
    rest_bits, rest_states = run(ideal, u[256:], start=states[256], states=True)
    assert np.array_equal(rest_bits, bits[256:])
    assert np.array_equal(rest_states, states[256:])
    assert np.any(np.abs(states[256]) > 0.1)


def test_start_state_continues_a_run_with_a_tail(ideal):
    # The start state at an edge must carry on a run whose last dump still has its tail to come.
    print("restarting a run with a tail of 0.05 from its state at clock 256")
    tailed = dataclasses.replace(ideal, dac_tail=0.05)
    u = 0.5 * np.sin(2 * np.pi * np.arange(512) / 97.0)
    bits, states = run(tailed, u, states=True)
    pending = bits[255] * tailed.dump_charge
    rest_bits, rest_states = run(tailed, u[256:], start=states[256], states=True, pending=pending)
    assert rest_states[1, X1] == pytest.approx(states[257, X1], abs=1e-9)
    assert np.allclose(rest_states[:8], states[256:264], rtol=0, atol=1e-9)
    assert np.array_equal(rest_bits, bits[256:])


def test_rows_of_different_blocks_match_single_runs(ideal):
    print("two Blocks in one run")
    other = dataclasses.replace(ideal, ota1_gain=30.0, ota1_unity_hz=1e9, dac_gain=0.9)
    u = 0.4 * np.sin(2 * np.pi * np.arange(2000) / 97.0)
    bits, states = run([ideal, other], np.array([u, 0.5 * u]), states=True)
    assert states.shape == (2, 2000, 5)
    assert np.array_equal(bits[0], run(ideal, u).bits)
    assert np.array_equal(bits[1], run(other, 0.5 * u).bits)
    assert not np.array_equal(bits[0], bits[1])


def test_noise_is_seeded(ideal):
    noisy = dataclasses.replace(ideal, noise_white_v2hz=1e-12, jitter_s=1e-11)
    u = np.zeros((2, 4000))
    first, second = run(noisy, u).bits, run(noisy, u).bits
    assert np.array_equal(first, second)
    assert not np.array_equal(first[0], first[1])
    assert not np.array_equal(run(dataclasses.replace(noisy, seed=2), u).bits, first)


# garbled input

@pytest.mark.parametrize("change", [
    {"ota1_gain": -100.0}, {"ota2_gain": 1.0}, {"k1": float("nan")}, {"tau_s": float("inf")},
    {"dac_gain": 0.0}, {"pulse_start": 1.2}, {"pulse_start": -0.1}, {"tau_d": -0.1},
    {"noise_white_v2hz": -1e-15}, {"jitter_s": -1e-12}, {"comp_delay_s": 1.0 / 96e6},
    {"ota1_unity_hz": 0.0}, {"seed": 1.5}, {"w1": 0.0, "w2": 0.0},
    {"dac_tail": 0.5}, {"dac_tail": -0.5}, {"dac_tail": float("nan")}, {"dac_tail": 0.7},
    {"c_vg1": -0.1}, {"c_vg2": -1e-3}, {"c_vg1": float("nan")}, {"c_vg2": float("nan")},
    {"c_vg1": float("inf")}, {"c_vg2": float("-inf")},
])
def test_garbled_blocks_fail(ideal, change):
    with pytest.raises(ValueError):
        dataclasses.replace(ideal, **change)


@pytest.mark.parametrize("change", [{"k2": "0.45"}, {"comp_offset_v": None}, {"seed": True},
                                    {"dac_tail": "0.05"}, {"c_vg1": "0.4"}, {"c_vg2": None}])
def test_unparsed_blocks_fail(ideal, change):
    with pytest.raises(TypeError):
        dataclasses.replace(ideal, **change)


def test_missing_block_parameter_fails(ideal):
    values = dataclasses.asdict(ideal)
    del values["ota2_unity_hz"]
    with pytest.raises(TypeError):
        Blocks(**values)


def test_garbled_run_fails(ideal):
    u = np.zeros(300)
    broken = u.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        run(ideal, broken)
    with pytest.raises(ValueError):
        run(ideal, np.zeros((2, 3, 300)))
    with pytest.raises(ValueError):
        run([ideal], np.zeros((2, 300)))
    with pytest.raises(ValueError):
        run(ideal, u, start=np.zeros(3))
    with pytest.raises(ValueError):
        run(ideal, u, start=[0.0, 0.0, np.nan, 0.0, 0.0])


def test_garbled_sweep_fails(ideal):
    with pytest.raises(ValueError):
        dynamic_range(ideal, 0.5)
    with pytest.raises(ValueError):
        dynamic_range(ideal, OSR, phases=0)
    with pytest.raises(ValueError):
        dynamic_range(ideal, OSR, tones=(1.5,))
    with pytest.raises(ValueError):
        dynamic_range(ideal, OSR, record=N - 1)
    with pytest.raises(TypeError):
        dynamic_range([ideal], OSR)
