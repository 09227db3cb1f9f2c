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

The ff_1p08V_85C rows of pm_ota1, pm_ota2 and noise were read on the circuit of commit 77dbe99;
every other figure on the circuit of commit e20196e, with the first integrator extracted. The
comp and dump benches at the other two corners have not been run.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_1p08V_85C
     - ss_1p08V_m20C_bcs
     - ff_1p32V_m20C_wcs
   * - pm_ota1 dm_deg, narrow / wide
     - **54.3** / 64.0
     - 63.7 / 71.7
     - 65.9 / **54.9**
   * - pm_ota1 cm_deg, narrow / wide
     - 55.6 / 57.8
     - 55.4 / 57.5
     - 61.8 / 67.5
   * - pm_ota1 gain at 1 kHz, narrow / wide
     - 50.7 / 51.9 dB
     - 53.6 / 54.1 dB
     - 57.8 / 57.8 dB
   * - pm_ota2 dm_deg, narrow / wide
     - 64.9 / 72.7
     - 65.9 / 73.6
     - 76.0 / 87.6
   * - pm_ota2 cm_deg, narrow / wide
     - 64.3 / 61.4
     - 64.4 / 60.9
     - 65.6 / 64.6
   * - noise vn_nv (estimate)
     - 21.8 nV/rtHz
     - 18.3 nV/rtHz
     - 21.2 nV/rtHz
   * - comp decision at 1 mV, two mismatch samples
     - 0.64 to 0.66 ns
     - not run
     - not run
   * - dump excursion, narrow / wide
     - 202 / 137 mV
     - not run
     - not run
   * - dump residue, narrow / wide
     - -0.45 / 0.56 %
     - not run
     - not run

What failed
-----------

OTA1's differential margin misses the 55 deg of its row in two cases: 54.3 deg at ff_1p08V_85C
in the narrow range, where the fast devices on the hot, low supply leave the first stage slow
against the output pole, and 54.9 deg at ff_1p32V_m20C with wcs passives in the wide range, where
the larger capacitors load the output. Neither is mended yet. Both stay listed here and in the
review table (X1). Every other figure that was read meets its row or design target, except the
narrow-range dump excursion at ff_1p08V_85C (202 mV against the 150 mV target), which the locked
corners show too.
