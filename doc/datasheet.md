# sulcus-modulator datasheet

sulcus_mod is a second-order, 1-bit continuous-time delta-sigma modulator for one I or Q path of a
low-IF ISDB-T one-segment and three-segment receiver, built on IHP SG13G2 with sg13_lv devices.
You feed it a differential analog input and a clock, and it returns one bit a clock on `dout`. The
sinc3 decimator sulcus_sinc3 filters that bit stream and gives you a 13-bit word every 16 clocks.
One pin selects the range: a 1296 kHz band at a 96 MHz clock, or a 432 kHz band at 48 MHz. Full
scale is 0.8 V peak-to-peak differential in both ranges. The circuit runs from one supply of 1.08 V
to 1.32 V over -20 C to 85 C.

The loop filter is a cascade of two active-RC integrators, each on a two-stage Miller OTA, with a
resonator resistor that places the noise-transfer zeros inside the band. The two integrator outputs
are summed by a passive RC current-summing network at the comparator input, so there is no summing
amplifier. A StrongARM comparator with an SR latch and a bit latch makes the decision, and a
switched-capacitor DAC feeds a fixed charge back into the first integrator every clock. A cascode
bias network is fed from a 10 uA bench current, and a clock generator derives every phase from
`clk`.

## Block diagram

```
 vinp, vinn --R1--+--[ int1: OTA1, C1 ]-- x1 --R2--[ int2: OTA2, C2 ]-- x2
                  |                                                     |
                  +----------------- R_g, crossed (resonator) ----------+
                  |
                  +-- SC DAC <-- phase 1, phase 2 split by q --[ clkgen ]<-- clk
                                                                   ^
     x1 --Ra--+                                                    |
     x2 --Rb--+-- s, C_s --[ StrongARM, SR latch, bit latch ]--- q +--> dout

 ibias --[ bias, cascode ]--> OTA1, OTA2 (currents halved when wide = 0)

 dout --[ sulcus_sinc3: 3 integrators every clock, 3 combs every 16 clocks ]--> word, valid
```

## Ports

### sulcus_mod

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | vcm +/- 0.2 V at full scale | differential analog input, each side into R1 at OTA1's virtual ground |
| clk | in | 0 to vdd, 96 MHz (wide = 1) or 48 MHz (wide = 0) | modulator clock |
| wide | in | 0 or vdd | range select, held static during a conversion |
| vrefp | in | 1.0 V | positive DAC reference |
| vrefn | in | 0.2 V | negative DAC reference |
| vcm | in | 0.6 V | input and output common mode |
| ibias | in | 10 uA into the pin | bias reference current |
| dout | out | 0 or vdd | bit stream, 1 for +FS and 0 for -FS |
| vdd | supply | 1.08 to 1.32 V | the one analog supply |
| vss | supply | 0 V | ground |

Your source impedance adds to R1, which sets the full scale together with the DAC charge, so drive
each side from a low impedance. The benches use 25 Ohm a side.

### sulcus_sinc3

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | modulator clock, the same `clk` as sulcus_mod |
| rst | in | 1 | synchronous reset, active high |
| dout | in | 1 | modulator bit, 1 for +FS and 0 for -FS |
| word | out | 13 | sinc3 sum minus 2048, two's complement |
| valid | out | 1 | high for one clock when `word` is new |

## Ranges

| wide | Band | Clock | Word rate |
|---|---|---|---|
| 1 | 1296 kHz | 96 MHz | 6 MHz |
| 0 | 432 kHz | 48 MHz | 3 MHz |

The C1, C2 and C_D banks and the resonator resistor switch with `wide`, so the loop coefficients
and the full scale are the same in both ranges. The bias halves the OTA currents in the narrow
range. Change `wide` only between conversions.

A DC input of x FS, with x between -1 and +1, gives a bit stream whose mean is x when you read the
bits as +1 and -1. The mean of `word` is then 2048 x. A 1-bit second-order loop overloads before a
sine reaches full scale, and the SNDR curves show where.

## Timing

### Modulator

The clock generator buffers `clk` into ck, which has the same polarity. Every clock has the
following steps:

1. On the rising edge of ck the StrongARM samples the summing node s and decides. The SR latch
   holds the decision while the StrongARM resets during the low half of the clock.
2. Phase 1 starts shortly after the rising edge and lasts through the high half of the clock. C_D is
   charged to vrefp and vrefn.
3. Phase 2 starts after the falling edge and ends one gate after the next rising edge of ck, so the
   dump switches are off before the comparator regenerates. The bit selects whether C_D is dumped
   straight or crossed into the virtual grounds of the first integrator. The DAC charge therefore
   arrives in the second half of the clock, whatever the position of the edges.
4. The bit latch is open while ck is low, so q and `dout` change after the falling edge of `clk`
   and hold for one clock.

Both phases are cut from one RC-delayed copy of ck by two inverters of different thresholds, so the
gap between them follows the RC product more than the gate delays. The decision taken at rising edge
n appears on `dout` after the falling edge that follows, and a register on the rising edge of `clk`
(as in sulcus_sinc3) samples it at edge n + 1, half a clock after it changed.

### Decimator

Count the rising edges of `clk` from 0, starting with the first edge at which `rst` is low. `dout`
is sampled at every edge. After edge 16m + 15, `valid` is high for one clock and `word` holds word
m, which is the sinc3 sum of the 46 bits sampled at edges 16m - 33 to 16m + 12, minus 2048. The first
word comes after edge 15. The first three words include the zeros that reset leaves in the
integrators, so they are partial sums, and every word from word 3 on is a full sinc3 sum. `word`
holds its value between strobes.

Hold `rst` high for at least one rising edge of `clk`. Reset clears the integrators, the comb
delays, the phase counter, `word` and `valid`, so no output bit is unknown after the first edge in
reset, whatever `dout` does meanwhile. The integrators and comb delays are 13 bits wide and wrap,
which is exact because a sinc3 sum of 16-sample boxes lies between 0 and 4096.

## Getting started

You need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, the project's `signoff` command,
Python 3, KLayout, Magic and netgen for the layout checks, and Icarus Verilog, Yosys and
OpenROAD-flow-scripts (under `$FLOW_HOME`) for the decimator. The Python packages are installed from
`requirements.txt`. Two commands set everything up and run it on a fresh machine:

```
make convert     # the whole modulator converting at typical, both ranges
bash .ci/run     # installs the Python packages, then runs the tests (make test)
```

`make convert` installs the Python packages, draws and extracts sulcus_int1, simulates the
transistor-level modulator at tt_1p20V_27C in both ranges and draws `doc/convert_tt.png`. `bash
.ci/run` checks the tools and runs `make test`, which runs the pytest tests and `signoff run` on
the three sign-off configurations and then prints the pending list. Only a run that ends SIGNOFF PASS
is signed off.

The results and curves of this datasheet are generated from the spec folder of a sign-off run:

```
signoff run signoff/sulcus.toml
signoff run signoff/sulcus_schematic.toml
python3 scripts/datasheet_tables.py build/signoff/sulcus/spec "sign-off run of commit abc1234" \
    --also build/signoff/sulcus_schematic/spec "sign-off run of commit abc1234"
python3 scripts/plot_datasheet.py build/signoff/sulcus/spec "sign-off run of commit abc1234"
```

Both scripts stop with an error if an input is missing or garbled. `--also FOLDER NAME` adds the
spec folder of another run for the results that the first does not hold, and the tables then say
which run gave each row.

## Results

There is one table for each use case. Worst is the worst value over every corner and range the
row runs at, and Where names it. From says whether the figure comes from the model and which view
of the first integrator its run simulated: the rows of `signoff/sulcus.toml` hold the extracted
block, and those of `signoff/sulcus_schematic.toml` its schematic with the wire loads of its
extraction. The other blocks are schematics in both. Status is the sign-off's verdict for the
row. The block parameters are the model's inputs, read from block simulations at each corner.

<!-- results: generated by scripts/datasheet_tables.py -->

These tables are generated by `scripts/datasheet_tables.py` from the sign-off output. Do not edit them by hand.

The figures below come from 2 runs, numbered in the Run column. Run 1 is the sign-off of signoff/sulcus.toml in the clean-clone run of commit 3abc671. Run 2 is the sign-off of signoff/sulcus_schematic.toml in the same run.

### Convert

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| convert_tt | at most 1.5 | 0.3755 | % FS | tt_1p20V_27C, narrow | 0.2786 | 0.3755 | extracted first integrator | met | 1 |
| convert_corners | at most 3 | 0.959 | % FS | ss_1p08V_m20C, wide | 0.2786 | 0.959 | extracted first integrator | met | 1 |
| mismatch | at most 0.7 | 1.308 | % FS | tt_1p20V_27C sample 5 | 0.5317 | 1.308 | extracted first integrator | missed | 1 |
| convert_tt_schematic | at most 1.5 | 1.078 | % FS | tt_1p20V_27C, wide | 0.8358 | 1.078 | schematic first integrator | met | 2 |

### Stability

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| pm_ota1_dm | at least 55 | 66.99 | deg | ff_1p32V_m20C, wide | 66.99 | 82.26 | extracted first integrator | met | 1 |
| pm_ota1_cm | at least 55 | 59.2 | deg | ff_1p32V_m20C, narrow | 59.2 | 67.52 | extracted first integrator | met | 1 |
| pm_ota2_dm | at least 55 | 64.64 | deg | ff_1p32V_m20C, narrow | 64.64 | 82.65 | extracted first integrator | met | 1 |
| pm_ota2_cm | at least 55 | 60.47 | deg | ff_1p32V_m20C, wide | 60.47 | 66.69 | extracted first integrator | met | 1 |
| pm_ota1_dm_phases | at least 55 | 61.6 | deg | ff_1p32V_m20C, phi1, wide | 61.6 | 82.26 | extracted first integrator | met | 1 |
| pm_ota1_cm_phases | at least 55 | 59.2 | deg | ff_1p32V_m20C, phi2, narrow | 59.2 | 67.56 | extracted first integrator | met | 1 |
| pm_ota1_dm_schematic | at least 55 | 61.72 | deg | ff_1p32V_m20C, phi1, wide | 61.72 | 81.38 | schematic first integrator | met | 2 |
| pm_ota1_cm_schematic | at least 55 | 60.45 | deg | ff_1p32V_m20C, phi2, narrow | 60.45 | 67.25 | schematic first integrator | met | 2 |

### Noise and power

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| noise | at most 35 | 26.64 | nV/rtHz | ss_1p08V_85C | 20.16 | 26.64 | extracted first integrator | met | 1 |
| power_tt | at most 2 | 0.973 | mW | tt_1p20V_27C | 0.973 | 0.973 | extracted first integrator | met | 1 |
| power_tt_schematic | at most 2 | 0.9734 | mW | tt_1p20V_27C | 0.9734 | 0.9734 | schematic first integrator | met | 2 |

### Model and spectrum

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| dr_wide | at least 60 | 60.08 | dB | ss_1p08V_85C | 60.08 | 65.02 | model, extracted first integrator | met | 1 |
| dr_narrow | at least 66 | 71.42 | dB | ss_1p08V_85C | 71.42 | 73.64 | model, extracted first integrator | met | 1 |
| dr_narrow_stretch (stretch) | at least 72 | 71.42 | dB | ss_1p08V_85C | 71.42 | 73.64 | model, extracted first integrator | missed (stretch) | 1 |
| model_agree | at most 10 | 9.854 | % | ss_1p08V_m20C | 5.301 | 9.854 | model and extracted first integrator | met | 1 |
| comp_offset (stretch) | none | 6.971 | mV | tt_1p20V_27C, sigma of 30 samples | 6.971 | 6.971 | schematic | measured (stretch) | 1 |

### Decimator

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| dec_bench | at most 0 | 0 | tests | tt_1p20V_27C | 0 | 0 | RTL, Icarus | met | 1 |
| dec_reset | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | RTL, Icarus | met | 1 |
| dec_period | at most 10.417 | 10.42 | ns | tt_1p20V_27C | 10.42 | 10.42 | routed gates, OpenROAD | met | 1 |
| dec_setup | at least 0 | 4.906 | ns | tt_1p20V_27C | 4.906 | 4.906 | routed gates, OpenROAD | met | 1 |
| dec_hold | at least 0 | 0.1563 | ns | tt_1p20V_27C | 0.1563 | 0.1563 | routed gates, OpenROAD | met | 1 |
| dec_route | at most 0 | 0 | markers | tt_1p20V_27C | 0 | 0 | routed gates, OpenROAD | met | 1 |

#### Block parameters, wide range (extracted first integrator, block simulations)

| Parameter | Unit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| k1 from the DAC charge |  | 0.3303 | 0.267 | 0.2743 | 0.4137 |
| k1 from the AC response |  | 0.3465 | 0.2833 | 0.2884 | 0.4308 |
| k2 |  | 0.4471 | 0.3657 | 0.3724 | 0.5551 |
| kg, resonator |  | 0.004058 | 0.003276 | 0.003366 | 0.00509 |
| w1, summing weight of x1 |  | 0.4627 | 0.4626 | 0.4627 | 0.4627 |
| w2, summing weight of x2 |  | 0.5373 | 0.5374 | 0.5373 | 0.5373 |
| summing pole | clocks | 0.1086 | 0.1306 | 0.1282 | 0.08932 |
| R1 | kOhm | 7.5 | 8.331 | 8.188 | 6.713 |
| C1 | pF | 4.009 | 4.414 | 4.411 | 3.601 |
| OTA1 gain | dB | 53.94 | 50.94 | 53.13 | 56.47 |
| OTA1 unity-gain frequency | MHz | 200 | 145.5 | 265.8 | 254.7 |
| OTA2 gain | dB | 47.95 | 44.75 | 47.28 | 50.67 |
| OTA2 unity-gain frequency | MHz | 112.2 | 84.63 | 120.7 | 146.5 |
| input noise, band average | nV/rtHz | 23.06 | 26.64 | 21.87 | 20.16 |
| flicker corner | kHz | 11.75 | 12.54 | 11.12 | 11.06 |
| dump charge over the design charge |  | 0.9913 | 1.196 | 1.142 | 0.8183 |
| dump time constant | clocks | 0.06812 | 0.08916 | 0.09414 | 0.05482 |
| dump start | clocks | 0.5603 | 0.5857 | 0.5894 | 0.5449 |
| dump residue | % | 0.1159 | 0.6562 | 0.8888 | 0.01938 |
| comparator offset, nominal devices | mV | -0.004883 | 0.004883 | -0.004883 | -0.004883 |
| comparator decision at 10 uV | ns | 0.8736 | 1.464 | 1.936 | 0.6473 |
| phase-2 start jitter, RMS | ps | 0.9761 | 1.668 | 1.473 | 0.6044 |

#### Block parameters, narrow range (extracted first integrator, block simulations)

| Parameter | Unit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| k1 from the DAC charge |  | 0.3266 | 0.2655 | 0.2724 | 0.4078 |
| k1 from the AC response |  | 0.3462 | 0.2835 | 0.2886 | 0.4298 |
| k2 |  | 0.4474 | 0.3661 | 0.373 | 0.5555 |
| kg, resonator |  | 0.001782 | 0.001443 | 0.001484 | 0.002231 |
| w1, summing weight of x1 |  | 0.4627 | 0.4626 | 0.4627 | 0.4627 |
| w2, summing weight of x2 |  | 0.5373 | 0.5374 | 0.5373 | 0.5373 |
| summing pole | clocks | 0.0543 | 0.06529 | 0.06412 | 0.04466 |
| R1 | kOhm | 7.5 | 8.331 | 8.188 | 6.713 |
| C1 | pF | 8.023 | 8.821 | 8.817 | 7.221 |
| OTA1 gain | dB | 53.43 | 50.07 | 52.75 | 56.44 |
| OTA1 unity-gain frequency | MHz | 120.9 | 88.08 | 142.3 | 159.9 |
| OTA2 gain | dB | 47.79 | 44.74 | 47.48 | 50.72 |
| OTA2 unity-gain frequency | MHz | 68.62 | 52.21 | 70.07 | 90.12 |
| input noise, band average | nV/rtHz | 27.03 | 31.01 | 25.43 | 23.67 |
| flicker corner | kHz | 11.95 | 13.04 | 11.53 | 10.98 |
| dump charge over the design charge |  | 1.013 | 1.225 | 1.19 | 0.8374 |
| dump time constant | clocks | 0.05459 | 0.07012 | 0.06776 | 0.04491 |
| dump start | clocks | 0.5302 | 0.5429 | 0.5447 | 0.5225 |
| dump residue | % | 0.01512 | 0.1159 | 0.09397 | 0.002071 |
| comparator offset, nominal devices | mV | -0.004883 | 0.004883 | -0.004883 | -0.004883 |
| comparator decision at 10 uV | ns | 0.8736 | 1.464 | 1.936 | 0.6473 |
| phase-2 start jitter, RMS | ps | 0.9724 | 1.67 | 1.473 | 0.6055 |

#### Amplitude sweep of the model per corner (model)

| Figure | Unit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| input level at peak SNDR, wide | dBFS | -2.5 | -0.5 | -1 | -8 |
| input level at 0 dB SNR, wide | dBFS | -67.52 | -60.58 | -63.14 | -71.07 |
| dynamic range, wide | dB | 65.02 | 60.08 | 62.14 | 63.07 |
| input level at peak SNDR, narrow | dBFS | -3.5 | -1.5 | -2 | -5.5 |
| input level at 0 dB SNR, narrow | dBFS | -77.02 | -72.92 | -74.15 | -79.14 |
| dynamic range, narrow | dB | 73.52 | 71.42 | 72.15 | 73.64 |

<!-- end of results -->

## Curves

The first four curves are drawn by `scripts/plot_datasheet.py`, and each of their titles names its
run.

![SNDR against input level in the wide range, model](sndr_wide.png)

The SNDR curve of the wide range comes from the model, with the block parameters of the clean-clone
run of commit 3abc671 at typical and at the corner of least dynamic range.
The sweep is rebuilt from the parameters that run printed, and the arrows mark the dynamic range
that run reported.

![SNDR against input level in the narrow range, model](sndr_narrow.png)

The SNDR curve of the narrow range comes from the model in the same way and from the same run.

![Output spectrum at -6 dBFS at typical, both ranges, model](spectrum.png)

The output spectrum comes from the model at typical in both ranges, with the block parameters of
the clean-clone run of commit 3abc671. The red line marks the band edge.

![Noise budget at the worst corner, extracted first integrator](noise_budget.png)

The noise budget is read from the noise bench at its worst corner in the clean-clone run of commit
3abc671, on the extracted first integrator. Each line is referred to the input, and the DAC terms
are added by calculation, so the total is an estimate for a clocked circuit.

![Averaged bitstream against the input at typical, both ranges](convert_tt.png)

The averaged bit stream against a DC input comes from the transistor-level modulator with the
extracted first integrator at tt_1p20V_27C, in the convert runs of the clean-clone run of commit
3abc671. It was drawn by `scripts/plot_convert.py`.

![Layout of sulcus_int1](int1_layout.png)

The picture of the first integrator was drawn by `layout/int1.py` from the layout of commit be2e865.

## Limits and open items

The sign-off keeps a pending list of every row that is not met and every part that is not built.
A run whose failing rows are all on that list ends SIGNOFF OPEN, and only SIGNOFF PASS is signed
off. The list now holds two items: the stretch row of 72 dB dynamic range in the narrow band, met at
every locked corner but ss_1p08V_85C (71.42 dB), and the mismatch row, which 3 of its 8 fixed-seed
samples miss (1.31 % FS at most against 0.7 % FS). The results tables give their figures at every
corner with the run that made them.

The dynamic range has little margin at ss_1p08V_85C in the wide range (60.08 dB against 60), and
the model's agreement with the transistors little at ss_1p08V_m20C (9.85 % against 10 %). The
model's agreement with the transistors moves by up to 3.5 points when the model is started 1 mV
away from the circuit's state (Recorded bench results, section "Agreement against the model's
starting state").

The noise row is an estimate, because ngspice has no periodic noise analysis. The recovery after an
overload and after a range change was recorded on an earlier circuit and has not been repeated on
this one (Recorded bench results, section "Overload and range change").
