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

* output devices of OTA1, read by replicas at their own terminal voltages
* The replicas copy XMOP, XMON, XMOPN and XMONN of ip/sulcus_ota1.spice, so change them together.
Bout_p out_p 0 V=v(x1p)
Bout_n out_n 0 V=v(x1n)
Bgate_ap gate_ap 0 V=v(xint1.xota.ap)
Bgate_an gate_an 0 V=v(xint1.xota.an)
Bgate_gnp gate_gnp 0 V=v(xint1.xota.gnp)
Bgate_gnn gate_gnn 0 V=v(xint1.xota.gnn)
Vmop out_p mop_d 0
XREPLICA_MOP mop_d gate_ap vdd vdd sg13_lv_pmos w=48u l=0.25u ng=4 pre_layout=0 as=12.72p ad=9.12p ps=74.12u pd=49.52u
Vmon out_p mon_d 0
XREPLICA_MON mon_d gate_gnp 0 0 sg13_lv_nmos w=10.8u l=0.5u ng=2 pre_layout=0 as=3.672p ad=2.052p ps=22.96u pd=11.56u
Vmopn out_n mopn_d 0
XREPLICA_MOPN mopn_d gate_an vdd vdd sg13_lv_pmos w=48u l=0.25u ng=4 pre_layout=0 as=12.72p ad=9.12p ps=74.12u pd=49.52u
Vmonn out_n monn_d 0
XREPLICA_MONN monn_d gate_gnn 0 0 sg13_lv_nmos w=10.8u l=0.5u ng=2 pre_layout=0 as=3.672p ad=2.052p ps=22.96u pd=11.56u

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
save v(p1) v(p2s) v(p2c) v(x1p) v(x1n) v(vg1p) v(vg1n) i(vreplica)
save v(xint1.xdac.a1) v(xint1.xdac.b1) v(xint1.xdac.a2) v(xint1.xdac.b2)
save v(xint1.xota.gnp) v(xint1.xota.gnn) v(xint1.xota.nab)
save i(vmop) i(vmon) i(vmopn) i(vmonn) i(vrefp_source) i(vrefn_source)
save i(vib1) i(vib2)
tran 5p $&tstop 0 20p
let ib1_ua = 1e6*i(vib1)[0]
let ib2_ua = 1e6*i(vib2)[0]
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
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
let gnp = v(xint1.xota.gnp)
let gnn = v(xint1.xota.gnn)
let nab = v(xint1.xota.nab)
let mop_i = -i(vmop)
let mon_i = i(vmon)
let mopn_i = -i(vmopn)
let monn_i = i(vmonn)
let refp_i = -i(vrefp_source)
let refn_i = i(vrefn_source)
set wr_singlescale
set wr_vecnames
wrdata dump_wave.txt p1 p2s p2c x1p x1n vg1p vg1n a1 b1 a2 b2 replica_i gnp gnn nab mop_i mon_i mopn_i monn_i refp_i refn_i
echo "vsupply $&vsupply" > dump_params.txt
echo "wide $&wide_pin" >> dump_params.txt
echo "slope $&slope" >> dump_params.txt
.endc
.end
