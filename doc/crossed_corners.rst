Crossed corners
===============

The locked corners move process, supply, temperature and the passives together. ``make crossed``
(``scripts/crossed_corners.py``) writes a configuration with three corners that cross them, and
runs each block's shortest bench once at each, outside CI:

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

Every figure below was read by ``make crossed`` on the circuit of commit 3532fef: the first integrator extracted with its fingers merged into multi-finger devices
(doc/failures/extracted_fingers.md), C_D halves of 8.53 and 8.92 um and the comparator bench cut
down to the comparator and its clock buffer. Earlier figures, on the circuits of commits e20196e
and 09b678c, are in this file's history.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_1p08V_85C
     - ss_1p08V_m20C_bcs
     - ff_1p32V_m20C_wcs
   * - pm_ota1 dm_deg, narrow / wide
     - 56.9 / 66.8
     - 65.3 / 72.9
     - 67.6 / **54.5**
   * - pm_ota1 cm_deg, narrow / wide
     - **54.0** / 57.0
     - 57.2 / 59.4
     - 64.1 / 69.8
   * - pm_ota1 gain at 1 kHz, narrow / wide
     - 50.8 / 51.9 dB
     - 53.6 / 54.1 dB
     - 57.8 / 57.8 dB
   * - pm_ota2 dm_deg, narrow / wide
     - 64.4 / 72.3
     - 65.9 / 73.6
     - 76.0 / 87.6
   * - pm_ota2 cm_deg, narrow / wide
     - 65.0 / 62.0
     - 64.4 / 60.9
     - 65.6 / 64.6
   * - noise vn_nv (estimate)
     - 21.4 nV/rtHz
     - 17.8 nV/rtHz
     - 20.7 nV/rtHz
   * - comp decision at 1 mV, two mismatch samples
     - 0.64 to 0.66 ns
     - 1.21 to 1.24 ns
     - 0.53 to 0.55 ns
   * - comp offset, two mismatch samples
     - -3.6 and 6.1 mV
     - -4.9 and 5.2 mV
     - -5.4 and 7.2 mV
   * - dump excursion, narrow / wide
     - **202** / 136 mV
     - **152** / operating point failed
     - **235** / 140 mV
   * - dump residue, narrow / wide
     - -0.39 / 0.44 %
     - -0.41 % / operating point failed
     - **-4.7** / **-0.79** %

What failed
-----------

- OTA1's common-mode margin misses 55 deg at ff_1p08V_85C narrow (54.0 deg). With the merged
  netlist the locked corners meet pm_ota1_cm (56.4 deg at ff_1p32V_m20C narrow), so this crossing
  is the one case left below the limit.
- OTA1's differential margin misses at ff_1p32V_m20C_wcs wide (54.5 deg), where the larger
  capacitors load the output.
- The dump bench's operating point fails at ss_1p08V_m20C_bcs in the wide range ("Transient op
  failed"), while it converged at the locked corner ss_1p08V_m20C in both ranges.
- The narrow-range dump excursion exceeds the 150 mV design target at all three crossings, and
  the residue at ff_1p32V_m20C_wcs is beyond the 0.7 % target in both ranges.

None of these is mended. They stay listed here and in the review table (X1).
