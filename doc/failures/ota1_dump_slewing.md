# OTA1 slews on the DAC dump

The DAC dumps up to 465 to 560 uA (peak) into the first virtual grounds with a time constant of
about 0.5 ns at tt, because its switches and not its series resistor set the time constant at the
slow cold corner. OTA1's loop (180 MHz in the wide range, 90 MHz in the narrow) cannot follow, so
the differential virtual ground moves by 0.22 V (wide) and 0.41 V (narrow) at tt, and the first
integrator rings for several nanoseconds after each dump in the narrow range. The loop still
converts within the typical row, because the charge lost through R1 is systematic and was trimmed
out with C_D. It is not fixed yet. The fix is a slower dump (larger series resistor with wider
switches) together with more output current and loop bandwidth in OTA1, checked at every corner
with the int1 dump bench.
