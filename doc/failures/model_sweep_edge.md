# Model sweep ending at the specified full scale

The model bench's first runs at ss_1p08V_85C stopped with "SNDR peaks at the edge of the sweep".

## Cause

The sweep stopped at 0 dBFS of the specified 0.4 V. At the slow corners R1 and the DAC capacitor
are both about 10 % high, so the full scale they set lies about 1 dB above the specified one and
SNDR still rose at the last level.

## Fix

The model bench sweeps the peak levels from -12 to +4 dBFS in 0.5 dB steps. The rule that a peak
at the edge of the sweep fails the run stays, because a peak there is undecided.

## The planted fault without a figure

The planted fault of the summing capacitors (`tests/faults/sum_cap_decimal.patch`) made the loop
overload early, and at ff_1p32V_m20C its SNDR peaked at the low edge of the sweep (-11 dBFS). The
model bench stopped without a figure there, and the faults check counts a row that gives no value as
not failed, so it reported the fault as not caught (clean-clone run of commit 88aec59). The peak
levels now start at -24 dBFS and the floor levels run from -60 to -30 dBFS; the faulty loop reads
41 to 47 dB at the four corners.

## The summing network's weight at the fault

With the same fault the summing network's pole fell to about 2 MHz, and its sweep, which started
at 100 kHz, saw a phase of 3 degrees at its first point, so the weight was refused as not real. The
sweep now starts at 1 kHz (`benches/model/sum.sp`).
