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

Note that ``dump_charge_fc`` reads about 5 % low. The first integrator's steps see about 5 % more
capacitance than four MIM units of C1 hold, as the convert bench found by fitting the same steps
against the input charge through R1 (doc/failures/convert_full_scale_reference.md). At
tt_1p20V_27C wide that fit gives 277.6 fC where this bench gives 262.4 fC, so the delivered
charge exceeds what C_D holds by about 4 % and not by the 1.2 % of the table. The bench's charge
figure is not corrected yet. After the clock generator and the bit latch were replaced (commit
2153e64), the bench at tt_1p20V_27C wide gave 133.0 mV, -0.16 %, 261.9 fC and 259.1 fC, within
0.3 % of the row below.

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

Conversion on the schematic first integrator (``make convert-schematic``)
---------------------------------------------------------------------------

``make convert-schematic`` runs the convert bench (``benches/convert_schematic.sp``) in
``signoff/sulcus_schematic.toml``, where sulcus_int1 is its schematic with the wire loads,
junctions and pre_layout setting of its extraction, at the four locked corners in both ranges.
Its sign-off run holds only the typical corner (convert_tt_schematic). The figures below were
read on the circuit of commit be2e865 (OTA1 with XMOP at 48 um and the narrow-range class-AB
reference). The limit of convert_corners is 3 % FS and that of convert_tt 1.5 % FS.

.. list-table::
   :header-rows: 1

   * - Corner
     - err_pct, wide
     - err_pct, narrow
     - DAC charge fitted on x1, wide / narrow
   * - tt_1p20V_27C
     - 1.08 % FS
     - 0.84 % FS
     - 277.5 / 555.1 fC
   * - ss_1p08V_85C
     - 0.98 % FS
     - 0.73 % FS
     - 306.2 / 617.9 fC
   * - ss_1p08V_m20C
     - 1.73 % FS
     - 0.68 % FS
     - 293.1 / 607.4 fC
   * - ff_1p32V_m20C
     - 1.08 % FS
     - 1.03 % FS
     - 249.0 / 502.3 fC

Every run ran through, with no clock where the phase 2 switches disagreed with dout. The
extracted block gave 0.28 to 0.96 % FS at the same corners in the clean-clone run of commit
be2e865. The eight runs took about 10 minutes together on 8 cores. On the circuit of commit
8079969, before OTA1's change, this target read 0.53 to 2.27 % FS (this file's history).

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

The mismatch row (``benches/mismatch.sp``, ``benches/mismatch_post.py``) refers each sample's own
DC terms to the conversion error through the loop's DC relations: OTA1's offset, R1, the
comparator threshold, the charge of a dump fitted from the first integrator's steps against the
input charge, and the asymmetry between the two states from the reference currents. The errors
are added to the triangular means of the ideal loop over the convert bench's records, which are
-0.49782, +0.00036 and +0.49818 at -0.5, 0 and +0.5 FS. Two checks of that reference were made
once, outside CI, on the circuit of commit d624baf with the extracted first integrator (fingers
merged), at tt_1p20V_27C in the wide range.

The working tree held uncommitted changes to sulcus_clkgen and sulcus_comp while these runs were
made, so the commit was exported into a scratch tree and every run was started there, with the
built layout and extraction copied in. ``signoff sim`` copies the netlists into its ``--out``
folder at the start, and the copies (``netlists/``, and ``cells.spice`` and ``run.sp`` of each
run) hold the clock generator and comparator of d624baf and the extraction of
``build/extracted/sulcus_int1_merged.spice``. You can repeat the runs as follows:

.. code-block:: bash

   R=/work/main/build/records
   mkdir -p $R/tree && git archive d624baf | tar -x -C $R/tree
   mkdir -p $R/tree/build/extracted $R/tree/build/layout
   cp build/extracted/sulcus_int1_merged.spice $R/tree/build/extracted/
   cp build/layout/sulcus_int1.gds $R/tree/build/layout/
   mkdir -p $R/cd
   sed '/cap_cmim l=8.53u w=8.53u/s/8.53u/8.85u/g' build/extracted/sulcus_int1_merged.spice > $R/cd/sulcus_int1_merged.spice
   sed '/^XC1[AB] /s/8.53u/8.85u/g' $R/tree/ip/sulcus_dac.spice > $R/cd/sulcus_dac.spice
   cd $R/tree
   signoff sim $R/mm.toml convert --corner tt_1p20V_27C --at wide=1 --samples 2 -j 2 --out $R/sample
   signoff sim signoff/sulcus.toml mismatch --corner tt_1p20V_27C --samples 2 -j 2 --out $R/mismatch
   signoff sim $R/cd.toml convert --corner tt_1p20V_27C --at wide=1 --samples 0 -j 1 --out $R/cd_convert
   signoff sim $R/cd.toml mismatch --corner tt_1p20V_27C --samples 2 -j 2 --out $R/cd_mismatch
   python3 $R/compare.py

``mm.toml`` holds the ``[library]``, ``[[cell]]``, ``[spice]`` and the convert and mismatch
``[[bench]]`` entries of ``signoff/sulcus.toml``, and one row of its own, ``convert_sample``
(``convert.err_pct``, ``samples = 2``, tt_1p20V_27C, at most 3 % FS). Because the locked convert
rows are in it as well, the sample run also made the typical convert run without mismatch, which
is the base of the second check. ``cd.toml`` is ``signoff/sulcus.toml`` with the cell's
``extracted`` netlist and its DAC schematic pointed at copies in ``build/records/cd/``, whose
slice-1 C_D halves (XC1A and XC1B, X1 and X26 in the extraction) are 8.85 um instead of 8.53 um.
The schematic copy is needed because ``signoff sim`` compares the extracted devices with the
schematic, and it refused the changed extraction alone as "not an extraction of this cell".
``compare.py`` reads every figure below from the runs' ``post.log`` files and waves. These
scratch files stay under ``build/records/`` and are not committed.

The sample run took 45 minutes (67 CPU minutes for its three runs), the changed convert run 24
minutes and each mismatch run about a minute.

Same draw in both benches
~~~~~~~~~~~~~~~~~~~~~~~~~

Sample N of both the convert and the mismatch run has ``.option seed=N`` and the kit's mismatch
libraries (``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``). The two benches'
``cells.spice`` are equal apart from their title line, and XDUT is the first subcircuit instance in
both decks, so both draw the same mismatch if ngspice draws in netlist order. The draw itself was
not compared between the runs.

Whole-circuit sample
~~~~~~~~~~~~~~~~~~~~

The whole circuit's triangular means (``convert_post.py``) against the means predicted by the
mismatch bench for the same seed:

.. list-table::
   :header-rows: 1

   * - Record
     - Sample 1, whole circuit
     - Sample 1, reference
     - Difference, % FS
     - Sample 2, whole circuit
     - Sample 2, reference
     - Difference, % FS
   * - -0.5 FS
     - -0.50000
     - -0.50031
     - +0.031
     - -0.50024
     - -0.49582
     - -0.442
   * - 0
     - -0.00351
     - -0.00156
     - -0.195
     - -0.00121
     - +0.00049
     - -0.170
   * - +0.5 FS
     - +0.49358
     - +0.49682
     - -0.324
     - +0.49758
     - +0.49643
     - +0.115
   * - err_pct
     - 0.642
     - 0.249
     -
     - 0.242
     - 0.200
     -

The typical run without mismatch reads -0.50097, -0.00133 and +0.49794 (err_pct 0.206). A
triangular mean of one 256-clock record still carries a few tenths of a percent of the loop's
state, so the same comparison was made on the chaos-corrected means of
``scripts/solver_compare.py``, which ran on these folders without change. These estimate the
level plus its error, which the reference gives as its predicted mean less the ideal loop's mean
plus the level:

.. list-table::
   :header-rows: 1

   * - Record
     - Sample 1, whole circuit
     - Sample 1, reference
     - Difference, % FS
     - Sample 2, whole circuit
     - Sample 2, reference
     - Difference, % FS
   * - -0.5 FS
     - -0.50011
     - -0.50249
     - +0.238
     - -0.49991
     - -0.49800
     - -0.191
   * - 0
     - -0.00390
     - -0.00193
     - -0.197
     - -0.00165
     - +0.00012
     - -0.177
   * - +0.5 FS
     - +0.49310
     - +0.49863
     - -0.553
     - +0.49744
     - +0.49824
     - -0.080

The typical run's corrected means are -0.50095, -0.00172 and +0.49752.

This check did not hold. The plan asks for agreement within 0.2 % FS, and sample 1 differs by
0.32 % FS at +0.5 FS and sample 2 by 0.44 % FS at -0.5 FS on the triangular means (0.55 and 0.19 %
FS on the corrected means). The middle record differs by 0.17 to 0.20 % FS in both samples, about
the typical circuit's own offset from the ideal loop (-0.17 % FS), which the reference leaves out
because it starts from the ideal loop. Taken as changes from the typical run, the corrected means
of sample 2 agree with the reference's errors within 0.17 % FS, but those of sample 1 still differ
by +0.33 and -0.31 % FS at -0.5 and +0.5 FS. The whole circuit's gain in sample 1 (its corrected
mean at +0.5 FS less that at -0.5 FS) is 0.53 % below that of the typical run, while the reference
puts that sample's gain 0.11 % above design. The dump charge that the convert bench fits over 768
clocks (277.40 and 277.05 fC) and the one the mismatch bench fits over its 20 clocks (276.79 and
278.34 fC) differ by 0.22 and 0.46 % for the same seed. Which term the reference misses was not
found, and two samples are all that was run.

C_D change in a copy
~~~~~~~~~~~~~~~~~~~~

The convert bench without mismatch and the mismatch bench (samples 1 and 2) were run on the base
circuit and on the copy with the slice-1 C_D halves at 8.85 um:

.. list-table::
   :header-rows: 1

   * - Run
     - C_D half, um
     - -0.5 FS
     - 0
     - +0.5 FS
     - err_pct
     - Dump charge, fC
   * - convert, typical
     - 8.53
     - -0.50097
     - -0.00133
     - +0.49794
     - 0.206
     - 277.60
   * - convert, typical
     - 8.85
     - -0.47674
     - -0.00157
     - +0.47396
     - 2.604
     - 291.55
   * - mismatch, sample 1
     - 8.53
     - -0.50031
     - -0.00156
     - +0.49682
     - 0.249
     - 276.79
   * - mismatch, sample 1
     - 8.85
     - -0.47376
     - -0.00171
     - +0.46997
     - 2.821
     - 292.38
   * - mismatch, sample 2
     - 8.53
     - -0.49582
     - +0.00049
     - +0.49643
     - 0.200
     - 278.34
   * - mismatch, sample 2
     - 8.85
     - -0.47309
     - +0.00020
     - +0.47312
     - 2.506
     - 291.82

The changes from 8.53 to 8.85 um, in % FS:

.. list-table::
   :header-rows: 1

   * - Run
     - -0.5 FS
     - 0
     - +0.5 FS
     - err_pct
   * - convert, triangular means
     - +2.422
     - -0.024
     - -2.398
     - +2.398
   * - convert, corrected means
     - +2.420
     - -0.042
     - -2.399
     -
   * - mismatch, sample 1
     - +2.655
     - -0.015
     - -2.684
     - +2.572
   * - mismatch, sample 2
     - +2.273
     - -0.029
     - -2.331
     - +2.306

This check held. The mismatch figure moves with the convert bench, from about 0.2 to 2.5 and 2.8 %
FS, so the row fails the changed circuit as the convert bench's 2.60 % FS says it should. Each
sample's change at -0.5 and +0.5 FS is within 0.29 % FS of the convert bench's change (94 to 112 %
of it). The spread follows the dump charge that the mismatch bench fits, which rose by 5.6 and 4.8
% in the two samples against 5.0 % on the convert bench.

Agreement against the model's starting state (``make agree-start``)
-------------------------------------------------------------------

The agreement bench starts the model from the circuit's state at the first clock edge of the sine
record. ``scripts/agree_start.py`` reruns the model of one agreement run with that starting state
moved by 1 mV of x1 or x2 either way, from the run's printed block parameters and its circuit
waveform, and prints rms_err_pct for each. It was run on the agreement runs of the clean-clone run
of commit b85d60d (model against the extracted first integrator and the schematic of the rest):

.. list-table::
   :header-rows: 1

   * - Start
     - tt_1p20V_27C
     - ss_1p08V_85C
   * - as run
     - 5.670 %
     - 7.741 %
   * - x1 +1 mV
     - 2.125 %
     - 9.439 %
   * - x1 -1 mV
     - 4.275 %
     - 8.579 %
   * - x2 +1 mV
     - 4.235 %
     - 7.511 %
   * - x2 -1 mV
     - 5.714 %
     - 7.635 %
   * - largest change
     - 3.55 points
     - 1.70 points

The check of 2 points held at ss_1p08V_85C and not at typical, where a start 1 mV away in x1 moves
the figure from 5.67 to 2.13 %. Every start stays under the row's 10 % at both corners. On the
model of commit 06ef5e8, without the capacitance on the virtual grounds, the same check gave 0.83
points at typical and 3.57 at ss_1p08V_85C. The other two corners were not run.
