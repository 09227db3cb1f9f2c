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

Only the first corner has been run, and only its pm_ota1, pm_ota2 and noise benches, on the
circuit of commit 77dbe99 with the sense bypass of OTA1 at 300 fF. The run was stopped to free the
machine for the sign-off runs. The comp and dump benches at this corner, and every bench at the
other two corners, have not been run.

.. list-table::
   :header-rows: 1

   * - Bench, ff_1p08V_85C
     - Narrow
     - Wide
   * - pm_ota1 dm_deg, cm_deg
     - 54.3, 55.6
     - 64.0, 57.8
   * - pm_ota1 gain at 1 kHz
     - 50.7 dB
     - 51.9 dB
   * - pm_ota2 dm_deg, cm_deg
     - 64.9, 64.3
     - 72.7, 61.4
   * - noise vn_nv
     - 
     - 21.8 nV/rtHz

OTA1's differential margin in the narrow range (54.3 deg) misses the 55 deg of its row at this
corner, where the fast devices and the hot, low supply leave the first stage slow against the
output pole. It is not mended yet, and the case is listed here and in the review table.
