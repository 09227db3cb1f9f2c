# OTA1 common-mode loop margin

## Design

The common-mode error amplifier (XME0 to XMD2) compares the sensed output common mode with vcm.
Its output is copied by XMF into the diode XMG, whose gate (cmo) drives XMTC, a share of about a
third of the input-pair tail. The loads are fixed and degenerated, so their noise and mismatch do
not pass through the common-mode loop, and every device in the loop is small, so its poles sit
above 400 MHz.

With the loop opened at cmo and cmi, the rest of the amplifier has a pair of right-half-plane poles
near 1 MHz, because the outputs' common mode returns through C1 and the tail node into the first
stage. The phase of the loop gain therefore winds above 180 degrees, and the margin is read as the
angle to the -1 point at the highest unity-gain crossing.

## Attempts

| Attempt | Common-mode margin | Cause |
|---|---|---|
| Loop into the gates of the large loads (140 um2 each) through a 10 uA diode | 11 deg at tt_1p20V_27C | 1.3 pF on cmo against a weak diode puts a pole near 10 MHz |
| Loop into a small share of the loads | 30 to 35 deg | the share's flicker noise needs area, so the pole stays low; long (2 um) diodes added a pole near 100 MHz |
| Loop into a tail share with short diodes | 48 to 56 deg | the phase settles near -125 deg above 10 MHz, so the margin depends on the crossing |
| as above, Rz = 1.5 kOhm and Cc = 1 pF | 59 deg at ff_1p32V_m20C, narrow | the differential loop's zero moves below its crossing in the narrow range |

A nulling resistor of 1 kOhm is close to 1/gm2 in the narrow range, where the bias halves, so the
zero disappears there and both loops lose margin. 1.5 kOhm stays above 1/gm2 in both ranges. 2 kOhm
puts the zero so low in the wide range that the differential loop crosses near 450 MHz with 42
degrees.

The tail share has one more property to watch. The fixed part of the tail (XMT) and the loads come
from different references, so their ratio moves with the drain voltages. The common-mode loop makes
up the difference with an error voltage at its input, and the output common mode moved by up to
60 mV until XMT was sized down to 11 units, so that the share runs near its nominal current at
typical.
