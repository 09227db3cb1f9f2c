Design review
=============

The plan of sulcus-modulator was reviewed by reading it against the specification before any
circuit was drawn, and the findings below were fixed in the plan. Later cases came from a second
reading of the plan. Each row names the case that fails, how serious it is, the fix, and the test or
run in this repository that covers it. "Done" means the fix is in the circuit or bench and the named
run has been made; "open" means the row stays on the pending list (``signoff/pending``).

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
     - ``tests/test_coefficients.py`` (plain loop peaks at 59 +/- 1.5 dB near -4 dBFS); the model rows
       dr_wide and dr_narrow are open until the model is built.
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
     - ``benches/int1_dump.sp`` (``make dump``), recorded in ``doc/bench_records.rst``. Open: the
       virtual grounds still move by 0.2 to 0.4 V, because the switches and not the resistor set
       tau, and the narrow range rings after each dump (``doc/failures/ota1_dump_slewing.md``).
   * - R4
     - The narrow range loses about 10 degrees of phase margin in every OTA loop.
     - serious
     - Each OTA is compensated in the narrow configuration.
     - pm_ota1 and pm_ota2 rows at wide = 0 and 1. The differential margins hold at every corner
       (71 deg or more); the common-mode margins miss at ff_1p32V_m20C in the narrow range
       (53.7 deg) and are pending.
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
     - ``benches/ron.sp`` (``make ron``): 615 Ohm a dump switch at ss_1p08V_m20C. The range switches
       inside the integrators are not reached by the bench yet.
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
     - Open: the decimator is not built yet.
   * - R9
     - Model agreement on a DC input compares two free-running limit cycles.
     - moderate
     - The agreement run uses a -6 dBFS sine not commensurate with the clock.
     - Open: the model is not built yet.
   * - R10
     - The CPU budget did not close.
     - moderate
     - One trim search a comparator sample, faults on short benches, the convert run timed.
     - ``doc/cpu_time.rst``. Open: a convert run takes 20 to 40 CPU minutes against the planned 6,
       and the comparator sample about 20 s.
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
