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

Second round: device count, integration method, maximum step
-------------------------------------------------------------

**Profile.** A 96-clock copy of the convert deck (after the supply ramp and 64 settling clocks,
32 clocks of the first level) ran at ss_1p08V_m20C in the wide range on the extracted first
integrator, alone: 265 s, 10 893 accepted and 1 910 rejected time points, about 4.6 Newton
iterations a point. ngspice's ``rusage`` put 78 % of the time in loading the matrix, that is in
evaluating the kit's OSDI PSP models, so the time follows the transistor count: 373 transistors,
of which the extracted first integrator held 178 (each drawn finger is a device of its own), the
comparator with its flip-flop 63, the clock generator 60 and the bench's load flip-flop on dout 34.

**Options on 96 clocks.** Each variant of the copy ran once at ss_1p08V_m20C wide, five or six at
a time. Times are ngspice's analysis time on that loaded machine; x1 is compared with the first
row at each decision until the bitstreams part.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time
     - Bitstream parts at clock
     - Largest x1 difference before
   * - gear, reltol 1e-3, 200 ps (the setting then)
     - 316 s
     - reference
     -
   * - load flip-flop on dout replaced by its D pin capacitance
     - 296 s
     - not within 93
     - 0.07 mV
   * - abstol 1e-10, vntol 1e-5
     - 308 s
     - not within 93
     - 0.10 mV
   * - trtol 15
     - 255 s
     - 73
     - 3.2 mV
   * - maximum step 1 ns
     - 286 s
     - 43
     - 11.9 mV
   * - trapezoidal integration
     - 225 s
     - 24
     - 3.4 mV
   * - trtol 15, 1 ns, no load flip-flop
     - 204 s
     - 43
     - 18.9 mV
   * - as above, trapezoidal
     - 155 s
     - 43
     - 7.8 mV
   * - as above, trtol 30 (gear)
     - 171 s
     - 43
     - 26.0 mV
   * - trapezoidal with trtol 15 and 1 ns, DAC and OTA1 fingers cut (128 transistors in the
       first integrator)
     - 132 s
     - (other circuit)
     -

**Accuracy on whole runs.** The trajectories part within tens of clocks, so the settings were
judged on the corrected mean of each 256-clock record (``scripts/solver_compare.py``): the plain
mean plus the first integrator's state change over the record divided by its step per dump, which
removes where the chaotic trajectory happens to end. Whole convert runs at tt_1p20V_27C in the
wide range, three to five at a time, of the circuit as committed (C_D trimmed, DAC fingers cut):

.. list-table::
   :header-rows: 1

   * - Setting
     - Time
     - Corrected means against the gear run, records at -0.5, 0, +0.5 FS
   * - gear, reltol 1e-3, 200 ps, with the load flip-flop (the setting then)
     - 2243 s
     - reference (-0.50494, -0.00313, +0.49950)
   * - trapezoidal, reltol 1e-3, 200 ps
     - 1741 s
     - -0.114, +0.003, +0.056 % FS
   * - trapezoidal, trtol 15, 200 ps
     - 1552 s
     - +0.090, -0.048, -0.132 % FS
   * - trapezoidal, trtol 15, 1 ns
     - 1246 s
     - +0.185, -0.001, -0.277 % FS

No setting met the test of 0.05 % FS against the setting then, not even the trapezoidal
run at the default trtol, which moved the outer records by 0.06 to 0.11 % FS in the direction
opposite to the trtol 15 run. The corrected mean itself does not resolve much better than
0.1 % FS, because the resonator's leak through x2 is left in it.

Trapezoidal integration with trtol 15 and the 200 ps step was then taken into the convert and
power decks and run in the sign-off configuration at every corner (``signoff run`` of commit
fe2b688). Three of the eight convert runs stopped with "timestep too small" at the ss corners
(ss_1p08V_85C narrow at 5.14 us, ss_1p08V_m20C narrow at 11.8 us and wide at 8.06 us), each about
1 ns after a crossed dump ended, with the phase lines ringing by 5 to 20 mV around zero, and
ss_1p08V_85C wide read 5.87 % FS, where the gear runs of the earlier circuit read 1.56 %
(doc/failures/trapezoidal_ringing.md). The convert and power decks went back to gear at
reltol 1e-3 with the 200 ps step. What stays from this round: the decimator's flip-flop on dout
became its D pin capacitance (1.55 fF in the kit's typical Liberty) in the fixture, the DAC's
charge switches, its NMOS twins and the C1 range switches take fewer, wider fingers (178 to 162
transistors in the extracted first integrator), and the power bench averages 32 clocks instead of
64. The PMOS dump switches went to two fingers as well, which left charge on C_D at the ss
corners, and are back at four (doc/failures/dac_dump_fingers.md). OTA1 keeps
its fingers (doc/failures/ota1_finger_count.md).

**Solver failure at ss_1p08V_m20C, narrow.** The narrow convert run there stopped with
"timestep too small" with gear in the clean-clone run of commit 20274fe. An 8-clock trapezoidal
copy of the convert deck stopped the same way at 1.48 us (trouble with node vdd) and ran through
with ``rshunt=1e12`` (1 TOhm from every node to ground); the DAC's plates float in the gap between
the phases. The convert and power decks carry it with gear.

Third round: merged fingers, cheaper comparator and mismatch benches
--------------------------------------------------------------------

**Merged fingers.** The extracted first integrator is now simulated with its parallel fingers
merged into multi-finger devices (doc/failures/extracted_fingers.md), 78 transistors instead of
162. On the first 0.33 us of the convert deck at tt_1p20V_27C wide, run alone, the analysis time
fell from 55.5 s to 42.6 s (23 %). ``trtol = 5.5``, which the long transients now carry against
the stops of doc/failures/convert_timestep.md, cost about 5 % on the same copy.

**Convert runs.** The eight convert runs of this circuit before its last C_D trim ran four at a
time beside the helpers' benches (load 3 to 7 on 8 cores), from the start and end of each run's
files: 20 to 28 minutes in the wide range and 25 to 37 minutes in the narrow range, 213 minutes in
all; the two runs at tt_1p20V_27C after the trim took 18 and 25 minutes with two running. The
narrow runs cost more because their clocks are twice as long at the same 200 ps maximum step. No
run was made alone at ss_1p08V_m20C; the two there took 24 (wide) and 32 minutes (narrow) four at
a time, against the plan's ceiling of 12 minutes alone.

**Comparator bench.** The bench now drives the comparator with the clock generator's buffer and
loads ck and q as the modulator does, without the delay line, the phase decode, the DAC and the
decimator flip-flop, which reach neither ck nor the comparator. Nodesets on the comparator and the
bit register let each operating point converge without gmin stepping, the decision-time runs parse
the deck again once instead of four times, and every transient uses a 20 ps step, since the
threshold moved by one 10 uV code when the step changed. A sample took 11 to 15 s of ngspice CPU
time at tt_1p20V_27C, ss_1p08V_m20C and ff_1p32V_m20C, against 40 to 54 s before, on a loaded
machine. Offsets stayed within one code of the old bench on four samples at typical and two at
each of the other two corners, and decision times and kickback within 4 %.

**Mismatch bench.** OTA1's offset is read at the transient's own operating point, the record is
20 clocks (the post script had only ever read 19), KLU solves the transient, chgtol is 50 fC so that
the step control leaves the small charges of the logic alone, and only the vectors read are saved.
A sample took 42 to 57 s alone against 83 to 116 s for the old deck on the same circuit. vos1 and
R1 are unchanged, the gain, offset and asymmetry terms and err_pct moved by less than 0.01 % FS,
and the comparator threshold moved by up to 0.47 mV, which the loop's DC relations turn into
about 0.003 % FS. Both decks ran all eight samples on the circuit of commit 3532fef.

Fourth round: logic, solver stops, maximum step of each range
--------------------------------------------------------------

**Logic.** The comparator's falling-edge register and the clock generator were drawn again with
as few transistors as their timing allows.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors before
     - After
   * - sulcus_comp (the register sg13g2_dfrbp_1 and its clock inverter became a latch open while
       ck is low, doc/failures/cpu_bit_latch_pass_gate.md)
     - 63
     - 37
   * - sulcus_clkgen (the delay line and phase decode became one RC ramp, two threshold inverters
       and two NAND3 gates)
     - 60
     - 40
   * - whole modulator, with the extracted first integrator
     - 239
     - 193

The SR latch holds its decision through the whole low phase, so the latch gives q the timing of
the register. In the clock generator ck charges about 40 fF through 5.2 kOhm (rd). Phase 1 is on
while rd is above a high threshold. Phase 2 is on while rd is below a low threshold and ck is low,
and the bit picks its side, so it ends one gate after ck rises, before the comparator
regenerates (doc/failures/cpu_phase2_end.md). The gaps follow R, C and the threshold ratio rather
than gate delays alone, so they spread less over the corners than the delay line did.

Two 24-clock copies of the convert deck at tt_1p20V_27C in the wide range ran back to back on the
same machine load: the old logic took 32.5 and 32.8 s, the new 24.9 s. They took 4323 and 4408
time points and 16172 and 15976 Newton iterations, so the time of a point follows the transistor
count. The logic alone leaves the time points a clock (about 120) unchanged.

**Timing of the new logic.** Read on copies of the convert deck (whole modulator, extracted first
integrator, 24 clocks in the wide and 16 in the narrow range after the supply ramp), at half the
supply. A gap runs from the later of the two lines of one phase turning off to the earlier line of
the other phase turning on. q is read after ck falls, and its margin before the first phase 2 line
turns on. The old generator is given in the same way in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap phase 1 to 2, ps
     - Gap phase 2 to 1, ps
     - q after ck falls, ps
     - q before phase 2, ps
     - Phase 2 on, ns
   * - tt_1p20V_27C
     - 226 to 237 (271 to 277)
     - 253 to 260 (243 to 254)
     - 170 to 175
     - 455 to 458
     - 4.79 to 4.81 (4.78 to 4.79)
   * - ss_1p08V_m20C
     - 316 to 336 (452 to 458)
     - 325 to 337 (386 to 398)
     - 281 to 302
     - 634 to 652
     - 4.63 to 4.66 (4.52 to 4.54)
   * - ss_1p08V_85C
     - 316 to 335 (444 to 455)
     - 289 to 298 (399 to 408)
     - 280 to 287
     - 612 to 616
     - 4.69 to 4.70 (4.50 to 4.52)
   * - ff_1p32V_m20C
     - 176 to 179 (182 to 185)
     - 220 to 225 (161 to 169)
     - 111 to 113
     - 350 to 356
     - 4.88 to 4.89 (4.92 to 4.93)

The narrow range gives the same gaps within 3 ps. At every corner and in both ranges the phase 2
line that turned on matched dout in every clock, dout changed 0.21 to 0.57 ns after ck fell, set and
reset moved by 30 mV at most while ck was low, and q by 17 mV at most while ck was high. The lines
turn in 52 to 193 ps (10 to 90 %), as fast as before or faster, except p1 rising, which turns the
charge switch NMOS on in 100 to 193 ps against 72 to 161 ps (doc/failures/cpu_phase1_drive.md).

The comp bench (``--samples 2``) gives tdec_1mv_ns of 0.738 to 0.762 at tt_1p20V_27C, 1.246 to
1.277 at ss_1p08V_m20C and 1.171 to 1.202 at ss_1p08V_85C (1.246 to 1.273 before at
ss_1p08V_m20C), and tdec_10uv_ns of 0.883 to 0.931, 1.837 to 1.902 and 1.503 to 1.571. Offsets and
kickback are unchanged within 0.03 mV. Two of the bench's operating points needed gmin stepping,
against 34 with the register.

The dump bench reads nodes of the old generator and register in its nodesets, so a copy with
nodesets on the new nodes was run at the slow corners. Against the record in
doc/bench_records.rst, the residue is -2.78 % (was -2.83 %) at ss_1p08V_85C narrow, -0.40 %
(-0.33 %) wide, -1.10 % (-1.13 %) at ss_1p08V_m20C narrow and 1.18 % (1.33 %) wide, and the
delivered charge moved by 0.3 % at most.

**Solver stops.** The cause of the stops and what removes them are in
doc/failures/convert_timestep.md. In short, the Newton solve of the step in which a slow decision
completes diverges, and the OSDI devices start every cut of the step from the diverged iterate.
The slow decisions come from the comparator input common mode falling below the input pair's
threshold in the first 20 clocks after the supply ramp. A first form of the new clock generator
ended phase 2 during the comparator's regeneration, and all four whole runs on it stopped in
normal operation, one of them with the setting then. That cause is removed.

**Maximum step and tolerances.** Whole convert runs of the final logic in copies of the convert
deck, the reference at the setting then (gear, reltol 1e-3, trtol 5.5, 200 ps in both ranges),
compared on the corrected means of ``scripts/solver_compare.py``. The runs of a batch ran three
at a time beside the other helpers' runs, so the CPU times are only comparable within a batch.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run
     - CPU, user plus system
     - Corrected means against the reference, % FS
   * - reference
     - tt wide, ss_1p08V_m20C wide, tt narrow, ss_1p08V_m20C narrow
     - 967, 931, 1089, 1084 s
     - reference
   * - trtol 20, 1 ns wide
     - tt wide
     - 488 s
     - +0.248, +0.046, -0.288
   * - trtol 20, 1 ns wide
     - ss_1p08V_m20C wide
     - 593 s
     - +0.134, +0.136, -0.159
   * - trtol 10, 1 ns wide
     - tt wide
     - 648 s
     - +0.118, -0.017, -0.154
   * - trtol 10, a tenth of a clock (1.04 ns wide, 2.08 ns narrow), ``signoff sim``
     - tt wide
     - 544 s
     - +0.129, -0.015, -0.130
   * - as above
     - tt narrow
     - stopped at 9.787 us
     -
   * - trtol 10, a twentieth of a clock (521 ps wide, 1.04 ns narrow), ``signoff sim``, the
       setting kept
     - tt wide, ss_1p08V_m20C wide, tt narrow, ss_1p08V_m20C narrow
     - 857, 776, 968, 982 s
     - +0.096, -0.012, -0.137; +0.007, -0.040, -0.128; +0.162, -0.055, -0.162; +0.031, -0.040,
       -0.133

trtol 20 moves the step per dump by 2 to 3 % and the outer records by up to 0.29 % FS. trtol 10 stays
within 0.2 % FS in every record at both corners and in both ranges. The narrow run with a 2.08 ns
step stopped at a rising clock edge, in the first step after the clock source's breakpoint, after
a 1.44 ns step through a quiet loop (dump over, comparator in reset, no slow decision near). Its
cause was not found. The maximum step was halved to a twentieth of a clock in both ranges, which
keeps every step under the 1.44 ns before that stop, and the four runs of the kept setting ran
through. Those four ran with the eight convert runs of a CI run beside them (load 8 to 11 on 8
cores), so their CPU times are high. The kept setting gave err_pct of 0.17 and 0.75 % FS at
tt_1p20V_27C and 1.10 and 0.84 % FS at ss_1p08V_m20C (wide, narrow), and no clock where the
phase 2 switches disagreed with dout.

**CPU time of the kept setting.** One convert run at ss_1p08V_m20C in the wide range with the
kept setting and logic, alone on the machine until its last minute (load about 1), took 740 s user
and 3 s system, 12.4 minutes, against the 11 minutes of the plan. The circuit and setting before
this round took 1562 s user and 6 s system (26.1 minutes) there, beside other helpers' runs, with
120 time points a clock against 81 now. The narrow run at that corner could not be made alone,
because CI runs took the machine; beside them it took 978 s user and 4 s system (92 points a
clock), and the typical runs 854 and 964 s user (wide, narrow). The 11 minutes are not met. The
faster settings tried failed here: trtol 20 moved the outer records by 0.29 % FS, and a tenth of a
clock stopped the typical narrow run.

The whole sign-off run
----------------------

The ``.ci/run`` on a clean clone of commit 3abc671 with an empty HOME, the first with OTA1's
margin rows in both clock phases (``pm_ota1`` at 24 runs in ``signoff/sulcus.toml`` and 16 in
``signoff/sulcus_schematic.toml``), took 18.1 minutes of wall time and 93.4 CPU minutes (92.1 user,
1.2 system) on this 8-core machine, alone on it, against 60 minutes and 200 CPU minutes; a 2-core
machine would need about 47 minutes. Each figure below is the time of one run from its first to
its last file:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - In all
   * - convert, extracted first integrator
     - 4 corners x 2 ranges
     - 6.0 to 7.4 min
     - 54.2 min
   * - convert, schematic first integrator (``signoff/sulcus_schematic.toml``)
     - tt_1p20V_27C x 2 ranges
     - 5.4 and 6.2 min
     - 11.5 min
   * - agree
     - 4 corners
     - 2.2 to 2.5 min
     - 9.2 min
   * - mismatch, model, flow, comp, power (each configuration)
     - 8, 4, 1, 30, 1 and 1
     - under 2 min each
     - 10.4 min
   * - pm_ota1
     - 24 extracted, 16 schematic
     - 3 to 5 s
     - 2.3 min
   * - pm_ota2, noise (both configurations), decimator
     - 8, 4 and 4, 1
     - under 5 s
     - 0.8 min

The clean-clone run of commit 830faa5 after it (the phase check of the margin post only) gave every
figure and verdict again in 17.4 minutes and 87.1 CPU minutes (85.9 user, 1.2 system).
The clean-clone run of commit 767d163 (the crossing script's reader only) gave them again in 18.0
minutes and 89.7 CPU minutes (88.5 user, 1.2 system).

``make crossed-ota1`` (96 pm_ota1 runs, outside CI) took about 1.5 minutes of wall time and about
6 CPU minutes with four runs at a time, and ``make crossed`` about 6 minutes, one run at a time.

The earlier runs follow.

The ``.ci/run`` on a clean clone of commit e698911 with an empty HOME, the first with
``signoff/sulcus_schematic.toml`` (the convert bench in both ranges and the power bench at
tt_1p20V_27C on the schematic first integrator), took 17.6 minutes of wall time and 87.7 CPU
minutes (86.6 user, 1.1 system) on this 8-core machine, alone on it, against 60 minutes and 200
CPU minutes; a 2-core machine would need about 44 minutes. Every figure of
``signoff/sulcus.toml`` equalled that of the run of commit b85d60d below, yet its runs took about
half the time, so the machine was faster than on that day. Each figure below is the time of one
run from its first to its last file:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - In all
   * - convert, extracted first integrator
     - 4 corners x 2 ranges
     - 5.5 to 6.8 min
     - 49.2 min
   * - convert, schematic first integrator (``signoff/sulcus_schematic.toml``)
     - tt_1p20V_27C x 2 ranges
     - 5.5 and 6.2 min
     - 11.7 min
   * - power, each configuration
     - 1
     - 46 and 48 s
     - 1.6 min
   * - agree
     - 4 corners
     - 2.3 to 2.5 min
     - 9.5 min
   * - model
     - 4 corners
     - 35 to 40 s
     - 2.5 min

The clean-clone run of commit 56c6815 after it (the wire-load script's reader only) gave every
figure and verdict again in 18.1 minutes and 87.6 CPU minutes (86.6 user, 1.1 system).
``make convert-schematic`` (eight runs, outside CI) took about 10 minutes of wall time on 8 cores.

The earlier runs follow.

The ``.ci/run`` on a clean clone of commit b85d60d with an empty HOME, with every part built and
every row met, took 22.8 minutes of wall time and 147.2 CPU minutes (145.5 user, 1.7 system) on
this 8-core machine, alone on it, against 60 minutes and 200 CPU minutes; a 2-core machine would
need about 74 minutes. The run of commit ea76943 after it (documents only) gave every figure again
and both verdicts SIGNOFF PASS in 19.8 minutes and 128.8 CPU minutes (127.4 user, 1.4 system), so
the CPU figure of one tree varied by about 13 % between these two runs. Each figure below is the
time of one run of commit b85d60d from its first to its last file, eight at a time on 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - In all
   * - convert
     - 4 corners x 2 ranges
     - 10.4 to 13.1 min
     - 95.4 min
   * - agree
     - 4 corners
     - 4.4 to 4.9 min
     - 18.4 min
   * - mismatch
     - 8 samples
     - 37 to 52 s
     - 5.7 min
   * - model
     - 4 corners
     - 65 to 79 s
     - 4.8 min
   * - flow
     - 1
     - 4.2 min
     - 4.2 min
   * - comp
     - 30 samples
     - 6 to 11 s
     - 4.0 min
   * - pm_ota1, pm_ota2, noise, power
     - 8, 8, 4, 1
     - 3 to 8 s, power 1.5 min
     - 3.7 min
   * - decimator
     - 1
     - 12 s
     - 0.2 min
   * - faults: OTA2 Miller capacitors (pm_ota2), summing capacitors (model), comb delay (decimator)
     - 8, 4, 1
     - 6 to 9 s, 77 to 83 s, 7 s
     - 6.6 min

The earlier runs of this round follow.

The ``.ci/run`` on a clean clone of commit 06ef5e8 with an empty HOME, the first with every part
of the specification built (the model and its agreement run, the decimator with its bench and
flow, four planted faults), took 25.3 minutes of wall time and 165.0 CPU minutes (163.1 user, 1.9
system) on this 8-core machine, against 60 minutes and 200 CPU minutes. A 2-core machine would need
about 83 minutes of wall time for it, inside the 120 minutes of a CI run. The run of commit 88aec59
before it took 25.0 minutes and 167.5 CPU minutes. The run of commit 99448f9 after it, which put
model_agree on the pending list and gave every figure again, took 29.6 minutes and 182.7 CPU
minutes (180.6 user, 2.0 system) and ended SIGNOFF OPEN; two model runs and a test session of other
work shared the machine with it, which is the likely cause of the 11 % more CPU time. Each figure below is the time of one run from its
first to its last file in that run, eight at a time on 8 cores, which bounds its CPU time from above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - In all
   * - convert
     - 4 corners x 2 ranges
     - 11.7 to 14.6 min
     - 104.4 min
   * - agree (whole circuit for 289 clocks, wide-range block simulations, the model)
     - 4 corners
     - 5.5 to 6.0 min
     - 22.8 min
   * - model (block simulations in both ranges, two amplitude sweeps)
     - 4 corners
     - 82 to 103 s
     - 6.2 min
   * - mismatch
     - 8 samples
     - 34 to 52 s
     - 5.6 min
   * - flow (stock OpenROAD flow, two threads)
     - 1
     - 4.9 min
     - 4.9 min
   * - comp
     - 30 samples
     - 6 to 11 s
     - 4.3 min
   * - pm_ota1, pm_ota2, noise, power
     - 8, 8, 4, 1
     - 4 to 10 s, power 2.2 min
     - 4.8 min
   * - decimator (cocotb testbench and reset test in Icarus)
     - 1
     - 8 s
     - 0.1 min
   * - faults: OTA2 Miller capacitors (pm_ota2), summing capacitors (model), comb delay (decimator)
     - 8, 4, 1
     - 9 to 11 s, 79 to 86 s, 13 s
     - 7.1 min
   * - sulcus_int1: DRC, LVS, extraction, noise and its layout fault
     - 1
     - under 1 min
     - about 1 min

The plan's ceilings hold for the model (2.5 minutes a corner) and the decimator (2 minutes). The
agreement runs take 5.5 to 6 minutes eight at a time, against 4.5 minutes alone; beside two or
three other runs, three of them took 3.9 to 4.3 minutes (runs by hand of the bench before commit
88aec59). The flow takes 4.9
minutes, inside its 6. The convert runs took 11.7 to 14.6 minutes eight at a time, against the
plan's 11 minutes alone (Fourth round).

The ``.ci/run`` on a clean clone of commit bdc5130 with an empty HOME took 17.4 minutes of wall
time and 120.5 CPU minutes (119.5 user, 1.0 system) on this 8-core machine, with nothing else
running, against 60 minutes and 150 CPU minutes. It gave the same figures as the run below, except
the mismatch samples, whose bench then read R1 from its transient. The run of commit 4cdc8fd
(comparator bench loads as the new clock generator's) gave the same figures in 19.1 minutes and
139.0 CPU minutes (137.9 user, 1.1 system), also alone on the machine, so the CPU figure of one
tree varies by about 15 % between runs.

The ``.ci/run`` on a clean clone of commit cf5b061 with an empty HOME took 23.9 minutes of wall
time and 141.2 CPU minutes (140.0 user, 1.2 system) on this 8-core machine, against 60 minutes
and the 150 CPU minutes set for this stage. Up to three convert runs of other work ran on the
machine at the same time, so the runs below shared 8 cores with up to 11 processes. Each figure
is the wall time of one run, from its deck's and its log's time stamps, which bounds its CPU time
from above on that loaded machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - In all
   * - convert
     - 4 corners x 2 ranges
     - 15.6 to 16.6 min wide (ss_1p08V_m20C 16.6), 18.6 to 21.5 min narrow (ss_1p08V_m20C 21.0)
     - 149 min
   * - mismatch
     - 8 mismatch samples
     - 51 to 77 s
     - 8.3 min
   * - comp
     - 30 mismatch samples
     - 7 to 16 s
     - 5.7 min
   * - power
     - 1, at a 150 ps step
     - 3.6 min
     - 3.6 min
   * - pm_ota1, pm_ota2
     - 8 each
     - 2 to 6 s, and about 8 s for each post script
     - 3 min
   * - noise
     - 4, and 4 more in ``signoff/sulcus_int1.toml``
     - 4 to 5 s
     - under 1 min
   * - faults, DRC, LVS, extraction
     - OTA2 fault on pm_ota2 (8 runs); LVS of the drawn block with its fault
     - under 1 min each
     - about 1 min

The cut came from the clock generator and the comparator's register, which lost 60 of about 120
transistors (the delay line and decode became one RC ramp cut by two inverters, the kit's
flip-flop a latch open while the clock is low), and from the solver setting, trtol 10 and a
maximum step of a twentieth of the clock in both ranges (521 ps wide, 1.04 ns narrow), so that
the narrow range takes the same number of steps a clock as the wide one. The plan's ceiling of 11
minutes for one convert run alone at ss_1p08V_m20C is not met: the wide run there took 12.4 CPU
minutes nearly alone, and the narrow run, which was not timed alone, took 16.4 minutes beside a
sign-off run (section above).

Earlier whole runs
------------------

The ``.ci/run`` on a clean clone of commit f12b7bb with an empty HOME took 29.7 minutes of wall
time and 218 CPU minutes (216.9 user, 1.0 system) on this 8-core machine, against 60 minutes and
the 150 CPU minutes set for this stage. The CPU figure is still a defect. Per bench, from the start
and end of each run's files in that run (each run is one thread on a loaded machine, so these are
close to its CPU time there):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - In all
   * - convert
     - 4 corners x 2 ranges
     - 21 to 22 min wide, 27 to 28 min narrow
     - 196.5 min
   * - comp
     - 30 mismatch samples
     - 7 to 14 s
     - 4.7 min
   * - mismatch
     - 8 mismatch samples
     - 36 to 44 s
     - 5.4 min
   * - power
     - 1, at a 150 ps step
     - 2.3 min
     - 2.3 min
   * - pm_ota1, pm_ota2, noise
     - 8, 8, 4, and noise 4 more in ``signoff/sulcus_int1.toml``
     - under 40 s
     - about 4 min
   * - faults, DRC, LVS, extraction
     - OTA2 fault on pm_ota2; LVS of the drawn block with its fault
     - under 1 min each
     - about 2 min

The clean-clone run of commit 3532fef before it gave the same figures in 30.4 minutes and 204 CPU
minutes, except that its power run stopped (doc/failures/convert_timestep.md).
The clean-clone run of commit e659d02 after it gave the same figures in 36.6 minutes and 264 CPU
minutes (262.3 user, 1.2 system); no circuit or deck that a convert run reads changed, so the
rise is the machine's speed, which varies by about 25 % between spells.

The convert runs are 90 % of the run. Alone, the plan's ceiling of 12 minutes a convert run
would need about 0.9 s a clock; these runs take 1.5 to 2 s a clock eight at a time. The profile above
counted about 110 accepted time points a clock at four to five Newton iterations each, with the
time in evaluating the transistor models (about 240 transistors after the merge, half of them in the clock generator and
the comparator with its flip-flop). What is left to try is fewer transistors and edges in that
logic, and a longer maximum step in the narrow range, whose clocks are twice as long; the second
raises the risk of the solver stops of doc/failures/convert_timestep.md.

The run of commit 3b71d17 before this round took 50.9 minutes and 350 CPU minutes, and that of
commit 76f6557 45.7 minutes and 331.5 CPU minutes.

The table below is the record of the clean-clone run of commit 20274fe, 56.5 minutes and 394 CPU
minutes, kept for comparison.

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

In that run the convert runs held 326 of the 394 CPU minutes, the comparator samples 27 and the
mismatch samples 24. The next steps are fewer transistors in the logic (clock generator,
comparator latch and flip-flop, DAC gating), one operating point for the comparator's whole
bisection, and the cause of the "timestep too small" stops (doc/failures/convert_timestep.md),
which would let a looser setting be judged at every corner.
