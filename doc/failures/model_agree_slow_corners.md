# Agreement at the slow cold corner

In the clean-clone run of commit 88aec59, model_agree read 11.07 % at ss_1p08V_m20C against 10 %,
and 1.67 to 6.65 % at the other corners.

## Cause

Two things. The model's dump was the step between clock edges, with no share of the dump arriving
after the edge, so it missed the part of the charge that the slow corners deliver late
(doc/failures/model_dac_charge.md). And one 256-clock run is one draw of the loop's pattern: on the
data of that run, a change of 1 % in the dump step moved the figure by up to 5 points, and runs of
the model with 16 noise seeds spread their RMS of x1 by 1.3 to 5.4 % of the circuit's.

## Fix

The model carries the share of each dump that arrives after the edge (dac_tail), and the
agreement bench compares the circuit's RMS of x1 with the mean over 16 seeded runs of the model
from the same start and input, printing the spread beside it. Recomputed on the data of that run
with the new parameters, the figure reads 0.06 to 7.76 %, the largest at the slow corners, where
the model's RMS is 7 to 8 % below the circuit's. That bias is not explained.
