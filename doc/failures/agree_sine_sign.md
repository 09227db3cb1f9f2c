# Agreement bench fed its sine inverted

The first agreement runs read 2.2 % at tt_1p20V_27C. A fit of the circuit's x1 steps against the
input and the bits, made by hand on that run, gave a negative weight for the input.

## Cause

The sine sources were written with their positive node on the source side, so vinp fell as the
sine rose, while the model was given the sine itself. The RMS of x1 hardly depends on the sign of
the input, which is why the figure still looked plausible.

## Fix

Each sine source now has its positive node towards the input resistor (`benches/agree_bench.py`),
with a comment on the order.
