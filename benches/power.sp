* sulcus power: whole modulator converting in the wide range
.param wide=1
.param tclk={1/96e6}
.param tramp=100n
.param tclock0={tramp+20n}
.param tstart={tclock0+64*tclk}
* 32 clocks after the 64 of the class-AB gates' settling, which the row's margin of two allows
.param tstop={tstart+32*tclk}
.param tstep1={tstop} tstep2={tstop}
.param vin0=0.1 vin1=0.1 vin2=0.1
.csparam tstart={tstart}
.csparam tstop={tstop}

.include benches/modulator_fixture.spice

.control
save v(vdd) i(vsupply) i(vrefp_source) i(vrefn_source)
* The 150 ps step is shorter than the convert bench's, because at 200 ps a slow comparator decision
* stopped the typical run at 0.29 us (doc/failures/convert_timestep.md).
tran 20p $&tstop 0 150p
meas tran supply_a avg i(vsupply) from=$&tstart to=$&tstop
meas tran refp_a avg i(vrefp_source) from=$&tstart to=$&tstop
meas tran refn_a avg i(vrefn_source) from=$&tstart to=$&tstop
meas tran vdd_v avg v(vdd) from=$&tstart to=$&tstop
let supply_mw = -supply_a*vdd_v*1e3
let reference_mw = (-refp_a*1.0 - refn_a*0.2)*1e3
let analog_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "analog_mw = $&analog_mw"
.endc
.end
