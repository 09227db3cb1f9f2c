# Comparator: SR latch loading gave hysteresis

In the first cut the StrongARM outputs drove the NAND SR latch directly. Both outputs fall through mid-rail before they separate, so the NAND whose other input is high starts to switch and its Miller capacitance slows only one side. At tt_1p20V_27C with the outputs on the upper NAND inputs, a +2.6 mV input was decided as negative. With the outputs moved to the lower inputs the threshold still moved with the stored bit, by +89 µV and -160 µV (about 250 µV of hysteresis).

The fix is a kit buffer (sg13g2_buf_1) on each StrongARM output ahead of the latch. Both buffers are in the same state whatever the latch holds, and the two thresholds now agree within the 0.6 µV search step. The buffers add about 0.1 ns to the decision time at tt_1p20V_27C.
