# Phase 2 ending during the comparator decision stopped convert runs

The clock generator was rebuilt with fewer transistors around one RC ramp (rd, ck through
5.2 kOhm into about 40 fF) and two inverters of different thresholds on it, one for each phase. In
its first form both ends of phase 2 came from the ramp, so phase 2 ended 0.4 to 0.6 ns after ck rose,
the time at which the comparator regenerates. Whole convert runs on that circuit stopped with
"timestep too small" 0.37 to 0.81 ns after a rising clock edge: ss_1p08V_m20C wide at 1.673 us with
the present solver setting (gear, reltol 1e-3, trtol 5.5, 200 ps), and at 1.14 us (ss_1p08V_m20C
wide), 1.02 us (tt_1p20V_27C narrow) and 3.17 us (tt_1p20V_27C wide) with trtol 20 and a 1 ns step.
A copy of the first run with the comparator and clock nodes saved stopped at the same time. In the
last accepted step the StrongARM was regenerating (outp 0.50 to 0.34 V), the ramp inverter of
phase 2 was falling (0.87 to 0.38 V) and the NAND ahead of the dump drivers had started to turn, so
the step that failed held the comparator's decision and the turn-off of the two 70 um dump PMOS of
one side, whose charge reaches the comparator inputs through the first integrator.

Phase 2 is now also gated by t, ck inverted once, so it ends one gate after ck rises: 0.14 to
0.19 ns at ff_1p32V_m20C and 0.35 to 0.48 ns at ss_1p08V_m20C, against a decision 0.53 to 1.40 ns
after ck rises at 1 mV. This is where the flip-flop design ended it too. The high threshold was
raised so that phase 1 starts later and the gap before it stays at 220 to 337 ps, and the low
threshold so that phase 2 starts earlier, which gives phase 2 at least its old length at the slow
corners (4.63 to 4.66 ns against 4.52 to 4.54 ns at ss_1p08V_m20C in the wide range).
