# Dynamic range step near the nominal RC product

The dynamic range of the loop, swept against the RC scale relative to its design point, is not
smooth. Below a scale of about 0.95 the SNDR curve flattens between -7 and -2 dBFS, and its
maximum moves from about -2 dBFS to about -6.5 dBFS, so the dynamic range drops by 4 to 5 dB within
one step of 0.025. The fast-minus-slow imbalance against the centring factor therefore jumps by
about 5 dB between 1.15 and 1.2.

design/coefficients.py does not search for the exact balance, which would sit on this step and
move with every change of the loop. It evaluates the imbalance at five centring factors from 1.0 to
1.2 and takes the zero of a straight-line fit, which gives 1.117. The noise of each figure is
reduced by averaging the in-band noise over two tones and smoothing it over 2 dB of input level
before the peak is taken.
