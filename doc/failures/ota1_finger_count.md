# Fewer fingers changed OTA1's mirror ratios

To keep the extracted first integrator small, the fingers of OTA1's large devices were cut
(tail 11 to 2, common-mode share 7 to 1, loads 8 to 2). The tail and the load are mirrors of
single-finger units, and wider fingers carry more current per micron, so the fixed tail
outgrew the loads. Both outputs latched at vdd and the phase-margin bench stopped on its
common-mode check.

The mirrors keep their unit fingers (tail 11, common-mode share 7, loads 8). Only the input
pair (4 fingers, 2 a half in the common-centroid row) and the output PMOS (4 fingers) have
fewer, because neither is a mirror.
