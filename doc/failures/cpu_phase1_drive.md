# Phase 1 lines driven from the ramp inverter were slow

In the first RC phase generator the inverter that cuts phase 1 from the ramp rd drove the p1b line
directly, and p1 through an inverter. Its input is the ramp itself and its pull-down is weak by
design, so p1b took 256 ps to rise and 651 ps to fall at tt_1p20V_27C (83 and 84 ps with the
delay-line generator) and 350 and 944 ps at ss_1p08V_m20C, on the charge switch PMOS and the
slice 2 gating.

The ramp inverter now drives only the input of an inv_4 for p1, and a second inv_4 drives p1b from
p1. In the whole modulator p1b takes 52 to 124 ps over the locked corners (55 to 127 ps before). p1 rises in
100 to 193 ps against 72 to 161 ps before, because its input still follows the slow edge of the
ramp inverter. That edge turns the charge switches on, which phase 1 has about 5 ns to complete.
