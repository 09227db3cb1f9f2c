# Agreement at the slow corners

The row model_agree holds the RMS of x1 over a 256-clock run of a -6 dBFS sine, model against
transistors, to 10 %. It is not met. Two attempts are recorded, both clean-clone sign-off runs.

| Attempt | Model | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| commit 88aec59 | dump step between clock edges, one noise seed | 3.03 % | 1.67 % | 11.07 % | 6.65 % |
| commit 06ef5e8 | settled dump step with the share after the edge (dac_tail), mean of 16 noise seeds, the last dump's tail carried into the start | 0.39 % | 12.84 % | 4.64 % | 3.35 % |

In both, the model's RMS of x1 is below the circuit's. In the second, at ss_1p08V_85C the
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

The cause is not found. The row stays on the pending list with its figures.
