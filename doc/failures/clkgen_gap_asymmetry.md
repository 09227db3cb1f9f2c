# Clock generator: unequal non-overlap gaps

The first phase generator delayed ck by a buffer and a delay cell and decoded phase 2 with a three-input NOR. The NOR output rises through three series PMOS devices, so the gap before phase 2 was 460 to 530 ps at ss_1p08V_m20C, while the gap before phase 1 was only 133 ps at tt_1p20V_27C and less at the fast corner.

Both phases are now decoded by NAND gates from taps of one inverter delay line, so each gap is set by the number of stages between its two taps. One long-channel stage between the first two taps stretches only the gap before phase 1. The gaps are now 161 to 164 ps at ff_1p32V_m20C and 382 to 414 ps at the slow corners.
