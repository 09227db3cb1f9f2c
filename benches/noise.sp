* sulcus noise: first integrator with its loads, phi1 and phi2 states
.param wide=1
.param fclk=96e6
.param flow=10k fhigh=1296k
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

* DAC controls held in phi1 through 50 ohm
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
Vincm incm 0 0.6
Vdiff inp_source incm dc 0 ac 1
Rinp inp_source vinp 25
Rinn incm vinn 25

* first integrator and its loads
XINT1 vinp vinn x1p x1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum

* replicas for the corner's R1 and C_D
* The C_D replica has the two halves of 9.75 um whose charge the drawn halves of slice 1 and their
* plate wiring deliver on the extracted block, so the kT/C line holds the switched wiring too.
Vreplica_r replica_r 0 1
XREPLICA_R replica_r 0 0 rppd w=2u l=14.24u b=0
Vreplica_c replica_c 0 dc 0 ac 1
XREPLICA_CA replica_c 0 cap_cmim w=9.75u l=9.75u
XREPLICA_CB 0 replica_c cap_cmim w=9.75u l=9.75u

* operating point guess at the integrators' resting state
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.nodeset v(xint1.xota.gnp)=0.45 v(xint1.xota.gnn)=0.45

.control
op
let replica_r_ohm = -4/i(vreplica_r)
echo "r1_ohm $&replica_r_ohm" > noise_params.txt
echo "fclk $&fclk" >> noise_params.txt
ac lin 1 1meg 1meg
let replica_c_f = abs(imag(i(vreplica_c)))/(2*pi*1meg)
echo "c_dac_f $&replica_c_f" >> noise_params.txt

* phi1: in-band noise at the integrator output, each device referred to the input
noise v(sp,sn) Vdiff lin 200 $&flow $&fhigh 1
setplot noise2
print all > noise_inband.txt
setplot noise1
destroy all

* phi2: OTA1 noise across the dump path, integrated wide band
alter Vp1 dc=0
alter Vp1b dc=$&vdd
alter Vp2s dc=$&vdd
alter Vp2sb dc=0
op
noise v(xint1.xdac.a1, xint1.xdac.b1) Vdiff dec 20 1k 100g 1
setplot noise2
print all > noise_dump.txt
.endc
.end
