# Convert transients that stop with "timestep too small"

Whole-modulator transients at reltol 1e-3 stopped now and then with "timestep too small" (trouble
with node vdd), the time step falling to 2.5e-22 s within one point:

| Run | Setting | Stopped |
|---|---|---|
| clean-clone run of commit 20274fe | gear | ss_1p08V_m20C narrow |
| sign-off run of commit fe2b688 | trapezoidal, trtol 15, rshunt | ss_1p08V_85C narrow at 5.14 us, ss_1p08V_m20C narrow at 11.8 us and wide at 8.06 us |
| gear runs of commit 09b678c (two-finger dump switches) | gear, rshunt | none of the six that finished |
| clean-clone runs of commits 3b71d17 and 76f6557 | gear, rshunt | tt_1p20V_27C wide at 0.331 us |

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
