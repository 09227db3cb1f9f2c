# OTA2 common-mode loop against large loads

The loads of OTA2 (XM3, XM4) take the CMFB output at their gates, so every square micron added
against flicker noise also loads cmi. With the loads at 12 x 1 um and the error pair at gm/ID 17,
the diode XMD1 alone drove cmi and the common-mode margin read 38 to 44 degrees at tt_1p20V_27C and
ff_1p32V_m20C. Splitting the CMFB tail and degenerating the error pair with 30 kOhm lowered the loop
gain but left 51 to 55 degrees, because the pole at cmi stayed where it was.

The fix is XRD, 6 kOhm between cmo and ed. It carries no bias current, and for the error signal it
sits in parallel with the two diodes, so it lowers the CMFB gain and raises the pole at cmi by the
same factor. With it the margin reads 59 degrees or more at every corner in both ranges. Because
the lower gain also raises the systematic output offset, XMD1 and XMD2 are drawn 1/3.5 of XM3 rather
than 1/3, which brings the output common mode back within 25 mV of vcm.

Loads of 20 x 2 um (40 um2) lowered the int2 line of the noise bench from 5.3 to 4.5 nV/rtHz at
ss_1p08V_85C, but took the common-mode margin down to 35 degrees at ff_1p32V_m20C, wide range, so
you should not enlarge them without a faster cmi node.
