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

The whole sign-off run
----------------------

The ``.ci/run`` on a clean clone of commit 20274fe took 56.5 minutes of wall time and 394 CPU
minutes on this 8-core machine, against 60 minutes and the 150 CPU minutes set for this stage.
The CPU figure is a defect that is not fixed. The times below are the wall times of each run in
that run, read from the start and end of its files; each run is one thread on a busy machine, so
they are close to its CPU time there.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 46

   * - Bench
     - Runs in ``signoff run``
     - Time each
     - Notes
   * - convert
     - 4 corners x 2 ranges
     - 46 to 54 min (the ss_1p08V_m20C narrow run stopped at 0.8 min)
     - Whole modulator with the extracted first integrator (about 420 transistors), 832 clocks
       after a supply ramp, reltol 1e-3. Eight ran together. About 130 time points a clock.
   * - power
     - 1
     - 7.0 min
     - 128 clocks of the wide range, reltol 1e-3.
   * - pm_ota1, pm_ota2
     - 4 corners x 2 ranges each
     - 12 to 70 s
     - Six AC sweeps; pm_ota1 extracts the drawn block first.
   * - noise
     - 4 corners (and 4 more in ``signoff/sulcus_int1.toml``)
     - 18 to 80 s
     - Two operating points and two ``.noise`` sweeps.
   * - comp
     - 30 mismatch samples
     - 36 to 60 s
     - One bisection and four decision-time transients.
   * - mismatch
     - 8 mismatch samples
     - 2.7 to 3.2 min
     - Two operating points and 21 clocks of the whole modulator.
   * - planted faults
     - pm_ota2 at 4 corners x 2 ranges; LVS of the drawn block
     - not timed
     - The OTA2 fault did not run in this sign-off run (see the README).
   * - DRC, LVS, extraction of sulcus_int1
     - 1
     - under 1 min
     - KLayout deck on one thread, Magic and netgen.

The convert runs hold 326 of the 394 CPU minutes, the comparator samples 27 and the mismatch samples 24. A run at ss_1p08V_m20C alone, which
the plan's ceiling of 12 minutes is measured on, was not made. Measured on 96 clocks of the same
circuit, the kit's PSP and r3_cmc models cost about 13 us a device evaluation, and the logic
(clock generator, comparator latch and flip-flop, DAC gating, the decimator's flip-flop on dout)
holds more than half of the transistors. The next steps are fewer transistors in that logic and
trtol, whose accuracy must first be measured as above.
