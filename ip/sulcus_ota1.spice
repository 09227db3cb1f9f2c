* OTA1 class-AB two-stage
* Every transistor takes the kit's post-layout setting (pre_layout=0) and the junctions of its
* drawn device. LVS takes this file as it is, and scripts/wire_loads.py adds the wire loads of the
* drawn block's extraction to the copy that signoff/sulcus_schematic.toml simulates.
.subckt sulcus_ota1 inp inn outp outn vcm ib cmo cmi wide vdd vss

* bias references from the ib sink
XMB ib ib vdd vdd sg13_lv_pmos w=18u l=2u ng=2 pre_layout=0 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ ib diode at gm/ID 8, keeps ib near 0.45 V at ss_1p08V_m20C for the sink's cascode
XMBN nb ib vdd vdd sg13_lv_pmos w=9u l=2u ng=1 pre_layout=0 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ ib/2 into the NMOS unit
XMBA nab ib vdd vdd sg13_lv_pmos w=4.5u l=2u ng=1 pre_layout=0 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ ib/4 into the class-AB reference
XMBA2 nab2 ib vdd vdd sg13_lv_pmos w=4.5u l=2u ng=1 pre_layout=0 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ a second ib/4 in the narrow range, where ib halves, so the output stage keeps its wide-range current and gm2
XMSA nab wide nab2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 pre_layout=0 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on while wide is low; off, it leaves nab2 at vdd through XMBA2
XMNB nb nb vss vss sg13_lv_nmos w=6u l=1u ng=1 pre_layout=0 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ NMOS unit at gm/ID 15, so every tail keeps a low VDSAT
XMNL pl nb vss vss sg13_lv_nmos w=3u l=1u ng=1 pre_layout=0 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit into the load reference
XMPL pl pl spl vdd sg13_lv_pmos w=4u l=1u ng=1 pre_layout=0 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1/20 of XM3 with its degeneration
XRPL vdd spl vdd rppd w=0.5u l=77u b=0 $ 40 kohm, 20 x XRS3
XMNA nab nab vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 pre_layout=0 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 1/12 of XMON by width, 1/17 in current because of its narrow channel

* input pair and its tail
* The pm_ota1 testbench holds replicas of XMT, XMTC and XME0 for their headroom, so change them
* together.
* The pair is NMOS because the kit's NMOS has about 1.7 times less input-referred flicker noise
* per root gate area than its PMOS (design/flicker.py: about 550 against 900 nV um/rtHz at
* 1 kHz, ss_1p08V_85C). At 168 um2 a device the pair's flicker stays below its thermal noise
* averaged over the band.
XMT tail nb vss vss sg13_lv_nmos w=66u l=1u ng=11 pre_layout=0 as=13.44p ad=13.44p ps=76.48u pd=76.48u $ 11 units, about 125 uA of the 200 uA tail
XMTC tail cmi vss vss sg13_lv_nmos w=11.2u l=0.5u ng=7 pre_layout=0 as=2.368p ad=2.368p ps=15.76u pd=15.76u $ common-mode share, 7 x XMG; tail noise is common mode only
XM1 ap inp tail vss sg13_lv_nmos w=112u l=1.5u ng=4 pre_layout=0 as=38.08p ad=21.28p ps=226.7u pd=113.5u $ gm/ID 17 at 100 uA, 168 um2 for flicker, L for first-stage gain
XM2 an inn tail vss sg13_lv_nmos w=112u l=1.5u ng=4 pre_layout=0 as=38.08p ad=21.28p ps=226.7u pd=113.5u $ matched to XM1

* degenerated loads
* About 0.2 V across each source resistor cuts the load's thermal and flicker noise current by
* about three, because the kit's PMOS shows a channel noise factor near 1.5 at gm/ID 6.
XM3 ap pl s3 vdd sg13_lv_pmos w=80u l=1u ng=8 pre_layout=0 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ 100 uA at gm/ID 10
XM4 an pl s4 vdd sg13_lv_pmos w=80u l=1u ng=8 pre_layout=0 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ matched to XM3
XRS3 vdd s3 vdd rppd w=2u l=15.4u b=0 $ 2 kohm, gm3 R about 2
XRS4 vdd s4 vdd rppd w=2u l=15.4u b=0 $ matched to XRS3

* class-AB outputs
XMOP outp ap vdd vdd sg13_lv_pmos w=48u l=0.25u ng=4 pre_layout=0 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 90 uA at gm/ID 14.5 in both ranges; its gate is most of ap's capacitance, which with Rz sets the third pole above the wide range's phi1 crossing
XMON outp gnp vss vss sg13_lv_nmos w=10.8u l=0.5u ng=2 pre_layout=0 as=3.672p ad=2.052p ps=22.96u pd=11.56u $ 90 uA quiescent in both ranges; the dump drives its gate through XCBP
XMOPN outn an vdd vdd sg13_lv_pmos w=48u l=0.25u ng=4 pre_layout=0 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ as XMOP
XMONN outn gnn vss vss sg13_lv_nmos w=10.8u l=0.5u ng=2 pre_layout=0 as=3.672p ad=2.052p ps=22.96u pd=11.56u $ as XMON

* class-AB gate coupling
* R times C is 100 ns, 125 ns with both 10% high at the ss corners, so the gates settle to 1%
* in 0.6 us after power-up. Below about 1.5 MHz XMON is a plain current source.
XCBP ap gnp cap_cmim w=25.8u l=25.8u $ 1 pF, 30 times the gate capacitance of XMON
XCBN an gnn cap_cmim w=25.8u l=25.8u $ as XCBP
XRBP gnp nab vss rppd w=0.5u l=192u b=0 $ 100 kohm
XRBN gnn nab vss rppd w=0.5u l=192u b=0 $ as XRBP

* Miller compensation
XRZP ap ccp vss rppd w=1u l=6u b=0 $ 1.5 kohm, above 1/gm2 in both ranges
XRZN an ccn vss rppd w=1u l=6u b=0 $ as XRZP
XCCP ccp outp cap_cmim w=25.8u l=25.8u $ 1 pF, gm1/Cc about 270 MHz in the wide range
XCCN ccn outn cap_cmim w=25.8u l=25.8u $ as XCCP

* common-mode sense
XRSP outp cms vss rppd w=0.5u l=230u b=0 $ 120 kohm, light beside R2 and Ra for the DC gain
XRSN outn cms vss rppd w=0.5u l=230u b=0 $ as XRSP
XCSP outp cms cap_cmim w=14.2u l=14.2u $ 300 fF bypass, large beside the sense node's wiring to ground
XCSN outn cms cap_cmim w=14.2u l=14.2u $ as XCSP

* common-mode error amplifier into the tail
XME0 etail nb vss vss sg13_lv_nmos w=12u l=1u ng=2 pre_layout=0 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ two units, 20 uA
XME1 ec cms etail vss sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ gm/ID 18, low VGS keeps XME0 out of triode
XME2 ed vcm etail vss sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matched to XME1
XMD1 ec ec vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 pre_layout=0 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balances XMD2
XMD2 ed ed vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 pre_layout=0 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, so its pole sits near 1 GHz
XMF cmo ed vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 pre_layout=0 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy of XMD2
XMG cmo cmo vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 pre_layout=0 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ drives XMTC, pole near 400 MHz

.ends
