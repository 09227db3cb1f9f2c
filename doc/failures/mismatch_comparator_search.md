# Comparator threshold searched inside the converting loop

The mismatch bench first bisected a current into the summing node, with one short transient
of the whole modulator for each step. Each transient starts from its own operating point, and
the whole modulator has more than one: after the first step gmin stepping failed, the
transient fallback found other integrator states, and the summing node read -20 mV at a code
where the step before had read +5 mV.

The bench now reads the comparator threshold from the loop's own decisions: the summing-node
voltage just before each rising edge, against the bit that the flip-flop registers. The
threshold lies between the highest input decided as zero and the lowest decided as one. The
bracket is a few millivolts wide, and the comparator term weighs about 0.006 % of full scale
per millivolt, so the bracket is printed with the figure.
