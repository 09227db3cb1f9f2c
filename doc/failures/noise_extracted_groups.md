# Noise lines of the extracted first integrator read zero

The noise post groups each noise generator by its hierarchical name (xint1.xr1, xint1.xota).
The extracted first integrator is flat, with instances named X0 to X250, so R1 and OTA1 read
0 nV/rtHz and their noise fell into the ungrouped line, which the DAC noise gain does not
multiply. The total read low.

The post now reads the run's netlist and groups each extracted device by the nets it touches:
poly resistors on the input and virtual-ground nets are R1, and any device on an inner net or
port of the amplifier is OTA1. A run in which either group is empty fails.

## Second repair

That grouping matched the devices by the pattern `.xint1.x<number>`, which the multi-finger names
written by `scripts/merge_fingers.py` (XM7, XM16) do not fit, so OTA1's transistors fell into
"other" and the ota1 group kept only its resistors, which passed the empty-group check. At
tt_1p20V_27C wide the post then printed 3.16 nV/rtHz for OTA1 where 8.48 was right. The post now
matches each generator to its netlist instance by the whole name and fails when any transistor of
xint1 fits no group, and its test runs on a netlist that the merge script writes.
