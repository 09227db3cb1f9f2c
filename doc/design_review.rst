Design review
=============

The plan of sulcus-modulator was reviewed by reading it against the specification before any
circuit was drawn, and the findings R1 to R10 were fixed in the plan. S1 and S2 came from a second
reading of the plan. L1 to L12 came from the review of the first whole circuit, P1 to P4 from the
review of the revised plan, D1, D2 and D5 from the extracted first integrator, D3, D4 and D6 from
the work on the CPU time and the long transients, and X1 from the crossed corners. V1 to V15 came
from the review of the drawn first integrator, Q1 to Q6 from the review of the plan revised for
it, M1 to M8 from the work on the model, the decimator and their benches, W1 from the schematic runs of the first integrator, and W2 from OTA1's margins in phi1 and at crossed corners. Each row names the case that fails, how serious it is, the fix, and the test or run in this
repository that covers it. "Done" means the fix is in the circuit or bench and the named run has
been made. "Open" means the fix is not made yet, and a row of the specification that it leaves
unmet stays on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dynamic range measured against a 0 dBFS sine, which a 1-bit second-order loop cannot carry.
       The plain ideal loop peaks near 59 dB SNDR at -4 dBFS at OSR 37.
     - serious
     - Dynamic range is peak-SNDR level minus 0 dB-SNR level. A resonator resistor per range puts the
       NTF zeros at f_B/sqrt(3), and k2 is centred (``design/coefficients.py``).
     - ``tests/test_coefficients.py`` (plain loop peaks at 59 +/- 1.5 dB near -4 dBFS); the model bench's
       amplitude sweeps at every corner in both ranges, with block parameters of the extracted first
       integrator: dr_wide 60.36 to 64.88 dB and dr_narrow 68.11 to 73.50 dB in the clean-clone run of commit b85d60d
       (model). Done; the margin of dr_wide at ss_1p08V_85C is M2.
   * - R2
     - A static ``.noise`` misses the DAC's kT/C, its sampling of OTA1 noise and its noise gain on OTA1.
     - serious
     - R1 = 7.5 kOhm, OTA1 at most 8 nV/rtHz white, and the noise bench adds each DAC term by
       calculation.
     - ``benches/noise.sp`` with ``benches/noise_post.py`` prints every line;
       ``tests/test_noise_post.py`` checks the arithmetic and a plain RC's kT/C in ngspice.
   * - R3
     - The DAC dump slews OTA1 and about 5 % of each packet leaves through R1.
     - serious
     - Series rppd in each dump path, tau near T_phi2/5, and a class-AB output on OTA1.
     - ``benches/int1_dump.sp`` (``make dump``), recorded in ``doc/bench_records.rst``. See L4.
   * - R4
     - The narrow range loses about 10 degrees of phase margin in every OTA loop.
     - serious
     - Each OTA is compensated in the narrow configuration.
     - pm_ota1 and pm_ota2 rows at wide = 0 and 1. OTA2 and OTA1's differential loop hold at
       every corner; OTA1's common-mode loop on the extracted block misses at ff_1p32V_m20C in the
       narrow range and is pending (D1).
   * - R5
     - No conversion-error budget. A plain 256-clock mean is off by up to 1.2 % of full scale.
     - serious
     - Triangular weighting, the first record 64 clocks after the supply settles, C_D sized from the
       delivered charge, a 25 Ohm source.
     - ``benches/convert_post.py`` and ``tests/test_convert_post.py``; convert_tt is met in both
       ranges (0.28 % and 0.38 %), convert_corners is pending.
   * - R6
     - Switches that pass vcm were sized on typical thresholds.
     - moderate
     - Transmission gates sized at the slow cold thresholds, with the series resistor setting tau.
     - ``benches/ron.sp`` (``make ron``) reaches every switch at ss_1p08V_m20C. See L2.
   * - R7
     - An undecided StrongARM can reach the DAC as an invalid state, and the comparator was budgeted at
       the wrong corner.
     - moderate
     - A falling-edge flip-flop registers the bit for both the DAC decode and dout; non-minimum lengths
       in the input pair and latch.
     - comp bench: 1.26 ns at 1 mV at ss_1p08V_m20C; the convert bench counts 0 clocks where the
       phi2 switch state disagrees with dout at typical.
   * - R8
     - The 13-bit signed decimator output wraps near full scale.
     - moderate
     - dout enters as 0 or 1 and the word is the sum minus 2048.
     - ``benches/decimator/test_sinc3.py`` in Icarus: model bitstreams at -0.98 to +0.98 FS, all ones and
       all zeros, each word against an unbounded-integer reference; dec_bench 0 failures in the clean-clone run of commit b85d60d. Done.
   * - R9
     - Model agreement on a DC input compares two free-running limit cycles.
     - moderate
     - The agreement run uses a -6 dBFS sine not commensurate with the clock.
     - ``benches/agree_bench.py``; model_agree 4.52 to 7.74 % in the clean-clone run of commit b85d60d. Starting states 1 mV
       away move the figure by 3.55 points at tt_1p20V_27C and 1.70 points at ss_1p08V_85C (``make
       agree-start`` on that run, ``doc/bench_records.rst``), so the test of 2 % is met at the slow corner
       and missed at typical, where every start still reads under 10 %. Open in part.
   * - R10
     - The CPU budget did not close.
     - moderate
     - One trim search a comparator sample, faults on short benches, the convert run timed.
     - ``doc/cpu_time.rst``. Open, see L9.
   * - S1
     - The common-mode phase-margin probe at the OTA outputs leaves the CMFB loop closed, so it reads a
       large margin or none.
     - serious
     - The CMFB amplifier's output (cmo) and the node it drives (cmi) are pins of each OTA, joined by
       the integrator, and the pm benches probe there as well. cm_deg is the lower margin.
     - pm_ota1_cm and pm_ota2_cm rows.
   * - S2
     - A convert bench that computes full scale from the component values at typical hides a wrong R1.
     - serious
     - Full scale is fixed at 0.8 V peak-to-peak at typical. At other corners it is scaled by the
       corner's R1 C_D over its typical value, measured on replicas in the same run.
     - ``tests/test_convert_post.py::test_typical_full_scale_is_fixed``; convert rows.
   * - L1
     - OTA1's class-AB gate bias took its level through a 0.15 by 80 um triode NMOS against 0.5 pF, which settles in 4 to 8 us, against 64 clocks (0.67 us) before the first record.
     - serious
     - A 100 kOhm rppd from the replica diode and a 1 pF coupling capacitor: R C is 101 ns at typical and 121 to 124 ns at the ss corners (doc/failures/ota1_class_ab_bias.md).
     - convert bench, figure classab_settle_mv (gate mean at the first record against the same record's last 8 clocks). Done.
   * - L2
     - Range switches were 7 to 20 times their stated resistance at ss_1p08V_m20C (C1 bank 2.55 kOhm, C2 bank 7.0 kOhm, resonator bypass 68 kOhm).
     - serious
     - C1 bank: one NMOS, 72/0.5 um, 240 Ohm. C2 bank: one PMOS, 52/0.13 um, 975 Ohm. Bypass: one PMOS, 24/0.13 um, 1.9 kOhm. The idle bank halves are tied to their integrator outputs so that no plate floats.
     - benches/ron.sp (make ron) reaches each switch by hierarchical name at ss_1p08V_m20C. Done.
   * - L3, P4
     - Input-referred noise 45.7 nV/rtHz at ss_1p08V_85C, set by flicker of input pairs and loads of 16 um2 or less.
     - serious
     - design/flicker.py tabulates flicker per gate area of both device types. NMOS input pairs (168 um2 in OTA1, 40 um2 in OTA2), degenerated PMOS loads in OTA1, C2 doubled so R2 is lower. The noise bench refers int2 at the comparator input and its sampled line leaves out the phi2 kT/C that the kT/C line already holds.
     - noise row on the extracted first integrator, in both configurations. Done.
   * - L4, P2
     - The DAC dump was set by the switches, so the peak current and the virtual-ground excursion were far above the plan.
     - serious
     - A series rppd on the plate side of each switch sets tau, sized at ss_1p08V_m20C (switch 28 % of the path). OTA1 has a class-AB output for the peak current.
     - make dump, recorded in doc/bench_records.rst, ran at every corner in both ranges on the circuit of commit 3532fef. Open: the narrow range exceeds the 150 mV excursion target at tt_1p20V_27C, ss_1p08V_85C and ff_1p32V_m20C (up to 242 mV), the residue exceeds 0.7 % in six of the eight runs (up to -5.6 % at ff_1p32V_m20C narrow), and the delivered charge moves by -12 to +4 % across corners against a 1.5 % target.
   * - L5
     - At ss_1p08V_m20C the integrators left their range during the records.
     - serious
     - L1, L6, L7 and the floating bank plates repaired.
     - convert_tt and convert_corners at every corner in both ranges: in the clean-clone run of commit 3532fef all eight runs converted, at 0.23 to 1.97 % FS (1.90 % wide and 1.23 % narrow at ss_1p08V_m20C), and the largest swing of x1 and x2 from vcm stayed under the plan's 0.3 V. Done.
   * - L6
     - OTA tails within 30 mV of triode at ss_1p08V_m20C.
     - moderate
     - Tails sized for a lower VDSAT from a gm/ID 15 unit; CMFB tails too.
     - pm_ota1 and pm_ota2 print VDS minus VDSAT of each tail from replica devices biased from the inner nets. Done.
   * - L7
     - The bias block had a self-biased cascode-gate loop with a zero-current state.
     - moderate
     - ibias flows through an rppd to the mirror gate and the ibias pin is the cascode gate, so no loop is left.
     - convert bench, figure bias_settle_mv from the supply ramp; dump bench prints ib1 and ib2. Done.
   * - L8
     - The ideal dynamic range at the fast RC corner left 1.7 dB for every circuit loss.
     - moderate
     - design/coefficients.py places the loop at the RC product where the fast and slow corners lose alike (1.117 times the design point).
     - tests/test_coefficients.py holds the worse end of the wide range to at least 63 dB. Done.
   * - L9, P1
     - CPU time of the sign-off run (363 CPU minutes).
     - moderate
     - reltol 1e-3 in the long transients (measured on a short convert run), fewer fingers in the drawn devices where they are not mirrors or dump switches, two R1 segments a side, the decimator's flip-flop on dout as its pin capacitance, 32 clocks in the power bench. Trapezoidal integration was measured and dropped (D3).
     - doc/cpu_time.rst. Open: the clean-clone run of commit f12b7bb took 29.7 minutes of wall time and 218 CPU minutes (commit e659d02: 36.6 and 264 on a slower spell) against the 150 of this stage, 197 of them in the eight convert runs (21 to 28 minutes each, eight together). The merged fingers (D5) and the cheaper comparator and mismatch benches took the run down from 331 CPU minutes.
   * - L10
     - The pm and noise benches reached their operating points by the transient fallback.
     - moderate
     - Floating bank plates tied, nodesets at the integrator outputs and class-AB gates.
     - signoff notes of the sign-off runs. The pm benches and the noise bench now carry nodesets at the resting state of both amplifiers, the bias lines and the DAC's gating, and every operating point of their runs at the four corners in both ranges converged by plain Newton (runs of commits e7e557d and c0868a0). Done.
   * - L11
     - The noise bench's C_D replica was 10 % larger than C_D.
     - minor
     - The replica is gone: the noise bench takes C_D from the specified full scale and the R1 of its own run (V9).
     - benches/noise.sp, ``tests/test_noise_post.py``. Done.
   * - L12
     - The DAC dump PMOS wells were forward-biased by 0.4 V in phi1.
     - minor
     - Each PMOS well sits on its own higher terminal (the switch node on the a side, the virtual ground on the b side), and the unused slice is held charged.
     - By construction in ip/sulcus_dac.spice; no bench measures the junction voltages. Done.
   * - P3
     - A 1 MOhm class-AB gate resistor would still not settle within 64 clocks.
     - moderate
     - As L1: R C at most 124 ns at the ss corners.
     - convert bench, classab_settle_mv. Done.
   * - D1
     - The drawn first integrator's wiring loads OTA1's common-mode sense node and output, and costs its common-mode loop 5 to 10 degrees against the schematic.
     - serious
     - Tracks 2 um apart and shared by nets that do not overlap, each resistor's quiet end on the short stub, a 300 fF sense bypass. Six recorded attempts (doc/failures/layout_wiring_coupling.md): a common-mode tail share of 5 units met the row once but moved the output common mode 50 to 70 mV low; a 600 fF bypass and a 5-unit share with a 13-unit fixed tail each gained less than a degree on the present layout.
     - pm_ota1_cm on the extracted block. With the fingers merged (D5) the row is met at every locked corner, 56.4 deg at ff_1p32V_m20C narrow, which leaves 1.4 deg. Simulated finger by finger, the same layout gave 53.2 deg there. Done, with a thin margin.
   * - D2
     - The plate wiring of C_D on the extracted block adds about 18 % to the charge of each dump, so the full scale at typical moved by about 20 %.
     - serious
     - C_D halves trimmed on the converting loop, and trimmed again after the finger merge (D5): 8.53 um in slice 1 and 8.92 um in slice 2 (doc/failures/convert_full_scale_trim.md).
     - convert_tt and convert_corners on the extracted block: 0.79 % FS narrow at typical and 0.63 to 2.08 % FS at the other corners in the clean-clone run of commit 3b71d17. Open: that run's typical wide run stopped (L5).
   * - X1
     - At the crossed corners OTA1's common-mode margin is 54.0 deg at ff, 1.08 V, 85 C narrow and its differential margin 54.5 deg at ff, 1.32 V, -20 C with wcs passives, wide; the dump bench's operating point fails at ss, -20 C with bcs passives, wide (circuit of commit 3532fef).
     - moderate
     - OTA1's margins as W2 (55.47 deg at the least); the dump's operating point converges on commit be2e865. The dump's design targets (150 mV, 0.7 %) are still missed there.
     - ``make crossed``, recorded in ``doc/crossed_corners.rst``. Open for the dump targets.
   * - D3
     - Trapezoidal integration in the convert runs stopped three of eight sign-off runs at the ss corners with timestep too small, with the phase lines ringing after each crossed dump.
     - moderate
     - The convert and power decks use gear at reltol 1e-3 again, with rshunt = 1e12 for the plates that float between the phases (doc/failures/trapezoidal_ringing.md).
     - convert runs of the clean-clone run at every corner in both ranges.
   * - D4
     - PMOS dump switches cut from four to two fingers left 7 to 10 % of the charge on C_D at ss_1p08V_85C wide, and the conversion error rose to 5.7 % there and 15.9 % at ss_1p08V_m20C wide.
     - serious
     - The PMOS dump switches keep four fingers; the cause inside the device model was not found (doc/failures/dac_dump_fingers.md).
     - dump bench on the schematic at ss_1p08V_85C wide; convert_corners in the clean-clone run.
   * - D5
     - Magic's netlist simulated every drawn finger as a transistor of its own: 162 transistors in the extracted block against 52 devices in the schematic, about half of the transistors of a whole-modulator transient, and about 5 % more gate capacitance a finger than the kit's multi-finger model gives.
     - moderate
     - ``make layout`` merges parallel fingers into multi-finger devices with summed areas (``scripts/merge_fingers.py``), and both configurations simulate that netlist through ``extracted``; C_D was trimmed again (doc/failures/extracted_fingers.md).
     - tests/test_merge_fingers.py; the lvs and pex checks of ``signoff/sulcus_int1.toml`` match the merged netlist against the schematic. Done.
   * - D6
     - A slow comparator decision whose SR latch turned within one 200 ps step made the Newton solve fail, left NaN in every node, and stopped the typical wide convert run at 0.331 us.
     - serious
     - trtol 5.5 in the long transients, which shortens the steps that the truncation-error test sets (doc/failures/convert_timestep.md). The failure is made less likely, not impossible.
     - convert runs at every corner in both ranges; see L5. The cause was traced (doc/failures/convert_timestep.md): the OSDI devices restart every retried step from the diverged Newton iterate, so one failed solve ends the run, and the slow decisions come from the comparator's input common mode falling below its pair's threshold in the first 20 clocks after the supply ramp. The first RC phase generator ended phase 2 during the comparator's regeneration and stopped runs in normal operation; phase 2 now ends one gate after the clock rises. All eight convert runs of the clean-clone run of commit cf5b061 ran through. Open in part: the start-up common mode of the comparator input is not mended.
   * - V1
     - The convert bench scaled the corner's full scale by a replica of one MIM square, while about a third of the drawn C_D's charge sits in plate wiring, wells and junctions that do not follow the MIM corner, so convert_corners was normalised wrongly by up to 2.9 % FS. The typical replica readings were typed into the post script.
     - serious
     - The full scale at a corner is twice the charge of a dump times R1 over the clock period, both read in the same run: R1 from a replica of one side as drawn, the charge from a fit of each clock's step of x1 to the input charge through R1 (read by zero-volt sources), x2 and the bit, so C1 drops out. The charge taken from the references, which leaves out the charge that the dump switches' gates put into the virtual grounds (about 3.5 % with the old clock generator, 3.5 to 8.5 % over the corners with the new one), is printed beside it (doc/failures/convert_full_scale_reference.md). Nothing typical is typed in.
     - ``tests/test_convert_post.py``; convert_tt and convert_corners at every corner in both ranges in the clean-clone run. At tt_1p20V_27C wide the fit gives 277.6 fC against the design's 277.8 fC.
   * - V2, Q5
     - The mismatch row added each sample's terms to typical means, R1 and plate step typed in from earlier runs, its DAC charge was the plate voltage step (blind to C_D), systematic terms were counted twice, and the whole terms were held to the 1.5 % limit.
     - serious
     - Every term comes from the sample's own run, with the design charge of the specified full scale as the only reference: the charge of a dump from the same fit as the convert bench (the input steps to +0.25 and -0.25 FS), the asymmetry from the reference charges of each state. The row holds the terms to 0.7 % FS (doc/failures/mismatch_typed_in_reference.md).
     - ``tests/test_mismatch_post.py``; the mismatch row (8 samples) in the clean-clone run; two checks on the circuit of commit d624baf, recorded in ``doc/bench_records.rst``. C_D halves of 8.85 um in a copy move the mismatch figure by 94 to 112 % of what the convert bench moves (0.21 to 2.60 % FS). Two whole-circuit convert samples with the seeds of mismatch samples 1 and 2 differ from the terms by up to 0.32 and 0.44 % FS, against the 0.2 % FS the plan asks. Open in part: which term the reference misses was not found.
   * - V3
     - The phase-margin benches biased the OTAs from a bench mirror, 12 to 21 % above sulcus_bias.
     - serious
     - Both benches bias through sulcus_bias fed by 10 uA (doc/failures/pm_ota1_margin_sulcus_bias.md).
     - pm rows at every corner in both ranges: pm_ota1_cm 55.75 deg and pm_ota1_dm 58.63 deg at ff_1p32V_m20C narrow. Done; the 58 deg of the plan is missed by the common-mode loop (V14).
   * - V4
     - The drawn virtual grounds and dump paths carry 140 to 220 Ohm of track, which no check sees.
     - serious
     - Wide straps with via arrays, joined pins side by side, one resistance extraction recorded.
     - Open: the redraw of sulcus_int1 as a hand floorplan.
   * - V5
     - The layout is a netlist placed in one row and routed on tracks, 0.2725 mm2.
     - serious
     - A hand floorplan of the core, about 0.05 mm2.
     - Open: the redraw of sulcus_int1.
   * - V6
     - The virtual grounds carry 220 fF of wiring and the C_D plates 55 to 90 fF each.
     - serious
     - C_D and its switches on the virtual-ground spines, plates 10 fF or less.
     - Open: the redraw of sulcus_int1.
   * - V7
     - OTA1's common-mode margin is lost in the stubs of its CMFB error amplifier.
     - serious
     - The error amplifier drawn as one cell on the axis, its nets 3 fF or less.
     - Open: the redraw of sulcus_int1.
   * - V8
     - Matched devices are common-centroid in one dimension at most, and the two sides are routed differently.
     - serious
     - Cross-quad pair, 4 x 4 common-centroid C1 with dummies, one half mirrored.
     - Open: the redraw of sulcus_int1.
   * - V9
     - The noise post left OTA1's extracted transistors out of the DAC noise gain, and its C_D was a typed-in MIM size.
     - serious
     - Devices grouped by their whole instance names, a run that fails when a transistor of xint1 falls outside a group, C_D from the full scale and the run's R1.
     - ``tests/test_noise_post.py`` on a netlist written by ``scripts/merge_fingers.py``; noise and noise_int1 rows: 20.2 to 26.64 nV/rtHz over the four corners (estimate, extracted). Done.
   * - V10
     - The phase-margin post judged only the last unity crossing.
     - moderate
     - Every falling crossing is judged, except inside a stated band around the resonance of each range widened by the RC corners.
     - ``tests/test_pm.py`` (two crossings in both orders, a crossing in the band, single pole with delay). Done.
   * - V11
     - The dump bench measured OTA1 before its class-AB gates had settled.
     - moderate
     - Nodesets at the resting state, and the bench prints gnp minus gnn and each output device's peak current.
     - ``make dump`` at every corner in both ranges, recorded in ``doc/bench_records.rst``. Done; the dump targets it reads stay open (V12, V13, doc/failures/dump_settled_targets.md).
   * - V12, Q6
     - The narrow range does not keep the dump time constant relative to its phase: 169 to 209 mV of excursion against 150 mV. Five time constants leave no residue margin at ss_1p08V_85C.
     - moderate
     - Both narrow slices through twice the wide-range resistance, 5.3 tau at the worse slow corner.
     - Open: the repair of OTA1 and the DAC. ``make dump``.
   * - V13
     - OTA1's class-AB output delivers 0.69 to 1.19 times the peak dump current against the 1.3 the plan asks.
     - moderate
     - A class-AB control of low impedance.
     - Open: the repair of OTA1. ``make dump`` prints each output device's peak.
   * - V14, Q2
     - OTA1's common-mode share swings by two across corners, and its correction enters at the tail of the input pair; pm_ota1_cm reads 55.75 deg with sulcus_bias against the plan's 58.
     - moderate
     - XMNL a finger of XMNB's unit, the share within 20 % of nominal, the correction closed around the Miller stage.
     - Open: the repair of OTA1. pm_ota1_cm at every corner and at the crossed corners.
   * - V15, Q1
     - CPU: the sign-off run took 218 and 264 CPU minutes, which would not fit a 2-core machine.
     - serious
     - The clock generator's delay line and decode became one RC ramp cut by two inverters of different thresholds, and the comparator's kit flip-flop a latch open while the clock is low (about 60 transistors fewer); gear at trtol 10 with a maximum step of a twentieth of the clock in both ranges (doc/cpu_time.rst, doc/failures/cpu_phase1_drive.md, cpu_phase2_end.md, cpu_bit_latch_pass_gate.md).
     - The clean-clone runs of commits cf5b061 and bdc5130 took 23.9 and 17.4 minutes and 141.2 and 120.5 CPU minutes, against 150 for this stage. Open in part: a convert run at ss_1p08V_m20C took 12.4 CPU minutes wide nearly alone and 16.4 narrow beside a sign-off run, over the plan's 11 minutes alone.
   * - Q3
     - The C_D plate and virtual-ground budgets cannot be met with far charge switches and Metal2 spines.
     - moderate
     - Charge switches beside C_D, virtual-ground spines on TopMetal1.
     - Open: the redraw of sulcus_int1.
   * - Q4
     - C_D cannot be built from C1's 1 pF unit.
     - moderate
     - C_D from its own unit of about 170 fF.
     - Open: the redraw of sulcus_int1.
   * - M1
     - The model's RMS of x1 over the agreement run read 12.84 % below the circuit's at ss_1p08V_85C, against 10 %, because the model's integrators had no capacitance on their virtual grounds (about 1.7 pF a side on the first, 0.39 to 0.50 of C1).
     - moderate
     - Three attempts: the dump step between clock edges with one noise seed (worst 11.07 %, commit 88aec59); the settled step with the share after the edge, the mean of 16 seeds and the last dump's tail carried into the start (worst 12.84 %, commit 06ef5e8); and the capacitance on each virtual ground, fitted with the range switches' series time constant and the resonator's current (doc/failures/model_agree_slow_corners.md).
     - model_agree 4.52 to 7.74 % at the four corners in the clean-clone run of commit b85d60d; ``tests/test_model_blocks.py`` (the ratio on an ideal integrator with and without a switch). Done.
   * - M2
     - The dynamic range at ss_1p08V_85C keeps little margin: dr_wide 60.36 dB, 4.4 dB below the ideal loop at that RC corner (64.8 dB; by hand on the parameters of commit 06ef5e8, ideal OTAs or an ideal dump each gave back about 3 dB), and dr_narrow 68.11 dB, where x1 at the sampling edge overshoots each dump's settled step by a fifth (dac_tail -0.20).
     - moderate
     - OTA1's bandwidth, the dump timing, and the narrow bank and its range switch settled before the edge.
     - Open: the repair of OTA1 and the DAC. The model bench prints every block parameter at every corner in both ranges (clean-clone run of commit b85d60d).
   * - M3
     - Read from the input, the ratio of OTA1's output to its virtual grounds gave a DC gain of -10.8, because x1 follows x2 through the summing network below the resonance.
     - moderate
     - Each OTA is driven in series with its own output for its gain and unity-gain frequency with the real load.
     - ``benches/model/loop.sp``; doc/failures/model_ota_gain_in_place.md. Done.
   * - M4
     - The AC sweep's k1 is about 5 % above the integrator's step per unit charge in the transient, and part of each dump reaches C1 after the clock edge, so the model's DAC charge read 0.94 and 1.17 of the design charge at typical (wide, narrow).
     - moderate
     - k1 and the charge come from the settled steps of one transient with a steady input and alternating dumps, and the share after the edge is a term of the model (dac_tail).
     - ``tests/test_model_blocks.py``, ``tests/test_model.py``; 0.990 and 1.029 at typical; doc/failures/model_dac_charge.md. Done.
   * - M5
     - The agreement bench fed its sine inverted, and the resonator gain was read between sweep points (2 % high at typical).
     - moderate
     - Sine sources in the right order; ratios at sweep points.
     - ``tests/test_agree_bench.py`` (vinp rises with the sine), ``tests/test_model_blocks.py`` (kg on the bench's grid); doc/failures/agree_sine_sign.md, model_kg_interpolation.md. Done.
   * - M6
     - The dump deck's guess of the bit latch contradicted the SR latch, and its operating point fell back to the transient solution at ss_1p08V_m20C.
     - moderate
     - q guessed low with set low.
     - ``make dump`` and the model bench at ss_1p08V_m20C; doc/failures/dump_bit_latch_guess.md. Done.
   * - M7
     - The model's sweep ended at the specified full scale, and a planted fault that overloads the loop early peaked below its first level; both stopped the bench without a figure.
     - moderate
     - Peak levels from -24 to +4 dBFS and floor levels from -60 to -30 dBFS; a peak at the edge of the sweep still fails the run.
     - The fault sum_cap_decimal fails dr_wide with a figure at every corner (faults check of the clean-clone run of commit 06ef5e8); doc/failures/model_sweep_edge.md. Done.
   * - M8
     - The decimator's benches printed prefixed figures that signoff does not read, the SDC hid the clock period from synthesis, the flow reported no slack per corner, and a dense floorplan cost the router extra passes.
     - moderate
     - Bare figure names, the period in ``set clk_period``, a report hook for each corner's slack checked against the flow's own worst, CORE_UTILIZATION 20.
     - ``tests/test_decimator_bench.py``, ``tests/test_flow_bench.py``; dec rows in the clean-clone run of commit b85d60d; doc/failures/decimator_flow.md. Done.
   * - W1
     - The schematic first integrator read a loop gain of 1.24 to 1.28, lacking wire loads and junction perimeters.
     - serious
     - Junctions and pre_layout as extracted, checked by ``make layout``, which adds the extraction's wire loads to the simulated schematic.
     - convert_tt_schematic; doc/failures/schematic_first_integrator.md. Done.
   * - W2
     - OTA1 kept 51.8 deg in phi1 (wide, slow, cold), 53.7 deg common mode (narrow, fast, hot); bench held phi2, locked corners.
     - serious
     - XMOP halved; class-AB reference doubled in narrow range.
     - Both-phase pm_ota1 rows, both views; ``make crossed-ota1``; doc/failures/ota1_phase1_margin.md. Done.
