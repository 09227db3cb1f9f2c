"""Sinc3 decimator testbench"""

import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from design.coefficients import design_loops  # noqa: E402
from sinc3_reference import RATIO, sinc3_words  # noqa: E402

PERIOD_NS = 10.417
RESET_CLOCKS = 4
WORDS = 256
LEVELS = (-0.98, -0.5, -0.1, 0.0, 0.1, 0.5, 0.98)
SINE_AMPLITUDE = 0.7
SINE_CYCLES = 5
DC_INPUTS = {f"dc_{'m' if level < 0 else 'p'}{abs(level):.2f}".replace(".", "p"): level
             for level in LEVELS}
STIMULI = list(DC_INPUTS) + ["sine", "ones", "zeros"]


def bitstream(stimulus, count):
    """Modulator bits (0 or 1) of the ideal wide-range loop, or a constant."""
    if stimulus == "ones":
        return [1] * count
    if stimulus == "zeros":
        return [0] * count
    if stimulus == "sine":
        inputs = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES * np.arange(count) / count)
    else:
        inputs = np.full(count, DC_INPUTS[stimulus])
    loops, _, _ = design_loops()
    bits = loops["wide"].run(inputs)[0]
    if not np.all(np.abs(bits) == 1):
        raise ValueError(f"{stimulus}: the loop gave bits other than +1 and -1")
    return [1 if bit > 0 else 0 for bit in bits]


def unknown(value):
    return any(bit not in "01" for bit in str(value))


@cocotb.test()
@cocotb.parametrize(stimulus=STIMULI)
async def test_stream(dut, stimulus):
    bits = bitstream(stimulus, WORDS * RATIO)
    expected = sinc3_words(bits)
    dut._log.info("%s: %d bits, %d words expected", stimulus, len(bits), len(expected))

    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())

    # hold reset, then release with the first bit in place
    dut.rst.value = 1
    dut.dout.value = 0
    for _ in range(RESET_CLOCKS):
        await FallingEdge(dut.clk)
    dut.rst.value = 0
    dut.dout.value = bits[0]

    # read the outputs of edge n half a clock later, and drive the bit for edge n + 1
    words = []
    errors = []
    for edge in range(len(bits)):
        await FallingEdge(dut.clk)
        if edge + 1 < len(bits):
            dut.dout.value = bits[edge + 1]
        valid = dut.valid.value
        if unknown(valid):
            errors.append(f"valid is {valid} after edge {edge}")
            continue
        strobe = edge % RATIO == RATIO - 1
        if int(valid) != strobe:
            errors.append(f"valid is {int(valid)} after edge {edge}")
            continue
        if not strobe:
            continue
        word = dut.word.value
        index = len(words)
        if unknown(word):
            errors.append(f"word {index} is {word} after edge {edge}")
            words.append(None)
            continue
        words.append(word.to_signed())
        if words[-1] != expected[index]:
            errors.append(f"word {index} is {words[-1]}, reference {expected[index]}")

    for line in errors[:10]:
        dut._log.error("%s: %s", stimulus, line)
    assert not errors, f"{stimulus}: {len(errors)} mismatches"
    assert len(words) == len(expected), f"{stimulus}: {len(words)} words of {len(expected)}"
    settled = words[4:]
    dut._log.info("%s: %d words match, settled mean %.1f", stimulus, len(words),
                  sum(settled) / len(settled))
