# Convert transients that stop with "timestep too small"

Whole-modulator transients at reltol 1e-3 stopped now and then with "timestep too small" (trouble
with node vdd), the time step falling to 2.5e-22 s within one point:

| Run | Setting | Stopped |
|---|---|---|
| clean-clone run of commit 20274fe | gear | ss_1p08V_m20C narrow |
| sign-off run of commit fe2b688 | trapezoidal, trtol 15, rshunt | ss_1p08V_85C narrow at 5.14 us, ss_1p08V_m20C narrow at 11.8 us and wide at 8.06 us |
| gear runs of commit 09b678c (two-finger dump switches) | gear, rshunt | none of the six that finished |
| clean-clone runs of commits 3b71d17 and 76f6557 | gear, rshunt | tt_1p20V_27C wide at 0.331 us |
| copies of the convert deck with the first RC clock generator | gear, trtol 5.5, 200 ps | ss_1p08V_m20C wide at 1.673 us |
| the same | gear, trtol 20, 1 ns wide, 2 ns narrow | ss_1p08V_m20C wide at 1.14 us, tt_1p20V_27C narrow at 1.02 us and wide at 3.17 us |
| convert with the final logic | gear, trtol 10, a tenth of a clock (2.08 ns narrow) | tt_1p20V_27C narrow at 9.787 us |

## Cause

A 0.34 us copy of the convert deck at tt_1p20V_27C wide (commit 1f1dfda) stops at the same
0.331495 us in 47 s. The last accepted points show a slow comparator decision, 2.3 ns after the
rising clock edge, with the SR latch turning in the last accepted step (bufp from 1.20 to 0.89 V
in one 200 ps step). The step that follows fails to converge, and after it every node voltage
and every device current of the circuit is NaN, so the eight-fold step cuts that follow cannot
recover and the step falls to 2.5e-22 s. The logic nodes hold a few femtocoulombs, below
chgtol (10 fC), so the truncation-error test does not shorten the step as the latch turns, and
the maximum step of 200 ps is what the Newton solve faces. Which device model returns the first
NaN was not found.

## Fix

Each variant of the 0.34 us copy was run once; "through" means it passed 0.331 us.

| Variant | Result | Analysis time against the stopped run |
|---|---|---|
| itl4 = 40, itl4 = 6, gmin = 1e-10, bypass = 1 | stopped, with identical counts of points and iterations | |
| maximum step 150 ps | through | +24 % |
| maximum step 100 ps | through | +45 % |
| trtol = 4 | through | +40 % |
| trtol = 5.5 | through | +5 % (11 % more points) |
| chgtol = 1e-16 | through | about twice |
| backward Euler (maxord = 1) | through | about twice |

trtol = 5.5 is kept in the solver options of the long transients (benches/modulator_fixture.spice).
It shortens the steps that the truncation-error test sets and so lowers the chance that a turning
latch falls into a long step, but it does not remove the failure: no setting short of a smaller
maximum step bounds the step at a latch edge. Whether a run stops is a matter of where the
chaotic trajectory puts the slow decisions, so the sign-off runs themselves are the test of the
setting.

## After the fix

In the clean-clone run of commit 3532fef all eight convert runs ran through, but the power bench,
which shares the convert fixture and its solver options, stopped at tt_1p20V_27C at 0.291 us in
exactly the same way: a slow decision, bufp falling by 0.3 V in the last accepted 200 ps step, and
then NaN. A rerun inside the deck with a 100 ps step on a stop gave the figure (0.968 mW), but the
sign-off tool counts the first attempt's "timestep too small" line in the log as a failed run, so
that rerun is not used. The power bench runs at a 150 ps maximum step instead, which passed at
typical in 3.2 CPU minutes. The convert runs keep 200 ps: ngspice repeats a run exactly, and the
eight runs of this circuit passed, but any change to the circuit or the deck draws the stops again.
Both stops came within the first 20 clocks after the supply ramp, where the loop starts at rest
and the comparator sees inputs near zero.

## Why the solve fails and the step cuts cannot recover

The stop of the power bench (commit 3532fef at tt_1p20V_27C, 0.2913 us) was reproduced in a copy
of that deck and examined with the comparator nodes saved at every point.

- The comparator input common mode was 0.28 and 0.33 V (sp, sn). In the first 20 clocks after the
  supply ramp the integrators' common mode settles, and the comparator inputs fall from 0.92 V at
  the first clock to 0.08 V at 265 ns before they recover. With the input pair near its threshold
  the StrongARM took 4.5 ns to decide, a slow drift that the truncation-error test does not see.
  Every decision slower than 2 ns in the start-up copies of this round came with an input common
  mode of 0.27 to 0.35 V.
- In the last accepted 200 ps step bufp fell from 1.20 to 0.90 V. The attempt at the next step
  failed. In that attempt, and at no earlier point of the run, the kit's r3_cmc model reported a
  voltage beyond its vmax on XRAN and XRBN of sulcus_sum and XR2P and XR2N of sulcus_int2: the
  Newton iterate had carried sn and x1p, x1n far outside the rails before the values turned NaN.
- itl4 does not limit the solve: itl4 = 3 and 4 gave identical counts, and the failed point took
  1414 iterations over its cuts, so the solve keeps iterating after it has diverged.
- The OSDI devices (PSP, r3_cmc) evaluate at prev_solve, the last iterate (src/osdi/osdiload.c
  of ngspice), and have no prediction from the accepted states, which the built-in devices use
  after a rejected step. ngspice cuts the step by eight without restoring that vector, so every
  retry starts from the NaN iterate and the step falls to 2.5e-22 s.

Steps in which a whole latch turns are common and usually converge: before the stop, 105 accepted
steps moved a latch node of the comparator by more than 0.2 V, four of them 200 ps long.
chgtol = 1e-15 (below the few femtocoulombs on the latch nodes) let the reproduction run through,
but it did not bound the step at a latch turn (with trtol 20 one 464 ps step still turned reset by
1.1 V) and it cost 1.5 times the Newton iterations on 40 clocks at ss_1p08V_m20C. No step setting
short of one far below the start-up regeneration time excludes the stop.

## What removes it

Two circuit causes were found. The first is new in this round: the first RC phase generator ended
phase 2 during the comparator's regeneration, and four of four whole runs stopped in normal
operation (doc/failures/cpu_phase2_end.md). Phase 2 now ends one gate after the clock rises, as
it did with the delay line. The second is the start-up: the comparator's slow decisions come only
from an input common mode below the input pair's threshold while the integrators' common-mode
loops settle, in the first 20 clocks after the supply ramp, which no record reads. Keeping the
comparator input common mode within range during the start-up (integrators, summing network or
the fixture's start) removes the slow decisions. That part is not in the files of this round and
stays open.

The narrow run at a tenth of a clock stopped in the first step after the clock source's
breakpoint at a rising edge, after a 1.44 ns step through a quiet loop: the dump was over, the
comparator was in reset and its inputs stood 5 mV apart at 0.6 V. A copy with the comparator and
clock nodes saved stopped at the same time and showed nothing moving. Its cause was not found.
The maximum step is now a twentieth of a clock in both ranges (doc/cpu_time.rst).
