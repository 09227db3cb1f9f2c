CPU time of the benches
=======================

Each figure is the CPU time of one ngspice run (one corner, one value of ``wide``, one mismatch
sample). A run is one thread, and ``signoff run`` starts runs in parallel on every core, so the wall
time of a whole run is set by the longest convert runs and the number of cores.

Solver settings of the long transients
--------------------------------------

Four 256-clock convert runs of the circuit of commit 1a0196a were made at tt_1p20V_27C in the
wide range, with the other three alongside on a busy machine:

.. list-table::
   :header-rows: 1

   * - reltol
     - maximum step
     - CPU
     - x1 against the first run, clocks 0 to 55
   * - 1e-4
     - 200 ps
     - 1030 s
     - reference
   * - 1e-3
     - 200 ps
     - 518 s
     - within 0.95 mV (0.32 mV from clock 40)
   * - 1e-3
     - 1 ns
     - 474 s
     - within 4.4 mV
   * - 1e-4
     - 1 ns
     - 992 s
     - within 3.1 mV

The bitstreams of every pair part after 56 clocks, even where only the maximum step differs,
because the loop is chaotic (``doc/failures/convert_solver_divergence.md``). The averaged bitstream
of a record therefore cannot be held to 0.05 % of full scale between settings, and that test was
not met by any setting, the 200 ps step at 1e-4 included. The convert and power benches use
reltol = 1e-3 with the 200 ps step, whose trajectory stays closest to the reference before the
runs part. Every other bench keeps reltol = 1e-4, because the operating points of the mismatch
and comparator benches resolve microvolts. On 96 clocks of the circuit of commit 29506f2,
trtol = 15 cut the CPU time by a further 25 % (210 s to 157 s) and a 1 ns step with it by 37 %;
neither is used, because their accuracy was not measured.
