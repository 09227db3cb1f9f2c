# Fewer fingers changed OTA1's mirror ratios

To keep the extracted first integrator small, the fingers of OTA1's large devices were cut
(tail 11 to 2, common-mode share 7 to 1, loads 8 to 2). The tail and the load are mirrors of
single-finger units, and wider fingers carry more current per micron, so the fixed tail
outgrew the loads. Both outputs latched at vdd and the phase-margin bench stopped on its
common-mode check.

The mirrors keep their unit fingers (tail 11, common-mode share 7, loads 8). Only the input
pair (4 fingers, 2 a half in the common-centroid row) and the output PMOS (4 fingers) have
fewer, because neither is a mirror.

The same cut was tried again on the drawn block, to shorten the whole-modulator transients: input
pair 4 to 2 fingers, loads 8 to 4, output PMOS 4 to 2. On the extracted block (pm_ota1,
`signoff sim` at ff_1p32V_m20C and tt_1p20V_27C) the output common mode rose by about 30 mV, the
DC gain fell by 1.7 dB and the common-mode margin by 5 deg (48.4 deg at ff_1p32V_m20C narrow). The
loads are mirrors of XMPL again, and the pair's single 56 um fingers each carry a whole drain
strip, which doubles the drain junction on ap and an. OTA1 keeps its fingers. Only the DAC's
switches and the C1 range switches, which are neither mirrors nor on OTA1's inner nodes, were
cut (ip/sulcus_dac.spice, ip/sulcus_int1.spice).
