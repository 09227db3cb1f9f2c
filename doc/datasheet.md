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

The figures below come from 2 runs, numbered in the Run column. Run 1 is the sign-off of signoff/sulcus.toml in the clean-clone run of commit e698911. Run 2 is the sign-off of signoff/sulcus_schematic.toml in the same run.

### Convert

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| convert_tt | at most 1.5 | 0.751 | % FS | tt_1p20V_27C, narrow | 0.1696 | 0.751 | extracted first integrator | met | 1 |
| convert_corners | at most 3 | 1.864 | % FS | ss_1p08V_85C, narrow | 0.1696 | 1.864 | extracted first integrator | met | 1 |
| mismatch | at most 0.7 | 0.5597 | % FS | tt_1p20V_27C sample 6 | 0.2457 | 0.5597 | extracted first integrator | met | 1 |
| convert_tt_schematic | at most 1.5 | 0.9569 | % FS | tt_1p20V_27C, wide | 0.5329 | 0.9569 | schematic first integrator | met | 2 |

### Stability

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| pm_ota1_dm | at least 55 | 58.63 | deg | ff_1p32V_m20C, narrow | 58.63 | 77.18 | extracted first integrator | met | 1 |
| pm_ota1_cm | at least 55 | 55.75 | deg | ff_1p32V_m20C, narrow | 55.75 | 67.11 | extracted first integrator | met | 1 |
| pm_ota2_dm | at least 55 | 64.59 | deg | ff_1p32V_m20C, narrow | 64.59 | 82.66 | extracted first integrator | met | 1 |
| pm_ota2_cm | at least 55 | 60.45 | deg | ff_1p32V_m20C, wide | 60.45 | 66.71 | extracted first integrator | met | 1 |

### Noise and power

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| noise | at most 35 | 26.64 | nV/rtHz | ss_1p08V_85C | 20.2 | 26.64 | extracted first integrator | met | 1 |
| power_tt | at most 2 | 0.9666 | mW | tt_1p20V_27C | 0.9666 | 0.9666 | extracted first integrator | met | 1 |
| power_tt_schematic | at most 2 | 0.9684 | mW | tt_1p20V_27C | 0.9684 | 0.9684 | schematic first integrator | met | 2 |

### Model and spectrum

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| dr_wide | at least 60 | 60.36 | dB | ss_1p08V_85C | 60.36 | 64.88 | model, extracted first integrator | met | 1 |
| dr_narrow | at least 66 | 68.11 | dB | ss_1p08V_85C | 68.11 | 73.5 | model, extracted first integrator | met | 1 |
| dr_narrow_stretch (stretch) | at least 72 | 68.11 | dB | ss_1p08V_85C | 68.11 | 73.5 | model, extracted first integrator | missed (stretch) | 1 |
| model_agree | at most 10 | 7.741 | % | ss_1p08V_85C | 4.517 | 7.741 | model and extracted first integrator | met | 1 |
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
| k1 from the DAC charge |  | 0.3309 | 0.2677 | 0.2751 | 0.4146 |
| k1 from the AC response |  | 0.3462 | 0.2829 | 0.2881 | 0.4306 |
| k2 |  | 0.4472 | 0.3658 | 0.3725 | 0.5552 |
| kg, resonator |  | 0.004073 | 0.003296 | 0.003385 | 0.005105 |
| w1, summing weight of x1 |  | 0.4627 | 0.4626 | 0.4627 | 0.4627 |
| w2, summing weight of x2 |  | 0.5373 | 0.5374 | 0.5373 | 0.5373 |
| summing pole | clocks | 0.1086 | 0.1306 | 0.1282 | 0.08932 |
| R1 | kOhm | 7.5 | 8.331 | 8.188 | 6.713 |
| C1 | pF | 4.012 | 4.42 | 4.416 | 3.603 |
| OTA1 gain | dB | 55.2 | 52.11 | 54.36 | 57.81 |
| OTA1 unity-gain frequency | MHz | 197.3 | 146.4 | 252 | 247.8 |
| OTA2 gain | dB | 47.97 | 44.78 | 47.29 | 50.68 |
| OTA2 unity-gain frequency | MHz | 112.1 | 84.63 | 120.7 | 146.4 |
| input noise, band average | nV/rtHz | 23.08 | 26.64 | 21.89 | 20.2 |
| flicker corner | kHz | 11.65 | 12.3 | 11.07 | 11.06 |
| dump charge over the design charge |  | 0.9896 | 1.184 | 1.137 | 0.8206 |
| dump time constant | clocks | 0.06728 | 0.08891 | 0.09093 | 0.05372 |
| dump start | clocks | 0.5603 | 0.5857 | 0.5894 | 0.5449 |
| dump residue | % | 0.1065 | 0.6474 | 0.7524 | 0.01626 |
| comparator offset, nominal devices | mV | -0.004883 | 0.004883 | -0.004883 | -0.004883 |
| comparator decision at 10 uV | ns | 0.8736 | 1.464 | 1.936 | 0.6473 |
| phase-2 start jitter, RMS | ps | 0.9733 | 1.669 | 1.473 | 0.6054 |

#### Block parameters, narrow range (extracted first integrator, block simulations)

| Parameter | Unit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| k1 from the DAC charge |  | 0.3196 | 0.2589 | 0.2666 | 0.4019 |
| k1 from the AC response |  | 0.3461 | 0.2834 | 0.2885 | 0.4297 |
| k2 |  | 0.4475 | 0.3662 | 0.3731 | 0.5555 |
| kg, resonator |  | 0.001744 | 0.001408 | 0.001453 | 0.002199 |
| w1, summing weight of x1 |  | 0.4627 | 0.4626 | 0.4627 | 0.4627 |
| w2, summing weight of x2 |  | 0.5373 | 0.5374 | 0.5373 | 0.5373 |
| summing pole | clocks | 0.0543 | 0.06529 | 0.06412 | 0.04466 |
| R1 | kOhm | 7.5 | 8.331 | 8.188 | 6.713 |
| C1 | pF | 8.025 | 8.824 | 8.819 | 7.223 |
| OTA1 gain | dB | 54.1 | 50.71 | 54.07 | 57.19 |
| OTA1 unity-gain frequency | MHz | 96.44 | 72.37 | 111.3 | 124.7 |
| OTA2 gain | dB | 47.8 | 44.74 | 47.48 | 50.73 |
| OTA2 unity-gain frequency | MHz | 68.65 | 52.23 | 70.08 | 90.16 |
| input noise, band average | nV/rtHz | 26.77 | 30.73 | 25.22 | 23.45 |
| flicker corner | kHz | 11.78 | 12.69 | 11.39 | 10.92 |
| dump charge over the design charge |  | 1.029 | 1.244 | 1.217 | 0.8447 |
| dump time constant | clocks | 0.06355 | 0.08267 | 0.07281 | 0.05168 |
| dump start | clocks | 0.5302 | 0.5429 | 0.5447 | 0.5225 |
| dump residue | % | 0.05227 | 0.3233 | 0.1524 | 0.008508 |
| comparator offset, nominal devices | mV | -0.004883 | 0.004883 | -0.004883 | -0.004883 |
| comparator decision at 10 uV | ns | 0.8736 | 1.464 | 1.936 | 0.6473 |
| phase-2 start jitter, RMS | ps | 0.9723 | 1.666 | 1.473 | 0.6069 |

#### Amplitude sweep of the model per corner (model)

| Figure | Unit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| input level at peak SNDR, wide | dBFS | -2.5 | -0.5 | -1 | -9 |
| input level at 0 dB SNR, wide | dBFS | -67.38 | -60.86 | -62.58 | -70.84 |
| dynamic range, wide | dB | 64.88 | 60.36 | 61.58 | 61.84 |
| input level at peak SNDR, narrow | dBFS | -3 | -1.5 | -1.5 | -8 |
| input level at 0 dB SNR, narrow | dBFS | -76.5 | -69.61 | -73.96 | -78.45 |
| dynamic range, narrow | dB | 73.5 | 68.11 | 72.46 | 70.45 |

<!-- end of results -->

## Curves

The first four curves are drawn by `scripts/plot_datasheet.py`, and each of their titles names its
run.

![SNDR against input level in the wide range, model](sndr_wide.png)

The SNDR curve of the wide range comes from the model, with the block parameters of the clean-clone
run of commit b85d60d at typical and at the corner of least dynamic range.
The sweep is rebuilt from the parameters that run printed, and the arrows mark the dynamic range
that run reported.

![SNDR against input level in the narrow range, model](sndr_narrow.png)

The SNDR curve of the narrow range comes from the model in the same way and from the same run.

![Output spectrum at -6 dBFS at typical, both ranges, model](spectrum.png)

The output spectrum comes from the model at typical in both ranges, with the block parameters of
the clean-clone run of commit b85d60d. The red line marks the band edge.

![Noise budget at the worst corner, extracted first integrator](noise_budget.png)

The noise budget is read from the noise bench at its worst corner in the clean-clone run of commit
b85d60d, on the extracted first integrator. Each line is referred to the input, and the DAC terms
are added by calculation, so the total is an estimate for a clocked circuit.

![Averaged bitstream against the input at typical, both ranges](convert_tt.png)

The averaged bit stream against a DC input comes from the transistor-level modulator with the
extracted first integrator at tt_1p20V_27C, in the convert runs of the clean-clone run of commit
cf5b061. It was drawn by `scripts/plot_convert.py`.

![Layout of sulcus_int1](int1_layout.png)

The picture of the first integrator was drawn by `layout/int1.py` from the layout of commit f12b7bb.

## Limits and open items

The sign-off keeps a pending list of every row that is not met and every part that is not built.
A run whose failing rows are all on that list ends SIGNOFF OPEN, and only SIGNOFF PASS is signed
off. The list now holds one item, the stretch row of 72 dB dynamic range in the narrow band,
which is met at tt_1p20V_27C and ss_1p08V_m20C. The results tables give its figure at every corner
with the run that made it.

The dynamic range has little margin at ss_1p08V_85C in the wide range (60.36 dB against 60). The
model's agreement with the transistors moves by up to 3.5 points when the model is started 1 mV
away from the circuit's state (Recorded bench results, section "Agreement against the model's
starting state").

The noise row is an estimate, because ngspice has no periodic noise analysis. The recovery after an
overload and after a range change was recorded on an earlier circuit and has not been repeated on
this one (Recorded bench results, section "Overload and range change").
