# pm_ota2 operating point at the slow cold corner

With nodesets at the integrator outputs, pm_ota2 reaches its operating point directly at
tt_1p20V_27C, ss_1p08V_85C and ff_1p32V_m20C in both ranges, and at ss_1p08V_m20C in the narrow
range. At ss_1p08V_m20C in the wide range, gmin and source stepping still fail and ngspice falls
back to a transient operating point, even when every node of both integrators is given a nodeset
at its final value.

The cause is xint1.c1bn, the idle plate of the C1 bank in the wide range. Its only DC path is the
leakage of the open bank switches, which is too small at -20 C. A bisection that placed 1 TOhm from
single nodes to ground found that this one node is enough to make the operating point converge
directly. The bank switch and its plate belong to sulcus_int1, so the fix (a defined DC level for
the idle plate in the wide range) is made there. The C2 bank plates of sulcus_int2 (c2bp, c2bn) are
idle in the same way, but did not stop the operating point in any run.
