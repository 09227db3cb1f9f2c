* pm_ota1 loop margins of the first integrator
.param wide=1 phase=2
.include ip/sulcus_int2.spice
.include ip/sulcus_bias.spice
.csparam range_wide={wide}
.csparam clock_phase={phase}

* supply, references and common mode
Vdd vdd 0 {vdd}
Vcm_source vcm_source 0 0.6
Rcm vcm_source vcm 100
Vrefp_source vrefp_source 0 1.0
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.2
Rrefn vrefn_source vrefn 10

* range pins
Vwide_source wide_source 0 {wide*vdd}
Rwide wide_source wide 1k
Vwideb_source wideb_source 0 {(1-wide)*vdd}
Rwideb wideb_source wideb 1k

* DAC held in one clock phase: phase=1 is phi1 (clock high, the C_D banks charging at the
* references and off the virtual grounds), phase=2 is phi2 with the bit set for a straight dump
* (the C_D banks on the virtual grounds)
Vp1_source p1_source 0 {(2-phase)*vdd}
Rp1 p1_source p1 100
Vp1b_source p1b_source 0 {(phase-1)*vdd}
Rp1b p1b_source p1b 100
Vp2s_source p2s_source 0 {(phase-1)*vdd}
Rp2s p2s_source p2s 100
Vp2sb_source p2sb_source 0 {(2-phase)*vdd}
Rp2sb p2sb_source p2sb 100
Vp2c_source p2c_source 0 0
Rp2c p2c_source p2c 100
Vp2cb_source p2cb_source 0 {vdd}
Rp2cb p2cb_source p2cb 100

* bias from sulcus_bias, 10 uA into ibias
Ibias vdd ibias 10u
XBIAS ibias wide ib1_bias ib2_bias vdd 0 sulcus_bias
Vib1 ib1 ib1_bias 0
Vib2 ib2 ib2_bias 0

* input held at vcm through the source resistance
Rinp vcm vinp 25
Rinn vcm vinn 25

* loop under test, opened by the probes
XINT1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum
XCCOMP_P sp 0 cparasitic c=20f
XCCOMP_N sn 0 cparasitic c=20f

* Tian probes: voltage in series, current into the load side
Vprobe_p x1p ox1p dc 0 ac 0
Iprobe_p 0 x1p dc 0 ac 0
Vprobe_n x1n ox1n dc 0 ac 0
Iprobe_n 0 x1n dc 0 ac 0
Vprobe_c cmi1 cmo1 dc 0 ac 0
Iprobe_c 0 cmi1 dc 0 ac 0

* Start Newton at the resting state of every corner and range, so that no operating point
* needs gmin or source stepping or the transient fallback. Nodes that hang from vdd follow it,
* and the DAC's slice-2 gates take their logic levels in the phase held.
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(ox1p)=0.6 v(ox1n)=0.6
.nodeset v(cmo1)=0.42 v(cmi1)=0.42 v(cm2)={vdd-0.58}
.nodeset v(ibias)=0.59 v(ib1)={vdd-0.55} v(ib2)={vdd-0.45}
.nodeset v(xint1.xota.ap)={vdd-0.55} v(xint1.xota.an)={vdd-0.55}
.nodeset v(xint1.xota.ccp)={vdd-0.55} v(xint1.xota.ccn)={vdd-0.55}
.nodeset v(xint1.xota.gnp)=0.42 v(xint1.xota.gnn)=0.42 v(xint1.xota.nb)=0.33 v(xint1.xota.tail)=0.32
.nodeset v(xint1.xota.pl)={vdd-0.65} v(xint1.xota.spl)={vdd-0.13} v(xint1.xota.nab2)={vdd}
.nodeset v(xint2.xota.ap)={vdd-0.55} v(xint2.xota.an)={vdd-0.55}
.nodeset v(xint2.xota.ccp)={vdd-0.55} v(xint2.xota.ccn)={vdd-0.55}
.nodeset v(xint2.xota.nb)=0.35 v(xint2.xota.tail)=0.28
.nodeset v(xint1.xdac.wideb)={(1-wide)*vdd}
.nodeset v(xint1.xdac.g1n2)={(phase-1)*wide*vdd+(2-phase)*vdd} v(xint1.xdac.g1p2)={(phase-1)*(1-wide)*vdd}
.nodeset v(xint1.xdac.g2s2)={(phase-1)*wide*vdd+(2-phase)*vdd} v(xint1.xdac.g2s2n)={(phase-1)*(1-wide)*vdd}
.nodeset v(xint1.xdac.g2c2)={vdd} v(xint1.xdac.g2c2n)=0
* plates: at the references in phi1, at the virtual grounds in a phi2 dump; slice 2 stays at the
* references in the wide range
.nodeset v(xint1.xdac.a1)={1.0-0.4*(phase-1)} v(xint1.xdac.a1s)={1.0-0.4*(phase-1)}
.nodeset v(xint1.xdac.b1)={0.2+0.4*(phase-1)} v(xint1.xdac.b1s)={0.2+0.4*(phase-1)}
.nodeset v(xint1.xdac.a2)={1.0-0.4*(phase-1)*(1-wide)} v(xint1.xdac.a2s)={1.0-0.4*(phase-1)*(1-wide)}
.nodeset v(xint1.xdac.b2)={0.2+0.4*(phase-1)*(1-wide)} v(xint1.xdac.b2s)={0.2+0.4*(phase-1)*(1-wide)}

* tail replicas
* Each replica copies the geometry of its tail in sulcus_ota1 and takes the tail's gate and
* drain voltages through buffers, so only net probes reach inside the integrator.
Ereplica_bias replica_bias 0 xint1.xota.nb 0 1
Ereplica_cmi replica_cmi 0 cmi1 0 1
Ereplica_tail replica_tail 0 xint1.xota.tail 0 1
Ereplica_etail replica_etail 0 xint1.xota.etail 0 1
XREPLICA_TAIL replica_tail replica_bias 0 0 sg13_lv_nmos w=66u l=1u ng=11 pre_layout=0 as=13.44p ad=13.44p ps=76.48u pd=76.48u
XREPLICA_TAILC replica_tail replica_cmi 0 0 sg13_lv_nmos w=11.2u l=0.5u ng=7 pre_layout=0 as=2.368p ad=2.368p ps=15.76u pd=15.76u
XREPLICA_ETAIL replica_etail replica_bias 0 0 sg13_lv_nmos w=12u l=1u ng=2 pre_layout=0 as=4.08p ad=2.28p ps=25.36u pd=12.76u

.control
save all
op
if v(vdd) < 0.5
  echo "operating point failed"
  quit 1
end
echo "op_x1p = $&v(x1p)"
echo "op_x1n = $&v(x1n)"
let ib1_ua = 1e6 * i(vib1)
let ib2_ua = 1e6 * i(vib2)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"

* a phase other than the two clock phases is a broken run
if (clock_phase ne 1) & (clock_phase ne 2)
  echo "phase $&clock_phase is neither 1 nor 2"
  quit 1
end

* range of this run, for the post
echo "wide $&range_wide" > pm_range.txt
echo "phase = $&clock_phase"
echo "phase $&clock_phase" > pm_phase.txt

* tail headroom, VDS minus VDSAT
let tail_margin_mv = 1e3 * (v(replica_tail) - @n.xreplica_tail.nsg13_lv_nmos[vdss])
let tailc_margin_mv = 1e3 * (v(replica_tail) - @n.xreplica_tailc.nsg13_lv_nmos[vdss])
let etail_margin_mv = 1e3 * (v(replica_etail) - @n.xreplica_etail.nsg13_lv_nmos[vdss])
echo "tail_margin_mv = $&tail_margin_mv"
echo "tailc_margin_mv = $&tailc_margin_mv"
echo "etail_margin_mv = $&etail_margin_mv"

* stop on a latched or off-centre loop
let common_error = abs((v(x1p) + v(x1n)) / 2 - 0.6)
let offset = abs(v(x1p) - v(x1n))
if common_error > 0.1
  echo "output common mode off by $&common_error V"
  quit 1
end
if offset > 0.1
  echo "differential output offset $&offset V"
  quit 1
end

* differential voltage injection
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 40 1k 10g
let vx = (v(x1p) - v(x1n)) / 2
let vy = (v(ox1p) - v(ox1n)) / 2
wrdata pm_dm_voltage.txt real(vx) imag(vx) real(vy) imag(vy)

* open-loop gain of OTA1 with its real load, at the first point (1 kHz)
let ota_gain = abs((v(ox1p) - v(ox1n)) / (v(vg1p) - v(vg1n)))
let a0_db = 20 * log10(ota_gain[0])
echo "a0_db = $&a0_db"
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* differential current injection
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 40 1k 10g
let id = (i(vprobe_p) - i(vprobe_n)) / 2
wrdata pm_dm_current.txt real(id) imag(id)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iprobe_n[acphase] = 0
alter @vprobe_n[acphase] = 0

* common-mode voltage injection at the outputs
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 40 1k 10g
let vx = (v(x1p) + v(x1n)) / 2
let vy = (v(ox1p) + v(ox1n)) / 2
wrdata pm_cm_voltage.txt real(vx) imag(vx) real(vy) imag(vy)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* common-mode current injection at the outputs
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1k 10g
let id = (i(vprobe_p) + i(vprobe_n)) / 2
wrdata pm_cm_current.txt real(id) imag(id)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* voltage injection between cmo and cmi
alter @vprobe_c[acmag] = 1
ac dec 40 1k 10g
let vx = v(cmi1)
let vy = v(cmo1)
wrdata pm_cmfb_voltage.txt real(vx) imag(vx) real(vy) imag(vy)
alter @vprobe_c[acmag] = 0

* current injection between cmo and cmi
alter @iprobe_c[acmag] = 1
ac dec 40 1k 10g
let id = i(vprobe_c)
wrdata pm_cmfb_current.txt real(id) imag(id)
.endc
.end
