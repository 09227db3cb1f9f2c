* sulcus convert: DC inputs of -0.5, 0 and +0.5 full scale, 256 clocks each
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tramp=100n
.param tclock0={tramp+20n}
.param tstart={tclock0+64*tclk}
.param tstep1={tstart+256*tclk}
.param tstep2={tstart+512*tclk}
.param tstop={tstart+768*tclk+tclk}
.param vin0=-0.2 vin1=0 vin2=0.2
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam tstart={tstart}
.csparam tclk={tclk}
.csparam tclock0={tclock0}
.csparam wide_pin={wide}

.include benches/modulator_fixture.spice

* The drawn first integrator is flat, so its inner nets are named as extracted (xota/gnp is xota_gnp).
.control
save v(dout) v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2s) v(xdut.p2c) v(vdd) i(vreplica_r) v(replica_c) v(xdut.ib1) v(xdut.ib2) v(xdut.xint1.xota_gnp) v(xdut.xint1.xota_gnn)
tran 20p $&tstop 0 200p
meas tran replica_r_a find i(vreplica_r) at=$&tstart
meas tran replica_v find v(replica_c) at=$&tstart
let replica_r_ohm = -1/replica_r_a
* 1 uA for 100 ns puts 100 fC on the replica
let replica_c_f = 1e-13/replica_v
echo "replica_r_ohm $&replica_r_ohm" > convert_params.txt
echo "replica_c_f $&replica_c_f" >> convert_params.txt
echo "tclk $&tclk" >> convert_params.txt
echo "tclock0 $&tclock0" >> convert_params.txt
echo "tstart $&tstart" >> convert_params.txt
echo "tramp $&tramp" >> convert_params.txt
echo "wide $&wide_pin" >> convert_params.txt
set wr_singlescale
set wr_vecnames
wrdata convert_wave.txt v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2s) v(xdut.p2c) v(vdd) v(xdut.ib1) v(xdut.ib2) v(xdut.xint1.xota_gnp) v(xdut.xint1.xota_gnn)
.endc
.end
