# OTA1 open-loop gain and flicker corner

The first cut meets its white-noise target (6.5 nV/rtHz at tt_1p20V_27C, 8.0 nV/rtHz at ss_1p08V_85C, differential, input-referred) but not the flicker corner or the DC gain. The input-referred density is 254 nV/rtHz at 1 kHz, which puts the flicker corner near 1.5 MHz against a 50 kHz limit, and the DC gain with 20 kohm loads is 43 dB at tt and 40 dB at ss_1p08V_85C against 50 dB. The cause is the small gate area of the input pair and loads (16 um2 and 10 um2 a device) and the short output devices (L = 0.25 um), whose gm/gds is near 15 to 40 in this kit. A fix needs roughly 30 times the gate area in the input pair and loads, which adds picofarads at the virtual grounds, and longer output devices, which lower the output pole, so it must be traded against the loop bandwidth and phase margin.
