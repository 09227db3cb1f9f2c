Recorded bench results
======================

These benches are make targets. No row of the specification holds them, so ``signoff run`` does
not run them, and their results are recorded here, failures included. Each table says which
netlists and which view (schematic or extracted) it was read on.

DAC charge into the first integrator (``make dump``)
----------------------------------------------------

``benches/int1_dump.sp`` runs eight clocks of sulcus_int1 with its real loads (sulcus_int2,
sulcus_sum and sulcus_comp), driven by sulcus_clkgen with a registered bit that alternates every
clock, and a zero input through 25 Ohm. ``benches/int1_dump_post.py`` prints the peak differential
excursion of the virtual grounds (design target 150 mV), the voltage left on C_D at the end of phi2
as a share of what phi1 put there (target 0.7 %), and the delivered charge of a dump with its ratio
to C_D times 0.8 V.

The figures below were read with the DAC and OTA1 of commit c3cc281 and the OTA1 of that time,
on the schematic, by the DAC's designer (``signoff sim ... dump --corner C --at wide=0,1``):

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Excursion, mV
     - Residue, %
     - Charge, fC
     - Ratio
   * - tt_1p20V_27C, wide
     - 136.8
     - 0.48
     - 260.6
     - 0.940
   * - tt_1p20V_27C, narrow
     - 235.2
     - -2.59
     - 484.5
     - 0.874
   * - ss_1p08V_85C, wide
     - 116.4
     - 1.85
     - 258.4
     - 0.847
   * - ss_1p08V_85C, narrow
     - 183.1
     - 0.23
     - 571.9
     - 0.938
   * - ss_1p08V_m20C, wide
     - 90.8
     - 2.37
     - 290.4
     - 0.953
   * - ss_1p08V_m20C, narrow
     - 141.7
     - 0.40
     - 570.4
     - 0.936
   * - ff_1p32V_m20C, wide
     - 148.5
     - -0.13
     - 238.9
     - 0.957
   * - ff_1p32V_m20C, narrow
     - 238.2
     - -1.57
     - 435.6
     - 0.873

With ideal virtual grounds the same DAC leaves at most 0.41 % on C_D at every corner, so the
residues above 0.7 % and the excursions above 150 mV in the narrow range come from OTA1's settling
after each dump and not from the DAC's time constant. Both stay open.

The same bench at tt_1p20V_27C on commit 20274fe's predecessor (C_D halves of 9.75 um) gave
247.8 fC (wide) and 479.6 fC (narrow) on the schematic and 309.1 fC and 565.9 fC on the extracted
first integrator, whose plate wiring adds to every dump. The halves were trimmed to 8.85 um from
that comparison. The bench has not been run at every corner on the trimmed, extracted block.

``make dump`` on the extracted first integrator of commit 09b678c (C_D halves 8.43 and 8.66 um,
PMOS dump switches at two fingers) read, before it stopped at ss_1p08V_m20C, where the
operating point of the bench failed in both ranges ("Transient op failed"); ff_1p32V_m20C was not
reached. The charge ratio is against C_D times 0.8 V with the typical C_D of the post's constants,
which belong to an earlier C_D, so only its changes across corners mean something.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Excursion, mV
     - Residue, %
     - Charge, fC
   * - tt_1p20V_27C, wide
     - 106.9
     - 1.40
     - 256.4
   * - tt_1p20V_27C, narrow
     - 202.3
     - -3.45
     - 463.6
   * - ss_1p08V_85C, wide
     - 91.3
     - 10.05
     - 238.8
   * - ss_1p08V_85C, narrow
     - 151.8
     - 2.16
     - 551.0

The 10 % residue at ss_1p08V_85C wide led to doc/failures/dac_dump_fingers.md. The same bench on
the schematic at ss_1p08V_85C wide (``--schematic``) read 7.39 % with the two-finger DAC, 1.21 %
with the DAC of commit cfc7928 (four fingers, 8.85 um halves), 1.05 % with only the PMOS dump
switches back at four fingers and 8.35 % with only the NMOS switches back.

On the extracted first integrator of commit 3b71d17 (PMOS dump switches back at four fingers),
``signoff sim ... dump`` read:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Excursion, mV
     - Residue, %
     - Charge, fC
   * - tt_1p20V_27C, wide
     - 124.8
     - 0.45
     - 258.5
   * - tt_1p20V_27C, narrow
     - 213.1
     - -3.65
     - 462.8
   * - ss_1p08V_85C, wide
     - 113.6
     - 1.58
     - 261.4
   * - ss_1p08V_85C, narrow
     - 175.9
     - -0.81
     - 559.2

ss_1p08V_m20C and ff_1p32V_m20C were not read on this circuit when this was written. The narrow
range misses the 150 mV excursion target at both corners and the 0.7 % residue target at typical,
and the wide range misses the residue target at ss_1p08V_85C; all stay open under L4.

With the extracted fingers merged into multi-finger devices and C_D trimmed again (halves of 8.53
and 8.92 um, doc/failures/convert_full_scale_trim.md; the circuit of commit 3532fef), ``make dump``
ran at every corner in both ranges, and the operating point converged at ss_1p08V_m20C this time:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Excursion, mV
     - Residue, %
     - Charge, fC
     - Ratio
   * - tt_1p20V_27C, wide
     - 125.7
     - 0.61
     - 257.2
     - 0.928
   * - tt_1p20V_27C, narrow
     - 217.1
     - -3.39
     - 481.6
     - 0.869
   * - ss_1p08V_85C, wide
     - 114.5
     - 1.56
     - 264.6
     - 0.868
   * - ss_1p08V_85C, narrow
     - 180.3
     - -0.72
     - 567.4
     - 0.930
   * - ss_1p08V_m20C, wide
     - 94.4
     - 2.14
     - 266.7
     - 0.875
   * - ss_1p08V_m20C, narrow
     - 146.7
     - 0.37
     - 566.9
     - 0.930
   * - ff_1p32V_m20C, wide
     - 147.7
     - -2.55
     - 226.7
     - 0.908
   * - ff_1p32V_m20C, narrow
     - 242.2
     - -5.61
     - 388.1
     - 0.777

Against the design targets, the excursion exceeds 150 mV in the narrow range at tt_1p20V_27C,
ss_1p08V_85C and ff_1p32V_m20C, the residue exceeds 0.7 % in six of the eight runs
(all but tt_1p20V_27C wide and ss_1p08V_m20C narrow), and the
delivered charge moves by -12 to +4 % from its typical value in the wide range, against 1.5 %.
The charge follows the corner's MIM capacitance and reference, which the convert bench's full
scale also follows, so convert_corners is the row that judges it. These targets stay open under L4.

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
