# Input-referred noise above the limit at typical

The noise bench reads 41.7 nV/rtHz at tt_1p20V_27C against 35 nV/rtHz. Its lines are R1 15.7,
DAC kT/C 11.2, OTA1 noise sampled on C_D 11.4, OTA1 times the DAC noise gain 26.0, second
integrator 23.6 and the rest 0.9 nV/rtHz. The first-integrator and second-integrator lines are
dominated by flicker noise of the input pairs and PMOS loads of both OTAs, whose gate areas are
16 um2 or less (flicker corner near 1.5 MHz in OTA1). It is not fixed yet. The fix is about 30
times the gate area in the input pairs and loads of OTA1 and OTA2, traded against the loop
bandwidth.
