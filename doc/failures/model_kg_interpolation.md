# Resonator gain read between sweep points

The model bench's resonator gain kg read about 2 % high at typical. A test with the node voltages
of an ideal loop on the bench's own frequency grid read it 3 to 43 % high.

## Cause

The node voltages were interpolated linearly between points of a 20-point-per-decade sweep, right
beside the resonance, where they change far from linearly.

## Fix

Every ratio is taken at the sweep point nearest to its target frequency, never between points
(`benches/model/blocks.py`). The test on the ideal loop then reads kg within 1 %.
