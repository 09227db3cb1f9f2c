* sulcus noise: first integrator with its loads, phi1 and phi2 states
.param wide=1
.param fclk=96e6
.param flow=10k fhigh=1296k
.param phase2=0
.csparam fclk={fclk}
.csparam vdd={vdd}
.csparam flow={flow}
.csparam fhigh={fhigh}

.include ip/sulcus_int2.spice
.include ip/sulcus_ota2.spice
.include ip/sulcus_sum.spice
.include ip/sulcus_bias.spice

* supply, references and bias
Vsupply vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.0
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.2
Rrefn vrefn_source vrefn 10
Vcm_source vcm_source 0 0.6
Rcm vcm_source vcm 100
Ibias vdd ibias 10u
Vwide wide 0 {wide*vdd}
XBIAS ibias wide ib1 ib2 vdd 0 sulcus_bias
XINV wideb wide vdd 0 sg13g2_inv_1

* DAC controls through 50 ohm, phi1 or phi2 by phase2
Vp1 p1_source 0 {vdd*(1-phase2)}
Rp1 p1_source p1 50
Vp1b p1b_source 0 {vdd*phase2}
Rp1b p1b_source p1b 50
Vp2s p2s_source 0 {vdd*phase2}
Rp2s p2s_source p2s 50
Vp2sb p2sb_source 0 {vdd*(1-phase2)}
Rp2sb p2sb_source p2sb 50
Vp2c p2c 0 0
Vp2cb p2cb 0 {vdd}

* differential input through 25 ohm a side
Vincm incm 0 0.6
Vdiff inp_source incm dc 0 ac 1
Rinp inp_source vinp 25
Rinn incm vinn 25

* first integrator and its loads
XINT1 vinp vinn x1p x1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum

* R1 replica, two segments as drawn a side
Vreplica_r replica_r 0 1
XREPLICA_R1 replica_r replica_mid 0 rppd w=2u l=28.75u b=0
XREPLICA_R2 replica_mid 0 0 rppd w=2u l=28.75u b=0

* operating point guess near the resting state at every corner
* Without these the slow cold corner leaves Newton for gmin and source stepping. The supply and
* reference nodes are set too, because a guess that starts them at zero stalls the phi2 point.
.nodeset v(vdd)={vdd} v(vrefp)=1.0 v(vrefn)=0.2 v(vcm)=0.6 v(vinp)=0.6 v(vinn)=0.6
.nodeset v(wide)={wide*vdd} v(wideb)={(1-wide)*vdd}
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
.nodeset v(xint1.xdac.a1)={1.0-0.4*phase2} v(xint1.xdac.a1s)={1.0-0.4*phase2}
.nodeset v(xint1.xdac.b1)={0.2+0.4*phase2} v(xint1.xdac.b1s)={0.2+0.4*phase2}
.nodeset v(xint1.xdac.a2)=1.0 v(xint1.xdac.a2s)=1.0 v(xint1.xdac.b2)=0.2 v(xint1.xdac.b2s)=0.2

.control
* read R1 at this corner
op
let replica_r_ohm = 1/abs(i(vreplica_r))
echo "r1_ohm $&replica_r_ohm" > noise_params.txt
echo "fclk $&fclk" >> noise_params.txt

* phi1: in-band noise at the integrator output, each device referred to the input
noise v(sp,sn) Vdiff lin 200 $&flow $&fhigh 1
setplot noise2
print all > noise_inband.txt
setplot noise1
destroy all

* phi2: OTA1 noise across the dump path, integrated wide band
* The phase is a parameter, so reset rebuilds the circuit with the nodesets of phi2 as well.
alterparam phase2=1
reset
noise v(xint1.xdac.a1, xint1.xdac.b1) Vdiff dec 20 1k 100g 1
setplot noise2
print all > noise_dump.txt
.endc
.end
