# Bit latch: a pass gate at its input disturbed the SR latch

The falling-edge register of the comparator (sg13g2_dfrbp_1 and its clock inverter, 36
transistors) was first replaced by a latch open while ck is low, whose input was a pass gate from
the SR latch's reset node, with a weak keeper on the latch node. Each time ck fell and the stored
bit differed from the new one, the pass gate shared the latch node (about 8 fF) with reset, which
the 0.74 um NMOS of its NAND holds. set and reset then moved by 207 mV at ss_1p08V_m20C, 271 mV at
tt_1p20V_27C and 323 mV at ff_1p32V_m20C while ck was low, in a testbench of the clock generator,
comparator and DAC with the input changing sign every clock. The SR latch did not flip, but it
must hold its decision through the whole low phase.

The input is now a clocked inverter driven from set, which loads the SR latch with two gates only.
set and reset move by 18 to 30 mV while ck is low at every locked corner, the same as the coupling
of the StrongARM's reset edges, and q moves by less than 17 mV while ck is high. The latch takes 10
transistors (clock inverter, clocked inverter, output inverter and a weak keeper of 0.15/1 um).
