# Model sweep ending at the specified full scale

The model bench's first runs at ss_1p08V_85C stopped with "SNDR peaks at the edge of the sweep".

## Cause

The sweep stopped at 0 dBFS of the specified 0.4 V. At the slow corners R1 and the DAC capacitor
are both about 10 % high, so the full scale they set lies about 1 dB above the specified one and
SNDR still rose at the last level.

## Fix

The model bench sweeps the peak levels from -12 to +4 dBFS in 0.5 dB steps. The rule that a peak
at the edge of the sweep fails the run stays, because a peak there is undecided.
