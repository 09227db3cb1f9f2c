# Operating points found only by the transient fallback

The pm_ota1, pm_ota2 and noise benches reached some of their operating points only through
ngspice's transient fallback, after gmin and source stepping failed. The pm benches stop if an
output common mode is more than 0.1 V from vcm, so a wrong answer is caught, but a node may be
left unsettled.

The pm_ota1 and noise benches hold a .nodeset at the integrator outputs and at the class-AB gates
of OTA1, and those gates now hang on a resistor. Two causes of the fallback were found.

| Case | Cause | State |
|---|---|---|
| wide = 1 | the plates of the narrow-range halves of C1 and C2 floated in the wide range, joined only to capacitors and an open switch. With a 10 GOhm shunt on every node (`.options rshunt=1e10`) plain Newton converged, and the plates settled at 0.08 V and 0.17 V instead of about 0.8 V. | fixed by the keeper switches (XMKP, XMKN) in sulcus_int1 and sulcus_int2 |
| ss_1p08V_m20C, both ranges, pm_ota1 and noise | the common-mode loops of OTA1 and OTA2 are very sensitive to the starting point. A .nodeset of cmo1 within 5 mV of its solution (0.4355 V) converges, one 6 mV lower does not. | open |

Do not use the shunt as a workaround. It adds the thermal noise of 10 GOhm to every node, and on a
capacitive node that noise is large in the band (it raised the noise figure by about 7 nV/rtHz with
the floating plates). A corner-independent starting point for the common-mode loops, for example a
.nodeset derived from a replica of XMG in the testbench, is the next thing to try.

In the clean-clone run of commit 3532fef, on the extracted block with merged fingers, pm_ota1
reached every operating point without the fallback (source stepping converged at ss_1p08V_m20C).
pm_ota2 still noted the fallback once, and the noise bench of `signoff/sulcus_int1.toml` noted it
at ss_1p08V_m20C, where gmin and source stepping each stop on a singular matrix at the node
between the two R1 segments of the positive side (`xint1.net_247_5_83_2`). That node joins only
two rppd resistors, so the singular matrix means that the kit's resistor model gave no conductance
at some point of the stepping. It was not traced further.

## Later repair

The pm benches and the noise bench now carry nodesets near the resting state of both amplifiers,
the bias lines and the gating of the DAC's second slice, written relative to vdd where a node hangs
from it. With them every operating point of pm_ota1 and pm_ota2 at the four corners in both ranges
(commit e7e557d) and of the noise bench at the four corners in both phases (commit c0868a0)
converged by plain Newton, without gmin or source stepping. Without the nodesets on the slice-2
gate outputs the wide-range point of the pm benches still fell back to stepping.
