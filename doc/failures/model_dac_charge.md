# DAC charge that the model takes in the narrow range

The model takes k1 and the DAC charge from one transient of the first integrator with the clock
generator's phases: a steady input of 0.1 FS from the first clock and dumps of alternating sign,
x1 read at each rising edge of ck. At tt_1p20V_27C this gave (model bench run by hand on the
extracted first integrator):

| Range | k1 from the AC sweep | k1 from the steps | dump step over k1 |
|---|---|---|---|
| wide | 0.3462 | 0.3296 | 1.012 |
| narrow | 0.3461 | 0.3168 | 1.173 |

In the wide range this agrees with the loop: the convert bench's typical error of 0.17 % FS asks
for a ratio near 1, and a fit of the whole circuit's x1 steps in an agreement run gave 1.019. The
first version took the dump step mid-phase 1 against the AC k1 and read 0.944, because the
integrator's step per unit of charge in the transient is about 5 % smaller than the AC sweep at
a tenth of the clock says.

## Open

In the narrow range the ratio of 1.17 would make the averaged bitstream about 7 % FS short at
0.5 FS, where the convert bench reads 0.75 % FS at typical. The cause was not found. The slices
of the narrow DAC differ (8.53 and 8.92 um squares, 0.68 and 1.33 kOhm), but that accounts for a
few percent at most. The dynamic range hardly depends on it: with the other typical parameters,
ratios of 1.0, 1.1 and 1.2 give 72.5, 73.1 and 72.3 dB in the narrow range, within the half-dB
grid of the sweep.
