* sulcus overload: 1.2 FS for 128 clocks, then back to +0.5 FS
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tramp=100n
.param tclock0={tramp+20n}
.param tstart={tclock0+64*tclk}
.param tstep1={tstart}
.param tstep2={tstart+128*tclk}
.param tstop={tstep2+128*tclk+tclk}
.param vin0=0.2 vin1=0.48 vin2=0.2
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam tclk={tclk}
.csparam tstep1={tstep1}
.csparam tstep2={tstep2}
.csparam wide={wide}

.include benches/modulator_fixture.spice

.control
save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
tran 20p $&tstop 0 200p

* times and levels for the post script
echo "tramp $&tramp" > overload_params.txt
echo "reference_end $&tstep1" >> overload_params.txt
echo "event $&tstep2" >> overload_params.txt
echo "period_after $&tclk" >> overload_params.txt
echo "level 0.5" >> overload_params.txt
echo "wide $&wide" >> overload_params.txt

set wr_singlescale
set wr_vecnames
wrdata overload_wave.txt v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
.endc
.end
