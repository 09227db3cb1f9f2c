# Mismatch row on typed-in typical figures

The mismatch post script added each sample's offsets and DAC asymmetry to the typical means of
the convert bench, the typical R1 and the typical plate step, all typed in from earlier runs. Its
DAC charge was the voltage step across the plates, about 0.8 V whatever C_D holds, so a change of
C_D did not reach the figure, and every later change of the circuit left the row reporting the old
one. The systematic offset and asymmetry were also counted twice, once in the typical means and
once in the sample's own terms.

## Fix

Every term now comes from the sample's own run. OTA1's offset is read at the first point, R1 from
an operating point, the comparator's threshold from its own decisions, the charge of a dump from
the first integrator's steps against the input charge (the input steps to +0.25 and -0.25 FS after
two clocks), and the asymmetry between the two states from the charge each state's dump takes from
the references. The only reference is the design charge of a dump, the specified full scale times
the clock period over twice R1. The figure is the largest error of the -0.5, 0 and +0.5 FS levels
that these terms make, and the row holds it to 0.7 % FS, the typical limit less the other lines of
the conversion budget. The printed means add the terms to the means of the ideal loop over the
convert bench's records, for comparison with a whole-circuit sample.
