# DAC dump targets missed with OTA1 settled

The dump bench now starts from the circuit's own operating point, so OTA1's class-AB gates sit
within 3 mV of their resting level over the measured dumps. Read that way on the extracted first
integrator of commit a2e9afc (doc/bench_records.rst), the dump misses four of its design targets.

| Target | Misses |
|---|---|
| excursion 150 mV or less | narrow range at every corner: 207.1, 197.4, 169.3 and 208.9 mV at tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m20C and ff_1p32V_m20C |
| residue 0.7 % or less | narrow range -1.35 % (tt_1p20V_27C), -2.83 % (ss_1p08V_85C), -1.13 % (ss_1p08V_m20C); wide range +1.33 % (ss_1p08V_m20C) |
| delivered charge within 1.5 % of what C_D holds | wide range at ff_1p32V_m20C, 245.3 fC against 239.9 fC (ratio 1.023) |
| output device peak 1.3 times the peak dump current or more | every corner in both ranges: the largest, XMOP, reaches 0.69 to 1.19 times the dump peak |

The narrow-range excursion follows the dump time constant, which does not double with the phase
(review finding V12). The output devices follow the first stage's slew through XCBP instead of the
dump (V13). The negative residues mean that C_D is driven past zero in phi2. Neither they nor the
charge excess at ff_1p32V_m20C wide were traced further. No circuit was changed, and these targets
stay open until the repairs of V12 and V13.
