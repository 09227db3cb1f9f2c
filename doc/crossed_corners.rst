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

Every figure below was read by ``make crossed`` on the circuit of commit 09b678c, with the first
integrator extracted. That circuit had the PMOS dump switches at two fingers, which the next commit
took back to four (doc/failures/dac_dump_fingers.md); pm_ota1 and dump see that change, and the
crossed corners have not been run again on four fingers. Earlier figures, on the circuit of
commit e20196e, are in this file's history.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_1p08V_85C
     - ss_1p08V_m20C_bcs
     - ff_1p32V_m20C_wcs
   * - pm_ota1 dm_deg, narrow / wide
     - 56.0 / 65.8
     - 65.0 / 66.0
     - 66.5 / **54.6**
   * - pm_ota1 cm_deg, narrow / wide
     - **51.2** / **54.3**
     - **54.6** / 56.7
     - 61.0 / 66.6
   * - pm_ota1 gain at 1 kHz, narrow / wide
     - 50.8 / 51.9 dB
     - 53.6 / 54.1 dB
     - 57.8 / 57.8 dB
   * - pm_ota2 dm_deg, narrow / wide
     - 64.3 / 72.3
     - 65.9 / 73.7
     - 76.0 / 87.6
   * - pm_ota2 cm_deg, narrow / wide
     - 65.0 / 62.0
     - 64.4 / 60.9
     - 65.6 / 64.6
   * - noise vn_nv (estimate)
     - 22.2 nV/rtHz
     - 18.4 nV/rtHz
     - 21.3 nV/rtHz
   * - comp decision at 1 mV, two mismatch samples
     - 0.64 to 0.66 ns
     - 1.22 to 1.24 ns
     - 0.54 to 0.56 ns
   * - comp offset, two mismatch samples
     - -3.6 and 6.1 mV
     - -4.9 and 5.2 mV
     - -5.4 and 7.2 mV
   * - dump excursion, narrow / wide
     - **185** / 118 mV
     - operating point failed
     - **226** / 129 mV
   * - dump residue, narrow / wide
     - -0.53 / 0.88 %
     - operating point failed
     - -4.6 / -0.91 %

What failed
-----------

- OTA1's common-mode margin misses 55 deg at ff_1p08V_85C in both ranges (51.2 and 54.3 deg) and
  at ss_1p08V_m20C_bcs narrow (54.6 deg), as it misses at the locked corner ff_1p32V_m20C narrow
  (pm_ota1_cm on the pending list, review row D1).
- OTA1's differential margin misses at ff_1p32V_m20C_wcs wide (54.6 deg), where the larger
  capacitors load the output. At ff_1p08V_85C narrow it now reads 56.0 deg (54.3 on the earlier
  circuit).
- The dump bench's operating point fails at ss_1p08V_m20C_bcs in both ranges, as it does at the
  locked corner ss_1p08V_m20C on the same circuit (doc/bench_records.rst), so that corner gives no
  dump figure.
- The narrow-range dump excursion exceeds the 150 mV design target at ff_1p08V_85C and
  ff_1p32V_m20C_wcs, as at the locked corners tt and ff; the residue at ff_1p32V_m20C_wcs narrow
  (-4.6 %) is beyond the 0.7 % target.

None of these is mended. They stay listed here and in the review table (X1).
