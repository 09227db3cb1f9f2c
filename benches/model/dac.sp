* sulcus model: DAC dumps into the first integrator with the clock generator's phases
.param wide=1
.param vin=0.04
.csparam vin={vin}
.param tclk={1/(48e6*(1+wide))}
.param tclock0=10n
.param tstop={tclock0+6*tclk}
.csparam tstop={tstop}
.csparam maxstep={tclk/200}
.csparam vsupply={vdd}
.csparam wide_pin={wide}
.csparam tclk={tclk}
.csparam tclock0={tclock0}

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

* a tenth of full scale through 25 ohm from the first clock, so each clock's step holds the
* input's share too. Applied at the operating point, the input would drive the resonator's DC gain
* of about 80 and saturate both integrators.
Vinp inp_source 0 PWL(0 0.6 {tclock0-1n} 0.6 {tclock0} {0.6+vin/2})
Vinn inn_source 0 PWL(0 0.6 {tclock0-1n} 0.6 {tclock0} {0.6-vin/2})
Rinp inp_source vinp 25
Rinn inn_source vinn 25

* first integrator with its real loads
XINT1 vinp vinn x1p x1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum
XCOMP sp sn ck cq cqb vdd 0 sulcus_comp

* operating point at the resting state of OTA1 and OTA2
* The integrators start from their own DC state with the class-AB gates at nab, so the first
* dumps see a settled OTA1. An .ic on x1 would hold the outputs while the op is solved and leave
* ap, an and the gates far from rest.
.nodeset v(vdd)={vdd} v(vrefp)=1.0 v(vrefn)=0.2 v(vcm)=0.6 v(vinp)=0.6 v(vinn)=0.6
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(vg1p)=0.6 v(vg1n)=0.6 v(sp)=0.6 v(sn)=0.6
.nodeset v(ibias)=0.6 v(xbias.vcw)={0.6*wide} v(xbias.g)=0.39
.nodeset v(xint1.xota.ap)={vdd-0.55} v(xint1.xota.an)={vdd-0.55} v(xint1.xota.tail)=0.31
.nodeset v(xint1.xota.gnp)=0.43 v(xint1.xota.gnn)=0.43 v(xint1.xota.nab)=0.43
.nodeset v(xint1.xota.cms)=0.6 v(xint1.xota.ec)={vdd-0.57} v(xint1.xota.ed)={vdd-0.57}
.nodeset v(xint1.xota.etail)=0.24 v(xint1.xota.nb)=0.33 v(xint1.xota.pl)={vdd-0.72}
.nodeset v(cm1)=0.42 v(ib1)={vdd-0.58}
.nodeset v(xint2.xota.ap)={vdd-0.56} v(xint2.xota.an)={vdd-0.56} v(xint2.xota.tail)=0.29
.nodeset v(xint2.xota.cms)=0.6 v(xint2.xota.ed)={vdd-0.62} v(xint2.xota.etail)=0.25
.nodeset v(xint2.xota.nb)=0.37 v(cm2)={vdd-0.62} v(ib2)={vdd-0.46}

* logic and DAC plates at the start: clock low, bit low, so phase 2 crossed
* The phase ramp and the plates are set too, because a guess that leaves them at zero sends the
* operating point to gmin and source stepping.
.nodeset v(clk)=0 v(ck)=0 v(xclk.clkn)={vdd} v(xclk.rd)=0 v(xclk.b)={vdd}
.nodeset v(p1)=0 v(p1b)={vdd} v(p2s)=0 v(p2sb)={vdd} v(p2c)={vdd} v(p2cb)=0
.nodeset v(q)=0 v(dout)=0 v(wide)={wide*vdd} v(wideb)={(1-wide)*vdd}
.nodeset v(xint1.xdac.a1)=0.6 v(xint1.xdac.a1s)=0.6 v(xint1.xdac.b1)=0.6 v(xint1.xdac.b1s)=0.6
.nodeset v(xint1.xdac.a2)={1.0-0.4*(1-wide)} v(xint1.xdac.a2s)={1.0-0.4*(1-wide)}
.nodeset v(xint1.xdac.b2)={0.2+0.4*(1-wide)} v(xint1.xdac.b2s)={0.2+0.4*(1-wide)}

* comparator latch and bit latch from a defined state
* With ck low the bit latch follows the SR latch (set low gives q low), so its output is guessed
* to match. It drives nothing in this bench.
.ic v(xcomp.set)=0 v(xcomp.reset)={vdd}
.nodeset v(cq)=0 v(cqb)={vdd}

.control
save v(p1) v(p2s) v(p2c) v(x1p) v(x1n) v(vg1p) v(vg1n) v(ck) v(xclk.b) v(xclk.rd)
save v(xint1.xdac.a1) v(xint1.xdac.b1) v(xint1.xdac.a2) v(xint1.xdac.b2)
tran 10p $&tstop 0 $&maxstep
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
let ck = v(ck)
let cut = v(xclk.b)
let ramp = v(xclk.rd)
set wr_singlescale
set wr_vecnames
wrdata dac_wave.txt p1 p2s p2c x1p x1n vg1p vg1n a1 b1 a2 b2 ck cut ramp
echo "vsupply $&vsupply" > dac_params.txt
echo "wide $&wide_pin" >> dac_params.txt
echo "vin $&vin" >> dac_params.txt
echo "tclk $&tclk" >> dac_params.txt
echo "tclock0 $&tclock0" >> dac_params.txt
.endc
.end
