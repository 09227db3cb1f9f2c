# Dump deck's guess of the bit latch

The model bench's DAC run, and the dump bench it was cut from, fell back to the transient
operating point at ss_1p08V_m20C in the wide range: gmin stepping and source stepping failed. The
dump bench had done so unnoticed, since it is a make target outside CI.

## Cause

Both decks hold the comparator's SR latch with set low by `.ic` and guessed the bit latch's output
high. With ck low the bit latch is open and follows set, so set low gives q low. The guess pushed
Newton towards a state the clamps forbid, and at the slow cold corner it found no solution.

## Fix

The guess was changed to q low and qb high in `benches/int1_dump.sp` and `benches/model/dac.sp`.
The operating point then converges without any stepping at ss_1p08V_m20C (run by hand on the
deck of the failing model run).
