* sulcus range change: wide 1 to 0 with the clock halved, then back
.param tfast={1/96e6}
.param tslow={1/48e6}
.param tramp=100n
.param tfirst={tramp+20n}
.param tnew1={tfirst+96*tfast}
.param tnew2={tnew1+128*tslow}
.param tstop={tnew2+128*tfast+tfast}
.param vin0=0.2 vin1=0.2 vin2=0.2
.param tstep1={tnew1} tstep2={tnew2}
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam tfast={tfast}
.csparam tslow={tslow}
.csparam tnew1={tnew1}
.csparam tnew2={tnew2}

* Park the fixture's own clock and range sources at 0 V. Both pins are then
* driven by current sources across the fixture's 50 ohm and 1 kohm resistors,
* the exact Norton form of the same sources, so the clock can change period.
.param wide=0
.param tclk={tfast}
.param tclock0=1

.include benches/modulator_fixture.spice

* clock: 96 fast, 128 slow, then fast again
Iclock_fast 0 clk PULSE(0 {vdd/50} {tfirst} 100p 100p {tfast/2-100p} {tfast} 96)
Iclock_slow 0 clk PULSE(0 {vdd/50} {tnew1} 100p 100p {tslow/2-100p} {tslow} 128)
Iclock_back 0 clk PULSE(0 {vdd/50} {tnew2} 100p 100p {tfast/2-100p} {tfast})

* range pin changes with the first edge of each new clock
Iwide 0 wide PWL(0 0 {tramp} {vdd/1k} {tnew1} {vdd/1k} {tnew1+1n} 0 {tnew2} 0 {tnew2+1n} {vdd/1k})

.control
save v(clk) v(wide) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
tran 20p $&tstop 0 200p

* times and levels for the post script
echo "tramp $&tramp" > range_change_params.txt
echo "event $&tnew1" >> range_change_params.txt
echo "period_after $&tslow" >> range_change_params.txt
echo "event_reverse $&tnew2" >> range_change_params.txt
echo "period_after_reverse $&tfast" >> range_change_params.txt
echo "level 0.5" >> range_change_params.txt

set wr_singlescale
set wr_vecnames
wrdata range_change_wave.txt v(clk) v(wide) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
.endc
.end
