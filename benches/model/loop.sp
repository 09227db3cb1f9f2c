* sulcus model: loop coefficients, OTA gains and input noise of the integrators in phi1
.param wide=1
.param fclk=96e6
.csparam wide_pin={wide}
.csparam fclk={fclk}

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

* DAC held in phi1 through 50 ohm
Vp1 p1_source 0 {vdd}
Rp1 p1_source p1 50
Vp1b p1b_source 0 0
Rp1b p1b_source p1b 50
Vp2s p2s_source 0 0
Rp2s p2s_source p2s 50
Vp2sb p2sb_source 0 {vdd}
Rp2sb p2sb_source p2sb 50
Vp2c p2c 0 0
Vp2cb p2cb 0 {vdd}

* differential input through 25 ohm a side
Vinp inp_source 0 dc 0.6 ac 0.5
Vinn inn_source 0 dc 0.6 ac 0.5 180
Rinp inp_source vinp 25
Rinn inn_source vinn 25

* both integrators, the summing network and the comparator's input load
XINT1 vinp vinn ox1p ox1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n ox2p ox2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum
XCCOMP_P sp 0 cparasitic c=20f
XCCOMP_N sn 0 cparasitic c=20f

* differential injection in series with each OTA output, for its gain with the real load
Vt1p x1p ox1p dc 0 ac 0
Vt1n x1n ox1n dc 0 ac 0
Vt2p x2p ox2p dc 0 ac 0
Vt2n x2n ox2n dc 0 ac 0

* operating point guess near the resting state at every corner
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
.nodeset v(xint1.xdac.a1)=1.0 v(xint1.xdac.a1s)=1.0 v(xint1.xdac.b1)=0.2 v(xint1.xdac.b1s)=0.2
.nodeset v(xint1.xdac.a2)=1.0 v(xint1.xdac.a2s)=1.0 v(xint1.xdac.b2)=0.2 v(xint1.xdac.b2s)=0.2
.nodeset v(xint1.xdac.wideb)={(1-wide)*vdd} v(xint1.xdac.g1n2)={vdd} v(xint1.xdac.g1p2)=0
.nodeset v(xint1.xdac.g2s2)={vdd} v(xint1.xdac.g2s2n)=0 v(xint1.xdac.g2c2)={vdd} v(xint1.xdac.g2c2n)=0

.control
op
if v(vdd) < 0.5
  echo "operating point failed"
  quit 1
end
echo "wide $&wide_pin" > loop_params.txt
echo "fclk $&fclk" >> loop_params.txt

* transfer of every integrator node from the input
ac dec 20 10 2g
set wr_singlescale
set wr_vecnames
let in_p = v(inp_source)
let vinp = v(vinp)
let vg1p = v(vg1p)
let x1p = v(x1p)
let vg2p = v(xint2.vg2p)
let x2n = v(x2n)
let x2p = v(x2p)
wrdata loop_ac.txt in_p vinp vg1p x1p vg2p x2p x2n
destroy all

* OTA1 and OTA2 gains in place, each driven at its own output
* Driven from the input, x1 follows x2 through the summing network at low frequency, so
* the ratio of x1 to the virtual ground there is not the OTA's gain.
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vt1p[acmag] = 0.5
alter @vt1n[acmag] = 0.5
alter @vt1n[acphase] = 180
ac dec 20 10 2g
let gain = (v(ox1p) - v(ox1n)) / (v(vg1n) - v(vg1p))
wrdata ota1_ac.txt gain
destroy all
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0
alter @vt2p[acmag] = 0.5
alter @vt2n[acmag] = 0.5
alter @vt2n[acphase] = 180
ac dec 20 10 2g
let gain = (v(ox2p) - v(ox2n)) / (v(xint2.vg2n) - v(xint2.vg2p))
wrdata ota2_ac.txt gain
destroy all
alter @vt2p[acmag] = 0
alter @vt2n[acmag] = 0
alter @vinp[acmag] = 1

* input-referred noise density of the integrators, referred through the summing node
noise v(sp,sn) Vinp dec 20 1k 20meg 1
setplot noise1
wrdata loop_noise.txt inoise_spectrum
.endc
.end
