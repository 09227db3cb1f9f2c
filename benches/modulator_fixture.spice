* whole-modulator fixture shared by convert and power
* Needs .param wide, tclk, tramp, tclock0 and the input levels from the deck.

.include ip/sulcus_int2.spice
.include ip/sulcus_mod.spice

* supply ramp and references
Vsupply vdd_source 0 PWL(0 0 {tramp} {vdd})
Rsupply vdd_source vdd 0.5
Vrefp_source vrefp_source 0 PWL(0 0 {tramp} 1.0)
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.2
Rrefn vrefn_source vrefn 10
Vcm_source vcm_source 0 PWL(0 0 {tramp} 0.6)
Rcm vcm_source vcm 100
Ibias vdd ibias 10u
Vwide_source wide_source 0 PWL(0 0 {tramp} {wide*vdd})
Rwide wide_source wide 1k

* clock from a 50 ohm source with 100 ps edges
Vclock clock_source 0 PULSE(0 {vdd} {tclock0} 100p 100p {tclk/2-100p} {tclk})
Rclock clock_source clk 50

* differential input through 25 ohm a side
Vinp inp_source 0 PWL(0 0 {tramp} {0.6+vin0/2} {tstep1} {0.6+vin0/2} {tstep1+1n} {0.6+vin1/2} {tstep2} {0.6+vin1/2} {tstep2+1n} {0.6+vin2/2})
Vinn inn_source 0 PWL(0 0 {tramp} {0.6-vin0/2} {tstep1} {0.6-vin0/2} {tstep1+1n} {0.6-vin1/2} {tstep2} {0.6-vin1/2} {tstep2+1n} {0.6-vin2/2})
Rinp inp_source inp_sense 25
Rinn inn_source inn_sense 25
Vsense_p inp_sense vinp 0
Vsense_n inn_sense vinn 0

* solver of the long transients
* Gear at reltol 1e-3 and trtol 10, chosen against the setting before on whole convert runs.
* Each deck sets its own maximum step (doc/cpu_time.rst). Trapezoidal integration rang on the
* phase lines and stopped runs at the ss corners. A slow comparator decision in the first clocks
* after the supply ramp can still stop a run (doc/failures/convert_timestep.md). rshunt ties the
* DAC plates, which float between the phases, to ground through 1 TOhm.
.options method=gear reltol=1e-3 trtol=10 rshunt=1e12

* device under test
XDUT vinp vinn clk wide vrefp vrefn vcm ibias dout vdd 0 sulcus_mod

* comparator latch from a defined state
.ic v(xdut.xcomp.set)=0 v(xdut.xcomp.reset)={vdd}

* decimator input and wiring on dout
* The decimator's flip-flop loads dout with its D pin, 1.55 fF in the kit's typical Liberty of
* sg13g2_dfrbp_1; a capacitor stands for it, since the flip-flop's 34 transistors cost a tenth
* of each whole-modulator transient and moved x1 by less than 0.1 mV in 96 clocks (doc/cpu_time.rst).
XDLOAD dout 0 cparasitic c=1.6f
XCLOAD dout 0 cparasitic c=20f

* replica of one side of R1 as drawn, for the corner's full scale
* Its ends sit 50 mV either side of vcm, as R1's do at half full scale.
Vreplica_r replica_top 0 0.65
XREPLICA_R1 replica_top replica_mid 0 rppd w=2u l=28.75u b=0
XREPLICA_R2 replica_mid replica_bottom 0 rppd w=2u l=28.75u b=0
Vreplica_bottom replica_bottom 0 0.55
