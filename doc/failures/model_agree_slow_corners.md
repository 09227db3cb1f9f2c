# Agreement at the slow corners

The row model_agree holds the RMS of x1 over a 256-clock run of a -6 dBFS sine, model against
transistors, to 10 %. Two attempts missed it in clean-clone sign-off runs. A third, computed by hand on the data of the
second and then built into the bench, meets it.

| Attempt | Model | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| commit 88aec59 | dump step between clock edges, one noise seed | 3.03 % | 1.67 % | 11.07 % | 6.65 % |
| commit 06ef5e8 | settled dump step with the share after the edge (dac_tail), mean of 16 noise seeds, the last dump's tail carried into the start | 0.39 % | 12.84 % | 4.64 % | 3.35 % |
| commit b85d60d | as above, with the capacitance on each virtual ground | 5.67 % | 7.74 % | 4.52 % | 5.09 % |

In the first two, the model's RMS of x1 is below the circuit's. In the second, at ss_1p08V_85C the
circuit reads 0.263 and the model 0.230, with a spread of 0.006 over the seeds, so the gap is no
draw of the pattern. x2 shows it more: 0.145 against 0.111 there, and 10 to 13 % low at the other
corners.

## What was tried on the data of the second run

These were computed by hand from that run's printed block parameters and its circuit waveform
(`scripts/agree_start.py` for the starting state, the rest with the model directly). None changes
the bench.

- Starting states 1 mV away move the figure by 0.83 points at typical and 3.57 points at
  ss_1p08V_85C, so at the hot slow corner the figure is not settled by the sine alone.
- The dump as its step between edges, as its settled step, or as the share before the edge, with
  and without the tail: the worst corner reads 9.0 to 12.8 %, and the variant that helps one slow
  corner hurts the other. The two variants whose worst corner stays under 10 % (9.0 and 9.1 %)
  leave the share after the edge out of the charge or count it twice, so the model's DC transfer
  would no longer hold the dump's charge, and they were not taken.
- k2 raised by 5 and 10 %, because a fit of the circuit's x2 steps against x1 reads 6 to 7 % above
  the AC sweep's k2: ss_1p08V_85C stays at -10.6 % or worse.
- A coupling of x2 into x1 through the summing network and OTA1's output resistance, since a fit
  of the circuit's x1 steps weighs x2 by 0.18 a clock at ss_1p08V_85C against 0.014 at typical: no
  weight from 0 to 0.2 a clock brings that corner within 10 %.

## Third attempt: capacitance on the virtual grounds

The model's integrators had no capacitance on their virtual grounds. In the AC sweep of both
integrators in place, the input resistor's current splits between C1 and the virtual ground's own
capacitance, and since the virtual ground lags x1 by about 90 degrees the two can be told apart by
phase. Fitted at a twentieth, a tenth and a fifth of the clock, the first integrator's virtual
ground holds 0.39 to 0.50 of C1 (about 1.7 pF a side, mostly OTA1's input pair) and the second's
0.14 to 0.19 of C2, in the wide range at the four corners of the second run. With that term in
the model (the virtual ground's equation divided by one plus the ratio), the figure on the data of
the second run reads 4.74 % at tt_1p20V_27C, 7.01 % at ss_1p08V_85C, 4.52 % at ss_1p08V_m20C and
5.08 % at ff_1p32V_m20C, every corner within 10 %.

At first it was not taken into the benches, because in the narrow range the fit did not hold: the ratio read from
the same sweep moves from 0.06 to 0.26 at ss_1p08V_85C as the three points move down by an octave
each, and the second integrator's comes out negative, because the range switches put a resistance
in series with the second half of each capacitor bank, which the fit has no term for. The fit also
books the resonator's current into the first virtual ground as capacitance, which a test of it on
an ideal loop reads as 0.011 of C1 too much. With the wide-range ratios the model's dr_wide at
ss_1p08V_85C falls from 61.60 to 60.45 dB, and with half of them in the narrow range dr_narrow
rises from 66.1 to about 68 dB there.

## Fix

The fit now takes each capacitor bank as two equal halves, one behind a series time constant
searched on a grid (zero in the wide range, where the second half is idle), with five points from a
fortieth of the clock to 0.4 of it, and fits the resonator's current into the first virtual ground
as a third term (`virtual_ground_ratio` in `benches/model/blocks.py`). The model takes both ratios
(c_vg1 and c_vg2). In the clean-clone run of commit b85d60d they read 0.39 to 0.50 (first) and 0.14 to 0.18 (second) in the
wide range, and 0.20 to 0.37 and 0.06 to 0.08 in the narrow range, and model_agree read 4.52 to
7.74 %, the worst at ss_1p08V_85C. The term costs the wide range's dynamic range at
ss_1p08V_85C, now 60.36 dB, and raises the narrow range's there to 68.11 dB.
