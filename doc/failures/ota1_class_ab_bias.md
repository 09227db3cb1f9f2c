# OTA1 class-AB gate bias

The gates of the output NMOS (gnp, gnn) are coupled to the first-stage outputs by 1 pF and take
their DC level from the replica diode nab through 100 kOhm of rppd. The time constant is 100 ns,
about 125 ns with the resistor and the capacitor 10% high at the ss corners, so the gates settle
to 1% within 0.6 us (58 clocks at 96 MHz). Below about 1.5 MHz the output NMOS is a current
source of about 90 uA, and the DC gain comes from the output PMOS alone.

The first circuit used a 0.15 um by 80 um NMOS in triode as the resistor. Its resistance was
14.9 MOhm at tt_1p20V_27C and 0.52 MOhm at ff_1p32V_m20C, so the gates took about 8 us to settle
at typical and the output current in a convert run was set by the supply ramp. rppd spreads by
10%, not by a factor of 30.

The resistor adds noise at the gate (about 44 nV/rtHz at 85 C), which reaches the input divided by
the first-stage gain. It reads 1.4 nV/rtHz a side in the noise bench before the DAC noise gain.
A larger resistor with a smaller capacitor would raise it.
