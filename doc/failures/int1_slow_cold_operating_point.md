# First integrator operating point at the slow cold corner

The one-clock DAC bench (`benches/int1_dump.sp`) found no operating point at ss_1p08V_m20C in
either range. Gmin stepping, source stepping and the transient start-up all failed, and the node
table of the failed run was NaN throughout.

Two parts of the circuit caused it, and each was enough to defeat gmin stepping:

| Cause | Where | Effect |
|---|---|---|
| The switched half of the C1 bank floats in the wide range. Its plate c1bp sits between 4 pF and an off switch, so only junction leakage sets its DC level, and at -20 C that leakage is too small for the solver. | sulcus_int1 | gmin stepping fails in the wide range at every corner, and the run needs the transient fallback even at typical |
| The bias block had a self-biased cascode-gate branch with a second, zero-current solution. | sulcus_bias | gmin stepping fails on the bias block alone at ss_1p08V_m20C |

With the clock generator in the same deck the transient fallback then failed too. Replacing the
bias with ideal sinks and giving c1bp a DC path made gmin stepping converge at once.

## Fix

- In the wide range a minimum NMOS (XMKP, XMKN, gate on wide) ties c1bp to x1p, so the idle half
  of the bank is shorted across itself. It carries no charge and adds only its plate parasitic to
  the output load. In the narrow range the device is off.
- The bias block takes its cascode gate from the drop of ibias across a resistor, so it has one
  state only (see `bias_mirror_headroom.md`).

The dump bench now converges by gmin stepping at all four corners in both ranges.

The C2 bank of sulcus_int2 has the same floating plate (c2bp, c2bn) in the wide range. With the
two fixes above the bench converges in spite of it, but that plate should get the same tie.
