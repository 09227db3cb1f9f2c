"""Sinc3 decimator reference in unbounded integers"""

RATIO = 16
OFFSET = 2048

# A bit sampled at edge n is in integ3 after edge n + 2, so the combs read it at edge n + 3.
PIPELINE = 3


def sinc3_words(bits):
    """Words that valid marks after edges 15, 31, 47, ... counted from reset release.

    bits[n] is the level of dout at edge n. The integrators start from zero, as reset
    leaves them, so the first words see zeros ahead of the stream.
    """
    bits = list(bits)
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")

    first = second = third = 0
    delays = [0, 0, 0]
    words = []
    stream = [0] * PIPELINE + [int(bit) for bit in bits]
    for index, bit in enumerate(stream[:len(bits)]):
        first += bit
        second += first
        third += second
        if index % RATIO == RATIO - 1:
            value = third
            for stage in range(3):
                value, delays[stage] = value - delays[stage], value
            words.append(value - OFFSET)
    return words
