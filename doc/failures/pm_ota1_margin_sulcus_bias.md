# OTA1 margins with sulcus_bias

The phase-margin benches bias both OTAs through sulcus_bias, fed with 10 uA into ibias, as the
noise and dump benches do. OTA1 now runs at ib1 = 20.0 to 20.2 uA in the wide range and 10.0 to
10.1 uA in the narrow range, where the earlier bench mirror gave it 12 to 21% more. Both pm rows of
OTA1 still meet their 55 degree limit, but the common-mode loop misses the 58 degrees that the plan
asks of every OTA1 loop with sulcus_bias and the drawn wiring.

| Figure (extracted block) | ff_1p32V_m20C, narrow | tt_1p20V_27C, narrow | ff_1p32V_m20C, wide | Plan target |
|---|---|---|---|---|
| cm_deg (CMFB probe) | 55.75 deg at 24.1 MHz | 58.70 deg at 17.9 MHz | 59.52 deg at 38.9 MHz | 58 deg |
| dm_deg | 58.63 deg at 95.3 MHz | 63.45 deg at 72.4 MHz | 64.38 deg at 186 MHz | 58 deg |

With the bench mirror the same corner read 56.41 and 60.03 degrees. The lower current moves the
differential crossing from about 120 MHz to 95 MHz, and the common-mode loop loses most where its
gain is highest (ff_1p32V_m20C). OTA2 keeps at least 60.45 degrees in every loop.

The cause lies in OTA1, not in the bench. The common-mode correction still enters at the tail of
the large input pair, whose phase stays near -120 degrees from 10 to 30 MHz, and the share of the
tail that the correction controls doubles from the slow to the fast corner (review findings V7,
V14 and Q2). The fix is the one planned there: the correction closed around the Miller stage and a
share that stays within 20% of nominal, and the CMFB nets of the drawn block kept short. No bench
setting is changed to recover the margin.
