# sulcus-modulator

sulcus-modulator is a second-order, 1-bit continuous-time delta-sigma modulator for one I or Q path
of a low-IF ISDB-T one-segment and three-segment receiver, on IHP SG13G2 with sg13_lv MOS devices
only. One range pin selects a 432 kHz band at a 48 MHz clock or a 1296 kHz band at 96 MHz. Full
scale is 0.8 V peak-to-peak differential in both ranges, and the circuit runs from 1.08 V to 1.32 V
over -20 C to 85 C.

The loop filter is a feed-forward cascade of two active-RC integrators with a local resonator. The
feed-forward sum is formed by a passive RC current-summing network at the comparator input, so no
summing amplifier is needed. The feedback DAC is switched-capacitor, so the charge fed back each
clock does not depend on the clock edge position. The design follows the IF section (section 4-3) of
the report "Research and development of an ultra-low-power terrestrial digital broadcast tuner and
OFDM demodulator LSI for mobile TV" (research report for FY2005), and the summing technique of "A
1.2V 3.5mW delta-sigma modulator with a passive current summing network and a variable gain
function" (ISSCC 2005).

```
 vinp/vinn --R1--+--[OTA1]-- x1 --R2--+--[OTA2]-- x2
                 |  C1 bank           |  C2 bank    |
   SC DAC -------+                    |             |
     ^           +----- R_g (resonator, crossed) ---+
     |            x1 --Ra--+
     |            x2 --Rb--+-- s -- C_s --[StrongARM + SR latch]--[flop, falling edge]-- q -- dout
     +-------- phase decode (clkgen) <-----------------------------------------------------+
 clk -- clkgen: buffer, non-overlapping phases, DAC decode, range inverter
 ibias -- bias: cascode distribution, output currents halved when wide = 0
```

## Results

Every figure below comes from the `.ci/run` made on a clean clone of commit 3abc671 with an empty
HOME, unless its row names a make target. It took 18.1 minutes on 8 cores and 93.4 CPU minutes
(doc/cpu_time.rst), and ended SIGNOFF PASS for sulcus_int1 and sulcus_schematic and SIGNOFF OPEN
for sulcus: the mismatch row failed and is on the pending list, as is the stretch row
dr_narrow_stretch. The planted faults were caught: the crossed Miller capacitors of OTA2 by
pm_ota2_dm, the summing capacitors ten times too large by the model's dr_wide, a comb of the
decimator without its delay by dec_bench, and the misplaced TopVia1 by LVS. Every figure of
`signoff/sulcus.toml` equals that of the clean-clone run of commit be2e865, the circuit's last
change. The clean-clone runs of commit 830faa5 (the phase check of the margin post) and of commit
767d163 (the crossing script's reader) gave every figure and all three verdicts again, the last in
18.0 minutes and 89.7 CPU minutes.

The View column names the first integrator's view in the run. sulcus_int1 is drawn, and
`signoff/sulcus.toml` simulates its extracted netlist with the fingers merged, while
`signoff/sulcus_schematic.toml` simulates its schematic with the wire loads of its extraction.
The other blocks are schematics in both. The datasheet (`doc/datasheet.md`) gives every row at
every corner, the model's block parameters and the curves.

| Row | Limit | Figure | Worst case | View | Status |
|---|---|---|---|---|---|
| convert_tt | at most 1.5 % FS | 0.28 % FS wide, 0.38 % FS narrow | tt_1p20V_27C, narrow | extracted int1 | met |
| convert_tt_schematic (project row) | at most 1.5 % FS | 1.08 % FS wide, 0.84 % FS narrow | tt_1p20V_27C, wide | schematic int1 | met |
| convert_corners | at most 3 % FS | 0.28 to 0.96 % FS | ss_1p08V_m20C, wide | extracted int1 | met |
| convert_corners on the schematic (`make convert-schematic` on commit be2e865, doc/bench_records.rst) | at most 3 % FS | 0.68 to 1.73 % FS | ss_1p08V_m20C, wide | schematic int1 | met, recorded outside CI |
| pm_ota1_dm (DAC in a phi2 dump) | at least 55 deg | 66.99 to 82.26 deg | ff_1p32V_m20C, wide | extracted int1 | met |
| pm_ota1_cm (DAC in a phi2 dump) | at least 55 deg | 59.20 to 67.52 deg | ff_1p32V_m20C, narrow | extracted int1 | met |
| pm_ota1_dm_phases (project row, phi1 and phi2) | at least 55 deg | 61.60 to 82.26 deg | ff_1p32V_m20C, phi1, wide | extracted int1 | met |
| pm_ota1_cm_phases (project row, phi1 and phi2) | at least 55 deg | 59.20 to 67.56 deg | ff_1p32V_m20C, phi2, narrow | extracted int1 | met |
| pm_ota1_dm_schematic (project row, phi1 and phi2) | at least 55 deg | 61.72 to 81.38 deg | ff_1p32V_m20C, phi1, wide | schematic int1 | met |
| pm_ota1_cm_schematic (project row, phi1 and phi2) | at least 55 deg | 60.45 to 67.25 deg | ff_1p32V_m20C, phi2, narrow | schematic int1 | met |
| OTA1 dm at the twelve crossings (`make crossed-ota1` on commit be2e865, doc/crossed_corners.rst) | at least 55 deg | 59.10 deg schematic, 59.55 deg extracted, at the least | ss_1p32V_m20C, phi1, wide | both | met, recorded outside CI |
| OTA1 cm at the twelve crossings (same run) | at least 55 deg | 57.94 deg schematic, 56.74 deg extracted, at the least | ff_1p08V_85C, phi2, narrow | both | met, recorded outside CI |
| pm_ota2_dm | at least 55 deg | 64.64 to 82.65 deg | ff_1p32V_m20C, narrow | schematic OTA2, extracted int1 as its load | met |
| pm_ota2_cm | at least 55 deg | 60.47 to 66.69 deg | ff_1p32V_m20C, wide | schematic OTA2, extracted int1 as its load | met |
| noise (estimate) | at most 35 nV/rtHz | 20.16 to 26.64 nV/rtHz | ss_1p08V_85C | extracted int1 | met |
| noise_int1 (estimate) | at most 35 nV/rtHz | as noise, in `signoff/sulcus_int1.toml` | ss_1p08V_85C | extracted int1 | met |
| power_tt | at most 2.0 mW | 0.973 mW | tt_1p20V_27C, wide | extracted int1 | met |
| power_tt_schematic (project row) | at most 2.0 mW | 0.973 mW | tt_1p20V_27C, wide | schematic int1 | met |
| dr_wide | at least 60 dB | 60.08 to 65.02 dB | ss_1p08V_85C | model, extracted int1 | met |
| dr_narrow | at least 66 dB | 71.42 to 73.64 dB | ss_1p08V_85C | model, extracted int1 | met |
| dr_narrow_stretch | at least 72 dB (stretch) | 71.42 to 73.64 dB | ss_1p08V_85C | model, extracted int1 | met at tt_1p20V_27C, ss_1p08V_m20C and ff_1p32V_m20C |
| model_agree | at most 10 % | 5.30 to 9.85 % | ss_1p08V_m20C | model and extracted int1 | met |
| mismatch (project row) | at most 0.7 % FS each sample | 0.53 to 1.31 % FS, 8 samples, 3 above the limit | tt_1p20V_27C, wide, sample 5 | extracted int1 | missed, pending |
| comp_offset (reported) | none | sigma 6.97 mV, 30 samples | tt_1p20V_27C | schematic comparator | reported |
| dec_bench, dec_reset | 0 failed tests, 0 unknown bits | 0, 0 | | RTL in Icarus | met |
| dec_period, dec_setup, dec_hold, dec_route | 10.417 ns, slack at least 0, 0 markers | 10.417 ns, 4.906 ns, 0.156 ns, 0 | slow and fast Liberty with 5 % derate | routed sg13g2_stdcell | met |
| drc, lvs, pex of sulcus_int1 | zero errors, a match | pass | | layout | met |

The model takes every parameter from block simulations at the same corner (benches/model_bench.py).
dr_wide keeps only 0.08 dB at ss_1p08V_85C (doc/design_review.rst, M2), model_agree only 0.15
points at ss_1p08V_m20C, and the agreement figure moved by up to 3.55 points when the model started
1 mV away from the circuit's state (R9, on an earlier circuit). OTA1's common-mode loop keeps 4.2
deg over the specification's 55 deg at the locked corners and 1.74 deg at the crossings (extracted),
short of the 58 deg of the plan there (doc/failures/ota1_phase1_margin.md). The mismatch row fails
with these fixed seeds: the delivered dump charge varies by 0.7 % between samples, as it did on the
circuit before, whose 8 seeds happened to pass (signoff/pending).
Each noise figure is an estimate for a clocked circuit. The schematic first integrator takes the
kit's post-layout device setting, as its extraction does. With the kit's pre-layout overlap
estimate in its place it converted with 2.54 and 2.19 % FS at typical (wide, narrow), because the
dump switches' overlap is charged with C_D (doc/failures/schematic_first_integrator.md).

![Averaged bitstream against the input at typical, both ranges (extracted first integrator, convert bench)](doc/convert_tt.png)

`doc/convert_tt.png` was drawn by `scripts/plot_convert.py` from the two tt_1p20V_27C convert runs
of the clean-clone run of commit cf5b061, whose convert figures every later run repeated.

## Quick start

Two commands set up and run everything on a fresh machine that has the tools listed below:

```
make convert     # main job: the whole modulator converting at typical, both ranges
bash .ci/run     # installs the Python packages, then runs the tests (make test)
```

`make convert` installs the Python packages, draws sulcus_int1, simulates the transistor-level
modulator with the extracted first integrator at tt_1p20V_27C in both ranges, and writes
`doc/convert_tt.png`, the averaged bitstream against the input. `make test` runs the pytest tests,
draws sulcus_int1, runs `signoff run` on `signoff/sulcus_int1.toml`, `signoff/sulcus.toml` and
`signoff/sulcus_schematic.toml`, and prints the pending list.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` | every circuit bench and the model's block simulations |
| `signoff` | the project's sign-off: corners, rows, faults |
| Python 3 with numpy, scipy, pytest, matplotlib, gdstk, klayout and cocotb (`requirements.txt`, from PyPI) | coefficients, the model, post scripts, tests, plots, the layout script, the decimator's testbench |
| KLayout's DRC deck, Magic and netgen of the kit, called by `signoff` | DRC, LVS and extraction of sulcus_int1 |
| Icarus Verilog | the decimator's cocotb testbench and its reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | the decimator's stock flow with sg13g2_stdcell |

`signoff` is a tool the project needs and does not contain. It runs the benches at the locked corners
and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

## Ports of sulcus_mod

| Port | Direction | Nominal | Function |
|---|---|---|---|
| vinp, vinn | in | vcm +/- 0.2 V at full scale | analog input, from a 25 Ohm source a side |
| clk | in | 96 or 48 MHz, 0 to vdd | clock |
| wide | in | 0 or vdd | range select, static during a conversion |
| vrefp, vrefn | in | 1.0 V, 0.2 V | DAC reference |
| vcm | in | 0.6 V | input and output common mode |
| ibias | in | 10 uA into the pin | bias reference current |
| dout | out | 0 or vdd | bitstream, changes after the falling clock edge |
| vdd, vss | supply | 1.08 to 1.32 V | one analog supply |

## Blocks

| Cell | File | Contents |
|---|---|---|
| sulcus_mod | `ip/sulcus_mod.spice` | top level |
| sulcus_int1 | `ip/sulcus_int1.spice` | R1 (2 x 3.75 kOhm a side), C1 bank (4 pF, 8 pF narrow) with a 240 Ohm range switch, OTA1, DAC; drawn by `layout/int1.py`; its schematic is simulated with the wire loads of its extraction |
| sulcus_ota1 | `ip/sulcus_ota1.spice` | two-stage Miller OTA, NMOS input pair of 168 um2 a device, degenerated loads, class-AB output with a 100 kOhm, 1 pF gate bias and 90 uA in both ranges (its reference doubles while wide is low), Miller 1 pF with 1.5 kOhm, resistive-sensing CMFB acting on the tail |
| sulcus_dac | `ip/sulcus_dac.spice` | C_D = 2 x 8.53 um halves in slice 1 and 2 x 8.92 um in slice 2 (narrow only), trimmed on the converting loop with the extracted plate wiring, charge switches, dump switches with each PMOS well on its higher terminal, a series rppd on the plate side of each switch |
| sulcus_int2 | `ip/sulcus_int2.spice` | R2, C2 bank (2 pF, 4 pF narrow), OTA2, resonator R_g per range |
| sulcus_ota2 | `ip/sulcus_ota2.spice` | two-stage Miller OTA, NMOS input pair, class-A output |
| sulcus_sum | `ip/sulcus_sum.spice` | Ra, Rb and C_s, the passive summing network |
| sulcus_comp | `ip/sulcus_comp.spice` | StrongARM, NAND SR latch, bit latch open while the clock is low |
| sulcus_clkgen | `ip/sulcus_clkgen.spice` | clock buffer, non-overlapping phases, DAC decode, dout driver |
| sulcus_bias | `ip/sulcus_bias.spice` | cascode bias distribution from ibias, no self-biased loop |

The OTA outputs and the integrator outputs of sulcus_int1 and sulcus_int2 are separate pins, as are
each OTA's CMFB amplifier output (cmo) and the node it drives (cmi). The top level joins them. The
phase-margin benches insert their probes there, in the same subcircuits.

## Layout

`make layout` runs `layout/int1.py`, which draws sulcus_int1 into `build/layout/sulcus_int1.gds`.
Every device is the kit's own PCell, drawn with the klayout module and placed and wired with gdstk.
The script reads the devices and their nets from the three netlists of the block, so the layout
follows the schematic. Transistors stand in one row, each with its own well or substrate tie as tall
as its fingers. The resistors and capacitors stand in a row above, each block under or over its own
devices (the amplifier at the left, the DAC at the right). Every terminal rises on its own Metal3
stub to one Metal4 track of its net, and the tracks are 2 um apart. The input pair is split into
halves drawn A B B A between dummies, R1 is drawn P N N P between dummy segments, and the C1 units
alternate between the two sides. `python3 layout/int1.py --png doc/int1_layout.png` draws the
picture below, last drawn from the layout of commit f12b7bb. `make layout` then extracts the block
with Magic and merges its parallel fingers (see Verification).

![Layout of sulcus_int1 (transistor row at the bottom, tracks, passives above)](doc/int1_layout.png)

## Loop

`make coefficients` prints the loop coefficients and the component values of both ranges. The target
noise transfer function is 1 - 2 cos(w0) z^-1 + z^-2 with zeros at f_B/sqrt(3). The summing weights
are fitted to it by the impulse-invariant transform, with the DAC charge arriving in phi2 (the second
half of the clock) and the summing pole included. Only k2, the resonator and the summing pole move
with the RC products, so the loop is placed at the RC product where the fast (0.81) and slow (1.21)
RC corners lose alike: the drawn RC products are 1.117 times the design point. R·C and C_D·f_clk are
held between ranges, so the normalised coefficients and the full scale are the same in both.

| Value | Wide (96 MHz) | Narrow (48 MHz) |
|---|---|---|
| k1 = 1/(R1 C1 fs) | 0.347 | 0.347 |
| k2 = 1/(R2 C2 fs) | 0.447 | 0.447 |
| R1, C1 | 7.5 kOhm, 4 pF | 7.5 kOhm, 8 pF |
| C_D | 347 fF | 694 fF |
| R2, C2 | 11.64 kOhm, 2 pF | 11.64 kOhm, 4 pF |
| R_g | 606.7 kOhm | 1365 kOhm |
| Ra, Rb, C_s | 25.18 kOhm, 21.65 kOhm, 70 fF | same |

The ideal dynamic range of these loops, from the loop equations (`make coefficients`), is:

| Ideal dynamic range, dB | RC 0.81 | RC 1 | RC 1.21 |
|---|---|---|---|
| wide | 64.4 | 65.7 | 64.8 |
| narrow | 73.7 | 74.4 | 71.7 |

## Verification

`signoff/sulcus.toml` (kind models) includes the locked limits `signoff/sulcus.limits.toml` and
lists the leaf cells, the benches, the planted fault of the circuits and rows of the project's
own: mismatch, and pm_ota1_dm_phases and pm_ota1_cm_phases, which hold OTA1's loops in both clock
phases. The rows run at the four locked corners (tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m20C,
ff_1p32V_m20C), and those with `wide` at both ranges. sulcus_int1 has its layout key there with
`parasitics = "c"` and `extracted`, so every bench that holds it simulates the extracted block.
`make layout` draws it, extracts it with `signoff extract layout/extract.toml sulcus_int1` (Magic),
and merges the parallel fingers of that netlist into multi-finger devices
(`scripts/merge_fingers.py`), the form the kit's transistor model expects; every extracted
capacitor stays (doc/failures/extracted_fingers.md). The sign-off checks the merged netlist
against the schematic. The other blocks
are schematics, simulated with junction areas and `cparasitic` wire loads. Every bench feeds its
signals through a source impedance with real edges and loads each block with its next stage.

`signoff/sulcus_schematic.toml` (kind models, the same corners) simulates sulcus_int1 as its
schematic, in the rows convert_tt_schematic and power_tt_schematic at typical and
pm_ota1_dm_schematic and pm_ota1_cm_schematic at every corner in both ranges and both phases. The schematics of
sulcus_int1, sulcus_ota1 and sulcus_dac give each transistor the junction areas and perimeters of
its drawn device and the kit's post-layout setting (pre_layout=0), as the extraction does. After
the extraction, `make layout` runs `scripts/wire_loads.py`, which fails when a junction or that
setting differs from the extracted device by more than 5 %, and writes copies of the three
schematics with the drawn block's wire loads (`cparasitic`, couplings of 5 fF or more kept between
their nets, the rest to ground) into `build/schematic/`, which that configuration simulates. LVS
takes the files in `ip/`, which hold no wire loads.

`signoff/sulcus_int1.toml` (kind analog) includes the locked `signoff/sulcus_int1.limits.toml` and
holds the drawn first integrator to the kit's KLayout DRC, an LVS match (Magic and netgen),
capacitance extraction and the noise row on the extracted block. Its planted fault
(`tests/faults/int1_topvia_misplaced.patch`, the TopVia1 of every capacitor tab on the wrong side)
must fail LVS.

| Bench | Deck | Figures |
|---|---|---|
| convert | `benches/convert.sp` (extracted first integrator) or `benches/convert_schematic.sp` (its schematic), with `benches/convert_run.spice`, `benches/modulator_fixture.spice` and `benches/convert_post.py` | err_pct: the largest error of three 256-clock records at -0.5, 0 and +0.5 FS, each averaged with a triangular weight, against the full scale. The full scale is 0.8 V at typical and, at other corners, twice the charge of a dump times R1 over the clock period, both read in the same run: R1 on a replica of one side as drawn, and the charge from a fit of each clock's step of x1 to the input charge through R1, x2 and the bit, so that C1 drops out. The charge taken from the references (held_charge_fc) is printed beside it. Also the settle time, x1 at the record edges, the largest swing of either side of x1 and x2 from vcm, the offset of the bias lines and of OTA1's class-AB gates at the first record from their value at the end of that record, and the clocks where the phi2 switch state disagrees with dout. The long transients run gear at reltol 1e-3 and trtol 5.5 with a 200 ps step and rshunt = 1e12 (doc/cpu_time.rst, doc/failures/convert_timestep.md); the decimator's flip-flop on dout is its D pin capacitance. |
| power | `benches/power.sp` | analog_mw: supply and reference power over 32 clocks in the wide range, after 64 settling clocks |
| pm_ota1, pm_ota2 | `benches/pm_ota1.sp`, `benches/pm_ota2.sp`, `benches/pm_post.py` | dm_deg and cm_deg from Tian probes inside the integrator, with the next stage connected. pm_ota1 holds the DAC in phi1 (phase=1, clock high) or in a straight phi2 dump (phase=2, also its default), and the post fails a run whose deck held another phase than the one asked for; pm_ota2 holds it in phi2. The OTAs are biased through sulcus_bias fed by 10 uA. cm_deg is the lower of the probe at the outputs and the probe between cmo and cmi. Every falling unity crossing is judged and the worst is reported, except inside a band around the resonator's own crossing, the intended noise-transfer resonance (670 kHz wide, 223 kHz narrow), widened by the RC corners and printed with the figures. The output probe leaves the CMFB loop closed and often stays below unity, and is then left out. Also the OTA's gain at 1 kHz with its load and VDS minus VDSAT of each tail, from replica devices biased from the inner nets. |
| noise | `benches/noise.sp`, `benches/noise_post.py` | vn_nv: `.noise` at the comparator input in the band 10 kHz to 1296 kHz, referred to the input, plus the DAC's kT/C, its sampling of OTA1 noise and its noise gain on OTA1 by calculation. It is an estimate for a clocked circuit, because ngspice has no periodic noise analysis. C_D follows the specified full scale and the R1 of the run. The devices of the extracted block are grouped by their whole instance names and the nets they touch, and a transistor outside every group fails the run. |
| comp | `benches/comp.sp`, `benches/comp_post.py` | offset_mv (untrimmed, one bisection a mismatch sample), decision times at 1 mV and 10 uV, kickback. The comparator is driven and loaded as in the modulator, with the clock generator cut down to its clock buffer and the loads on ck and q. |
| mismatch | `benches/mismatch.sp`, `benches/mismatch_post.py` | err_pct of one fixed-seed sample, held to 0.7 % FS: OTA1's offset from the first point, the charge of a dump (fitted as in the convert bench, with the input stepped to +0.25 and -0.25 FS), the asymmetry of the two states from their reference charges and the comparator threshold from 20 clocks of the whole modulator, R1 from an operating point, referred to the conversion error through the loop's DC relations against the design charge of the specified full scale |

| model | `benches/model_bench.py`, `benches/model/` (decks `loop.sp`, `sum.sp`, `dac.sp`, `clock.sp`, with the noise and comp decks) | At each corner, block simulations through the corner's header and netlist, then the model's amplitude sweeps. From an AC sweep of both integrators with the summing network in place: k2, the resonator gain, the capacitance on each virtual ground over its integrating capacitor (fitted by phase, with the range switches' series time constant and the resonator's current), and each OTA's DC gain and unity-gain frequency, driven in series with its own output. From the summing network with the comparator as its load: both weights and the pole. From a transient of the first integrator with the clock generator, a steady input of 0.1 FS and dumps of alternating sign, x1 read at each clock edge: k1, the charge of a dump over the design charge, the dump's time constant and the start of phase 2. The noise deck's band density with the flicker corner of the input-referred spectrum; the comparator deck's untrimmed offset and its decision time at 10 uV; the jitter of phase 2's start from `.noise` of ck at the buffer's switching point and of the phase ramp, each over its edge slope. It prints every parameter of both ranges, then dr_wide_db and dr_narrow_db: the level at peak SNDR minus the level at 0 dB SNR, from 2^14-clock records at four phases and two tones a level, -50 to +4 dBFS. |
| agree | `benches/agree_bench.py`, `benches/model/agree.sp` with the modulator fixture | rms_err_pct: the whole modulator from its supply ramp, 32 settling clocks, then 256 clocks of a -6 dBFS sine at 0.00966 of the clock (the golden ratio over 64, so not commensurate with it); the model of the same corner (wide range) started from the circuit's state at the first clock edge with the same input; the RMS of x1 of the model against that of the circuit over the 256 clocks, in percent |
| decimator | `benches/decimator_bench.py`, `benches/decimator/` | failures: the cocotb testbench in Icarus, bitstreams of the model at DC levels of -0.98 to +0.98 FS and at a sine, all ones and all zeros, each word against an unbounded-integer reference; unknown_outputs: output bits that are x or z after reset in an Icarus testbench |
| flow | `benches/flow_bench.py`, `benches/decimator/config.mk` and its Tcl | period_ns, setup_slack_ns, hold_slack_ns (worst of the slow and fast Liberty corners with a 5 % derate) and route_violations of the stock OpenROAD flow on `rtl/sulcus_sinc3.sv` with sg13g2_stdcell |
The measurement code of the post scripts has its own tests in `tests/`, and so has
`scripts/solver_compare.py`, which compares convert runs of different solver settings on means
corrected for the first integrator's state change. Three faults are planted in `signoff/sulcus.toml`, each a patch applied to a copy:
`tests/faults/ota2_miller_crossed.patch` (Miller capacitors of OTA2 returned to the wrong output)
must fail pm_ota2_dm, `tests/faults/sum_cap_decimal.patch` (the summing capacitors ten times too
large) must fail the model's dr_wide, and `tests/faults/sinc3_comb_delay_dropped.patch` (a comb of
the decimator without its delay register) must fail dec_bench. The fourth, in the layout, belongs to
`signoff/sulcus_int1.toml`.

Make targets record what no row holds, in `doc/bench_records.rst`: `make dump` (DAC charge,
residue and virtual-ground excursion at every corner in both ranges), `make ron` (switch
on-resistance at ss_1p08V_m20C), `make overload`, `make range-change` and `make convert-schematic`
(the convert bench on the schematic first integrator at every locked corner). `make crossed` runs each
block's shortest bench at three crossed corners, and `make crossed-ota1` OTA1's margins in both
phases and ranges at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -20 and 85 C
on both views of the first integrator, both recorded in `doc/crossed_corners.rst`.
`make model` and `make agree` run the model and the agreement bench by
themselves, `make agree-start` reruns the model of a typical agreement run from starting states
1 mV away (recorded in `doc/bench_records.rst`), and `make decimator` and `make flow` run the
decimator's testbench and flow. `doc/cpu_time.rst` gives the CPU time of each bench.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | the user guide: ports, modes, timing, results at every corner, the model's block parameters and the curves |
| `rtl/sulcus_sinc3.md` | the decimator's ports, timing and reset |
| `doc/design_review.rst` | the review table: each finding, its severity, the fix and the run that covers it |
| `doc/failures/` | one short note for each design failure met, with its cause and fix |
| `doc/bench_records.rst` | results of the make targets |
| `doc/crossed_corners.rst` | each block's shortest bench at crossed corners, and OTA1's margins at the twelve crossings |
| `doc/cpu_time.rst` | CPU time of each bench |
| `signoff/pending` | every row not met and every part not built yet, with the reason |
