Recorded bench results
======================

These benches are make targets. No row of the specification holds them, so ``signoff run`` does
not run them, and their results are recorded here, failures included. Every figure is from the
schematic, simulated with ``signoff sim`` on the netlists of this repository's last commit that
touched ``ip/`` before the record was made.

DAC charge into the first integrator (``make dump``)
----------------------------------------------------

``benches/int1_dump.sp`` runs eight clocks of sulcus_int1 with its real loads (sulcus_int2,
sulcus_sum and sulcus_comp), driven by sulcus_clkgen with a registered bit that alternates every
clock, and a zero input through 25 Ohm. It prints the mean of the step of x1 over dumps 4 to 7 and
the ratio of that step to the step that the specified full scale needs (2 q / C1 with
q = 0.4 V / (2 R1 fs)), and the peak differential excursion of the virtual grounds.

.. list-table::
   :header-rows: 1

   * - Corner
     - wide
     - dac_charge_ratio
     - vg_excursion_mv
   * - tt_1p20V_27C
     - 1
     - 0.961
     - 225
   * - tt_1p20V_27C
     - 0
     - 0.632
     - 417
   * - ss_1p08V_85C
     - 1
     - 0.949
     - 202
   * - ss_1p08V_85C
     - 0
     - 1.283
     - 413
   * - ss_1p08V_m20C
     - 0 and 1
     - no operating point
     - no operating point
   * - ff_1p32V_m20C
     - 1
     - 0.874
     - 274
   * - ff_1p32V_m20C
     - 0
     - 1.017
     - 388

The narrow-range figures are not a measure of the delivered charge. The first integrator rings for
several nanoseconds after each dump in that range, so x1 in mid phi1 has not settled (see
``doc/failures/ota1_dump_slewing.md``). The virtual-ground excursion is far above what the plan
allows at every corner, and the slow cold corner finds no operating point
(``doc/failures/int1_slow_cold_operating_point.md``). Both are open.

Switch on-resistance at ss_1p08V_m20C (``make ron``)
----------------------------------------------------

``benches/ron.sp`` forces 10 uA through each dump transmission gate of sulcus_dac with both ends
near 0.6 V and the gate fully on.

.. list-table::
   :header-rows: 1

   * - Switch
     - Resistance
   * - each DAC dump transmission gate (eight)
     - 615 Ohm
   * - series rppd of each dump path
     - 319 Ohm

The bench does not reach the range switches of the C1 and C2 banks or the resonator bypass,
because they sit inside sulcus_int1 and sulcus_int2 with no pin on their inner node. Their
on-resistance at this corner has not been measured.

Overload and range change (``make overload``, ``make range-change``)
--------------------------------------------------------------------

``benches/overload.sp`` converts +0.5 FS for 64 clocks, 1.2 FS for 128 clocks and +0.5 FS again.
``benches/range_change.sp`` converts +0.5 FS for 96 clocks at 96 MHz with wide = 1, 128 clocks at
48 MHz with wide = 0, and 128 clocks at 96 MHz again. ``benches/recovery_post.py`` counts the clocks
of the new clock from the event until both integrator outputs stay inside their normal range and
the 32-clock triangular mean of the bitstream stays within 0.05 of its final value.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
   * - overload, wide = 1
     - tt_1p20V_27C
     - recovery in 29 clocks; x1 peaks at 1.32 V and x2 at 1.16 V during the overload
   * - range_change, 96 to 48 MHz
     - tt_1p20V_27C
     - recovery in 0 clocks
   * - range_change, 48 to 96 MHz
     - tt_1p20V_27C
     - recovery in 0 clocks

The overload figure was read by the final post script from the waves of a run whose own post was
an earlier version. The overload at wide = 0 and both benches at the other corners have not been
run.
