* OTA2 class-A two-stage
.subckt sulcus_ota2 inp inn outp outn vcm ib cmo cmi wide vdd vss

* bias from the ib sink
XMB ib ib vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 20 uA diode, gm/ID 16, keeps ib above 0.5 V
XMBN nb ib vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 1:1 into the NMOS reference
XMNB nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 20 uA NMOS reference, gm/ID 13

* input pair
XMT tail nb vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x reference, about 90 uA at its low VDS
XM1 ap inp tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ gm/ID 17 at 40 uA
XM2 an inn tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to XM1
XM3 ap cmi vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 40 uA load, gm/ID 8
XM4 an cmi vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matched to XM3

* class-A outputs
XMOP outp ap vdd vdd sg13_lv_pmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ 50 uA quiescent, gm/ID 11
XMON outp nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ 50 uA sink, 2.5x reference
XMOPN outn an vdd vdd sg13_lv_pmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ as XMOP
XMONN outn nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ as XMON

* Miller compensation
XRZP ap ccp vss rppd w=1u l=7.7u b=0 $ 2 kohm, zero near the output pole
XRZN an ccn vss rppd w=1u l=7.7u b=0 $ as XRZP
XCCP ccp outp cap_cmim w=20u l=20u $ 0.6 pF with half of the gm1 of OTA1
XCCN ccn outn cap_cmim w=20u l=20u $ as XCCP

* common-mode sense and error amplifier
XRSP outp cms vss rppd w=0.5u l=115u b=0 $ 60 kohm sense
XRSN outn cms vss rppd w=0.5u l=115u b=0 $ as XRSP
XCSP outp cms cap_cmim w=8.2u l=8.2u $ 100 fF bypass turns the sense pole into a close doublet
XCSN outn cms cap_cmim w=8.2u l=8.2u $ as XCSP
XME0 etail nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 20 uA, 1x reference
XME1 cmo cms etail vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ gm/ID 10 at 10 uA keeps the CMFB loop gain low
XME2 ed vcm etail vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XME1
XMD1 cmo cmo vdd vdd sg13_lv_pmos w=2.2u l=0.5u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ 1/4.5 of XM3, matches the tail that runs 12% above 4x at its low VDS
XMD2 ed ed vdd vdd sg13_lv_pmos w=2.2u l=0.5u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ balances XMD1

* wiring estimates
XCP1 ap vss cparasitic c=10f
XCP2 an vss cparasitic c=10f
XCP3 outp vss cparasitic c=20f
XCP4 outn vss cparasitic c=20f
XCP5 cms vss cparasitic c=10f
XCP6 tail vss cparasitic c=10f
.ends
