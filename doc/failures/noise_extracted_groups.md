# Noise lines of the extracted first integrator read zero

The noise post groups each noise generator by its hierarchical name (xint1.xr1, xint1.xota).
The extracted first integrator is flat, with instances named X0 to X250, so R1 and OTA1 read
0 nV/rtHz and their noise fell into the ungrouped line, which the DAC noise gain does not
multiply. The total read low.

The post now reads the run's netlist and groups each extracted device by the nets it touches:
poly resistors on the input and virtual-ground nets are R1, and any device on an inner net or
port of the amplifier is OTA1. A run in which either group is empty fails.
