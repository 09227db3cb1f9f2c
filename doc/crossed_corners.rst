Crossed corners
===============

The locked corners move process, supply, temperature and the passives together. Two make targets
run outside CI at corners that cross them.

OTA1's loops at the twelve crossings
------------------------------------

``make crossed-ota1`` (``scripts/ota1_crossings.py``) runs the pm_ota1 bench in both ranges and
both clock phases (phi1: clock high, the C_D banks off the virtual grounds; phi2: a straight dump)
at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -20 and 85 C, with the passives
that the locked corners pair with each process (typical at tt, wcs at ss, bcs at ff). It runs them
on the schematic first integrator with the wire loads of its extraction
(``signoff/sulcus_schematic.toml``) and on the extracted one with its fingers merged
(``signoff/sulcus.toml``), judged by the rows pm_ota1_dm_schematic, pm_ota1_cm_schematic,
pm_ota1_dm_phases and pm_ota1_cm_phases, whose limit is 55 deg.

Every figure below was read by ``make crossed-ota1`` on the circuit of commit be2e865; each is the
worst of the four runs (two ranges, two phases) at its crossing, in degrees, with the case that
gave it. Figures of earlier circuits are in doc/failures/ota1_phase1_margin.md.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dm, schematic
     - dm, extracted
     - cm, schematic
     - cm, extracted
   * - tt_1p08V_m20C
     - 65.55 (phi1, wide)
     - 65.94 (phi1, wide)
     - 63.05 (phi2, narrow)
     - 62.62 (phi2, narrow)
   * - tt_1p08V_85C
     - 70.19 (phi2, narrow)
     - 70.43 (phi2, narrow)
     - 60.74 (phi2, narrow)
     - 60.33 (phi2, narrow)
   * - tt_1p32V_m20C
     - 61.66 (phi1, wide)
     - 62.05 (phi1, wide)
     - 63.79 (phi2, narrow)
     - 63.36 (phi2, narrow)
   * - tt_1p32V_85C
     - 68.46 (phi1, wide)
     - 68.66 (phi1, wide)
     - 61.11 (phi2, narrow)
     - 60.70 (phi2, narrow)
   * - ss_1p08V_m20C
     - 64.61 (phi1, wide)
     - 65.21 (phi1, wide)
     - 65.89 (phi2, narrow)
     - 66.16 (phi2, narrow)
   * - ss_1p08V_85C
     - 74.01 (phi1, wide)
     - 74.87 (phi1, wide)
     - 63.09 (phi2, narrow)
     - 63.34 (phi2, narrow)
   * - ss_1p32V_m20C
     - 59.10 (phi1, wide)
     - 59.55 (phi1, wide)
     - 66.44 (phi2, narrow)
     - 66.66 (phi2, narrow)
   * - ss_1p32V_85C
     - 71.74 (phi1, wide)
     - 72.58 (phi1, wide)
     - 63.33 (phi2, narrow)
     - 63.55 (phi2, narrow)
   * - ff_1p08V_m20C
     - 64.54 (phi1, wide)
     - 64.34 (phi1, wide)
     - 59.60 (phi2, narrow)
     - 58.32 (phi2, narrow)
   * - ff_1p08V_85C
     - 65.24 (phi2, narrow)
     - 64.95 (phi2, narrow)
     - 57.94 (phi2, narrow)
     - 56.74 (phi2, narrow)
   * - ff_1p32V_m20C
     - 61.72 (phi1, wide)
     - 61.60 (phi1, wide)
     - 60.45 (phi2, narrow)
     - 59.20 (phi2, narrow)
   * - ff_1p32V_85C
     - 63.87 (phi1, wide)
     - 63.46 (phi1, wide)
     - 58.42 (phi2, narrow)
     - 57.25 (phi2, narrow)

The worst differential margin is 59.10 deg on the schematic and 59.55 deg extracted, both at
ss_1p32V_m20C in phi1 in the wide range; the worst common-mode margin is 57.94 deg on the
schematic and 56.74 deg extracted, both at ff_1p08V_85C in phi2 in the narrow range. Every loop
meets 55 deg at every crossing in both views.

Each block's shortest bench at three crossed corners
----------------------------------------------------

``make crossed`` (``scripts/crossed_corners.py``) writes a configuration with three corners that
cross process, supply and the passives, and runs each block's shortest bench once at each:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_1p08V_m20C_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_1p32V_m20C_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs

The benches are pm_ota1 (OTA1 and the extracted first integrator), pm_ota2 (OTA2 and the second
integrator), noise (the first integrator, the bias block and the summing network), comp (the
comparator and the clock generator, one mismatch sample) and dump (the DAC).

Results
-------

Every figure below was read by ``make crossed`` on the circuit of commit be2e865 (OTA1 with XMOP
at 48 um and the narrow-range class-AB reference, doc/failures/ota1_phase1_margin.md). The pm_ota1
figures are the worst of phi1 and phi2. Earlier figures, on the circuits of commits e20196e,
09b678c and 3532fef, are in this file's history.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_1p08V_85C
     - ss_1p08V_m20C_bcs
     - ff_1p32V_m20C_wcs
   * - pm_ota1 dm_deg, narrow / wide
     - 64.95 / 65.24
     - 72.08 / 69.33
     - 66.22 / 55.47
   * - pm_ota1 cm_deg, narrow / wide
     - 56.74 / 58.16
     - 59.71 / 59.85
     - 66.55 / 68.90
   * - pm_ota1 gain at 1 kHz, narrow / wide
     - 50.1 / 50.0 dB
     - 52.3 / 52.9 dB
     - 56.9 / 56.6 dB
   * - pm_ota2 dm_deg, narrow / wide
     - 64.05 / 70.98
     - 65.65 / 72.95
     - 72.31 / 84.48
   * - pm_ota2 cm_deg, narrow / wide
     - 66.07 / 63.00
     - 65.02 / 61.35
     - 66.81 / 64.79
   * - noise vn_nv (estimate)
     - 24.9 nV/rtHz
     - 20.85 nV/rtHz
     - 21.29 nV/rtHz
   * - comp decision at 1 mV, two mismatch samples
     - 0.65 to 0.67 ns
     - 1.24 to 1.27 ns
     - 0.54 to 0.56 ns
   * - comp offset, two mismatch samples
     - -3.7 and 6.0 mV
     - -4.9 and 5.2 mV
     - -5.4 and 7.1 mV
   * - dump excursion, narrow / wide
     - **207.7** / 141.1 mV
     - **156.3** / 102.9 mV
     - **201.5** / 132.9 mV
   * - dump residue, narrow / wide
     - -0.59 / **-1.56** %
     - -0.41 / -0.30 %
     - 0.60 / 0.36 %

What failed
-----------

- Every OTA1 and OTA2 loop meets 55 deg. The least is OTA1's differential margin at
  ff_1p32V_m20C_wcs in the wide range in phi1 (55.47 deg), with the wcs passives.
- The narrow-range dump excursion exceeds the 150 mV design target at all three crossings, and
  the wide-range residue at ff_1p08V_85C exceeds the 0.7 % target (-1.56 %). These stay open in the
  review table (X1).
- Every operating point converged, the dump bench's at ss_1p08V_m20C_bcs in the wide range, which
  failed on commit 3532fef, included. Which change made it converge was not traced.
