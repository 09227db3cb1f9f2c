# OTA1 and OTA2 common-mode loop margin

The first cut of the common-mode loop (error pair at gm/ID 16, 40 fF sense bypass, 0.8 pF Miller capacitor) read 43 to 47 degrees in OTA2 and 55 degrees in OTA1 at tt_1p20V_27C in the narrow range. With the loop opened at cmo and cmi, the rest of the amplifier has a pair of right-half-plane poles near 1 MHz (the common-mode signal at the outputs returns through C1 and the tail node into the first stage), so the phase of the loop gain winds above 180 degrees and the margin must be read as the angle to the -1 point. The margin was raised to 57 to 62 degrees by a long, low-gm/ID error pair that lowers the loop gain, a 100 fF sense bypass that turns the sense pole into a close doublet, and a larger Miller capacitor (0.9 pF in OTA1, 0.6 pF in OTA2). The cost is a lower differential unity-gain frequency in OTA1 (180 MHz instead of 200 MHz at tt in the wide range).
