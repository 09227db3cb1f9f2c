* convert run: three DC records, whole modulator
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tramp=100n
.param tclock0={tramp+20n}
.param tstart={tclock0+64*tclk}
.param tstep1={tstart+256*tclk}
.param tstep2={tstart+512*tclk}
.param tend={tstart+768*tclk}
.param tstop={tend+tclk}
.param vin0=-0.2 vin1=0 vin2=0.2
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam tclk={tclk}
.csparam tclock0={tclock0}
.csparam wide_pin={wide}

.include benches/modulator_fixture.spice

.control
save v(dout) v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2s) v(xdut.p2c) v(xdut.p1) v(vdd) i(vreplica_r) i(vsense_p) i(vsense_n) v(xdut.ib1) v(xdut.ib2) v(int1_gnp) v(int1_gnn)
save i(vrefp_source) i(vrefn_source) v(int1_a1) v(int1_b1) v(int1_a2) v(int1_b2)
let step_max = tclk/20
tran 20p $&tstop 0 $&step_max

* R1 replica, and the charge the DAC takes from each reference over the three records
meas tran replica_r_a find i(vreplica_r) at=$&tstart
let replica_r_ohm = -0.1/replica_r_a
meas tran refp_c integ i(vrefp_source) from=$&tstart to=$&tend
meas tran refn_c integ i(vrefn_source) from=$&tstart to=$&tend
echo "replica_r_ohm $&replica_r_ohm" > convert_params.txt
echo "refp_c $&refp_c" >> convert_params.txt
echo "refn_c $&refn_c" >> convert_params.txt
echo "tend $&tend" >> convert_params.txt
echo "tclk $&tclk" >> convert_params.txt
echo "tclock0 $&tclock0" >> convert_params.txt
echo "tstart $&tstart" >> convert_params.txt
echo "tramp $&tramp" >> convert_params.txt
echo "wide $&wide_pin" >> convert_params.txt
set wr_singlescale
set wr_vecnames
wrdata convert_wave.txt v(dout) i(vsense_p) i(vsense_n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2s) v(xdut.p2c) v(xdut.p1) v(vdd) v(xdut.ib1) v(xdut.ib2) v(int1_gnp) v(int1_gnn) v(int1_a1) v(int1_b1) v(int1_a2) v(int1_b2)
.endc
.end
