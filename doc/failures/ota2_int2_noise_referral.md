# Second-integrator noise read through x1

The noise bench refers every device to the input through v(x1p, x1n). For the devices of the
second integrator this overstates their effect, because their noise returns to x1 through R_g,
whereas the comparator sees the summing node. For R2 in series with the integrator input, the
transfer to x1 over the transfer of the input to x1 is 1.14 from 1 kHz to 15 kHz and falls as 1/f
above about 65 kHz. The same ratio taken at the summing node (sp, sn) is 0.0014 at 1 kHz and rises
as f, reaching 0.23 at 1 MHz (ss_1p08V_85C, wide range, AC runs of a copy of the bench). Below
100 kHz, where flicker noise lives, the bench therefore weights OTA2 and R2 by up to 800 times more
than the loop does.

In addition, the bench connects sg13g2_inv_1 as `XINV wide wideb vdd 0`, while the kit's port order
is Y A VDD VSS. Its output drives wide, which the source already holds, and wideb floats near 0.62 V.
Every range switch gated by wideb is then half off. In sulcus_int2 this opens the resonator bypass,
so R_g reads 2.25 times its wide-range value and the int2 line drops. At ss_1p08V_85C the new
second integrator reads 5.3 nV/rtHz in the bench as it is and 12.9 nV/rtHz with the inverter ports
swapped, of which R2 alone is 6.7 nV/rtHz.

R2 is 11.6 kOhm against 2 pF (4 pF narrow) to keep its share down. You can only lower it further by
a larger C2, because the loop coefficients fix R2 C2. Fixing the bench (inverter ports, and a
referral at the summing node for the int2 line) is outside the second integrator.
