Recorded bench results
======================

These benches are make targets. No row of the specification holds them, so ``signoff run`` does
not run them, and their results are recorded here, failures included. Each table says which
netlists and which view (schematic or extracted) it was read on.

DAC charge into the first integrator (``make dump``)
----------------------------------------------------

``benches/int1_dump.sp`` runs eight dumps of sulcus_int1 with its real loads (sulcus_int2,
sulcus_sum and sulcus_comp), driven by sulcus_clkgen with a registered bit that alternates every
clock, and a zero input through 25 Ohm. The run starts from the circuit's own operating point,
found from nodesets at the resting state of both amplifiers, so OTA1 and its class-AB gates are
settled before the first dump. No ``.ic`` holds the integrators. ``benches/int1_dump_post.py``
reads the fifth to the eighth dump and prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Design target
   * - ``vg_excursion_mv``
     - peak differential excursion of the virtual grounds
     - 150 mV or less
   * - ``dump_residue_pct``
     - voltage left on C_D at the end of phi2, as a share of what phi1 put there, worst dump and
       slice
     - 0.7 % or less
   * - ``dump_charge_fc``
     - charge of one dump on C1, from the step of x1 and a replica of one C1 unit
     -
   * - ``dump_held_fc``
     - charge that the drawn C_D holds at 0.8 V with its plate wiring, read in the same run as the
       charge each reference gives in phi1 over the plate step of that phi1
     -
   * - ``dump_charge_ratio``
     - ``dump_charge_fc`` over ``dump_held_fc``
     - within 1.5 % of 1
   * - ``gnp_gnn_mv``, ``gates_nab_mv``
     - mean of gnp minus gnn, and of the mean of both class-AB gates less nab, over the measured
       dumps
     -
   * - ``dump_peak_ua``
     - peak dump current, the held capacitance times the slew across the plates in phi2
     -
   * - ``xmop_peak_ua``, ``xmon_peak_ua``, ``xmopn_peak_ua``, ``xmonn_peak_ua``
     - peak current of each class-AB output device of OTA1, from a replica driven with the
       device's own gate and drain voltages
     - 1.3 times ``dump_peak_ua`` or more

The figures below were read on the extracted first integrator, with its fingers merged, of commit
a2e9afc and the bench as it now stands, by ``signoff sim signoff/sulcus.toml dump --corner
tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m20C,ff_1p32V_m20C --at wide=0,1 -j 2``. Every operating point
converged without gmin or source stepping. Each run took about 98 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Excursion, mV
     - Residue, %
     - Delivered, fC
     - Held, fC
     - Ratio
   * - tt_1p20V_27C, wide
     - 133.3
     - -0.19
     - 262.4
     - 259.4
     - 1.012
   * - tt_1p20V_27C, narrow
     - 207.1
     - -1.35
     - 526.1
     - 533.8
     - 0.986
   * - ss_1p08V_85C, wide
     - 123.3
     - -0.33
     - 279.2
     - 279.1
     - 1.000
   * - ss_1p08V_85C, narrow
     - 197.4
     - -2.83
     - 567.6
     - 573.7
     - 0.989
   * - ss_1p08V_m20C, wide
     - 101.8
     - 1.33
     - 274.9
     - 278.3
     - 0.988
   * - ss_1p08V_m20C, narrow
     - 169.3
     - -1.13
     - 571.4
     - 572.0
     - 0.999
   * - ff_1p32V_m20C, wide
     - 137.2
     - 0.19
     - 245.3
     - 239.9
     - 1.023
   * - ff_1p32V_m20C, narrow
     - 208.9
     - 0.35
     - 489.4
     - 494.3
     - 0.990

The same runs read OTA1 as follows (currents in uA):

.. list-table::
   :header-rows: 1

   * - Corner, range
     - gnp - gnn, mV
     - Gates - nab, mV
     - Dump peak
     - XMOP
     - XMON
     - XMOPN
     - XMONN
   * - tt_1p20V_27C, wide
     - -1.30
     - 1.93
     - 410.5
     - 371.4
     - 241.8
     - 358.9
     - 241.7
   * - tt_1p20V_27C, narrow
     - -0.85
     - 2.25
     - 428.3
     - 336.5
     - 196.2
     - 318.8
     - 200.0
   * - ss_1p08V_85C, wide
     - -1.69
     - 2.02
     - 310.1
     - 281.6
     - 198.5
     - 275.9
     - 198.2
   * - ss_1p08V_85C, narrow
     - -0.86
     - 2.72
     - 320.0
     - 240.5
     - 162.4
     - 234.2
     - 164.1
   * - ss_1p08V_m20C, wide
     - -1.69
     - 1.26
     - 274.1
     - 325.4
     - 231.2
     - 316.0
     - 232.1
   * - ss_1p08V_m20C, narrow
     - -1.12
     - 1.81
     - 282.1
     - 283.3
     - 190.0
     - 276.2
     - 193.1
   * - ff_1p32V_m20C, wide
     - -0.72
     - 1.74
     - 519.7
     - 431.9
     - 277.2
     - 418.7
     - 275.8
   * - ff_1p32V_m20C, narrow
     - -0.36
     - 1.84
     - 567.0
     - 388.7
     - 219.1
     - 369.8
     - 222.7

The class-AB gates stay within 3 mV of their resting level over the measured dumps, so these
figures describe a settled OTA1. Against the design targets, the excursion exceeds 150 mV in the
narrow range at every corner (169 to 209 mV), the residue exceeds 0.7 % in the narrow range at
tt_1p20V_27C, ss_1p08V_85C and ss_1p08V_m20C and in the wide range at ss_1p08V_m20C, and the
delivered charge is 2.3 % above what C_D holds at ff_1p32V_m20C in the wide range. No output device
reaches 1.3 times the peak dump current at any corner. These stay open
(doc/failures/dump_settled_targets.md).

Earlier records of this bench started OTA1 from an ``.ic`` on x1, which left its class-AB gates
unsettled, and are not repeated here.

Switch on-resistance at ss_1p08V_m20C (``make ron``)
----------------------------------------------------

``benches/ron.sp`` reaches every range, dump and charge switch through hierarchical names, with
0.6 V on both ends at ss_1p08V_m20C. Figures from the schematic of commit c3cc281, where the dump
PMOS had 10 fingers and the C1 bank switch 8 (4 each now, at the same width and length):

.. list-table::
   :header-rows: 1

   * - Switch
     - Resistance
   * - C1 bank switch (NMOS 72/0.5 um)
     - 239.5 Ohm
   * - C2 bank switch (PMOS 52/0.13 um)
     - 975.4 Ohm
   * - resonator bypass (PMOS 24/0.13 um)
     - 1893.8 Ohm
   * - dump switches (PMOS 70/0.13 um)
     - 282.7 to 292.2 Ohm
   * - dump resistors, slice 1 and slice 2
     - 742.2 and 1447.9 Ohm
   * - charge switches, PMOS and NMOS
     - 607.6 and 547.4 Ohm

Overload and range change (``make overload``, ``make range-change``)
--------------------------------------------------------------------

These runs were made on the first circuit, before the repairs of the review of that circuit, and
have not been repeated on the present one.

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

Mismatch reference against a whole-circuit sample
-------------------------------------------------

The mismatch row refers each sample's offsets, R1 and DAC charges to the conversion error through
the loop's DC relations (``benches/mismatch.sp``, ``benches/mismatch_post.py``). To check that
reference, the convert bench ran once with mismatch at tt_1p20V_27C in the wide range, with the
seed of mismatch sample 1, on a scratch configuration that holds the convert bench with the row's
``samples`` key (``signoff sim ... convert --samples 2 --at wide=1``, commit 3532fef's circuit).
Both benches place the modulator first in the deck, so the sample gets the same draw in both.

.. list-table::
   :header-rows: 1

   * - Record
     - Whole circuit, sample 1
     - Reference, sample 1
     - Difference
   * - -0.5 FS
     - -0.50000
     - -0.49994
     - 0.006 % FS
   * - 0
     - -0.00351
     - -0.00188
     - 0.163 % FS
   * - +0.5 FS
     - +0.49358
     - +0.49509
     - 0.151 % FS

The reference agrees with the transistors within 0.2 % of full scale, as the plan asks. On the
chaos-corrected means of ``scripts/solver_compare.py`` (-0.50003, -0.00396, +0.49310) the
differences are 0.009, 0.208 and 0.199 % FS, so the agreement is at the edge of what one
256-clock record resolves. The second sample of that run did not give a figure, because the
convert post script refuses a typical run whose R1 and C_D replicas read off their typical values,
and in a mismatch run the replicas draw mismatch too.
