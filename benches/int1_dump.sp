* sulcus int1 dump: DAC charge into the first integrator over eight clocks
.param tclk={1/(48e6*(1+wide))}
.param tclock0=20n
.param tstop={tclock0+9*tclk}
.param slope={1/tstop}
.csparam tstop={tstop}
.csparam vsupply={vdd}
.csparam wide_pin={wide}
.csparam slope={slope}

.include ip/sulcus_int2.spice

* supply, references, bias
Vsupply vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.0
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.2
Rrefn vrefn_source vrefn 10
Vcm_source vcm_source 0 0.6
Rcm vcm_source vcm 100
Ibias vdd ibias 10u
Vwide wide_source 0 {wide*vdd}
Rwide wide_source wide 1k
XBIAS ibias wide ib1_bias ib2_bias vdd 0 sulcus_bias
Vib1 ib1 ib1_bias 0
Vib2 ib2 ib2_bias 0

* clock, and a registered bit that alternates so x1 stays near zero
Vclock clock_source 0 PULSE(0 {vdd} {tclock0} 100p 100p {tclk/2-100p} {tclk})
Rclock clock_source clk 50
Vq q_source 0 PULSE(0 {vdd} {tclock0+tclk/4} 100p 100p {tclk-100p} {2*tclk})
Rq q_source q 1k
XCLK clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd 0 sulcus_clkgen
XCLOAD dout 0 cparasitic c=20f

* zero input through 25 ohm
Vinp inp_source 0 0.6
Vinn inn_source 0 0.6
Rinp inp_source vinp 25
Rinn inn_source vinn 25

* first integrator with its real loads
XINT1 vinp vinn x1p x1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum
XCOMP sp sn ck cq cqb vdd 0 sulcus_comp

* corner capacitance: one C1 unit as drawn in sulcus_int1, on a voltage ramp
Vreplica replica 0 PWL(0 0 {tstop} 1)
XREPLICA replica 0 cap_cmim w=25.75u l=25.75u

* start the integrators at zero
.ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.ic v(xcomp.set)=0 v(xcomp.reset)={vdd}

.control
op
let ib1_ua = 1e6*i(vib1)
let ib2_ua = 1e6*i(vib2)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"

save v(p1) v(p2s) v(p2c) v(x1p) v(x1n) v(vg1p) v(vg1n) i(vreplica)
save v(xint1.xdac.a1) v(xint1.xdac.b1) v(xint1.xdac.a2) v(xint1.xdac.b2)
tran 5p $&tstop 0 20p
let time = time
let p1 = v(p1)
let p2s = v(p2s)
let p2c = v(p2c)
let x1p = v(x1p)
let x1n = v(x1n)
let vg1p = v(vg1p)
let vg1n = v(vg1n)
let a1 = v(xint1.xdac.a1)
let b1 = v(xint1.xdac.b1)
let a2 = v(xint1.xdac.a2)
let b2 = v(xint1.xdac.b2)
let replica_i = i(vreplica)
set wr_singlescale
set wr_vecnames
wrdata dump_wave.txt p1 p2s p2c x1p x1n vg1p vg1n a1 b1 a2 b2 replica_i
echo "vsupply $&vsupply" > dump_params.txt
echo "wide $&wide_pin" >> dump_params.txt
echo "slope $&slope" >> dump_params.txt
.endc
.end
