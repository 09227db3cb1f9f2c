# DAC charge and the clock edge

The model takes k1 and the DAC charge from one transient of the first integrator with the clock
generator's phases: a steady input of 0.1 FS from the first clock and dumps of alternating sign.
The first version read x1 in the middle of phase 1 against the AC sweep's k1 and gave 0.944 for
the charge of a dump over the design charge at tt_1p20V_27C in the wide range, where the convert
bench's typical error of 0.17 % FS asks for a ratio near 1. The second read x1 at each rising edge
of ck, with k1 from the same steps, and gave 1.012 wide but 1.173 narrow, where the convert bench
reads 0.75 % FS.

## Cause

The integrator's step per unit of charge in the transient is about 5 % smaller than the AC sweep
at a tenth of the clock says, so k1 must come from the same transient as the charge. And part of
each dump reaches C1 only after the next clock edge, of either sign: at the edge, x1 still holds
the narrow bank's share of charge in flight through the range switch, or is still rising at the
slow corners. Between edges, with alternating dumps, that share of the last dump subtracts from
this one, so the edge steps overstated the narrow range's charge.

## Fix

The charge and k1 come from the settled steps (middle of phase 1 to the next), which give 0.990
wide and 1.029 narrow at typical. The steps between edges give the share after the edge, which
the model carries as its own term, dac_tail: -0.009 wide and -0.065 narrow at typical, and down to
-0.20 narrow at ss_1p08V_85C (model bench runs by hand on the extracted first integrator).
