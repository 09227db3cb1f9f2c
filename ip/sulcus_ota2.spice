* OTA2 class-A two-stage
.subckt sulcus_ota2 inp inn outp outn vcm ib cmo cmi wide vdd vss

* bias from the ib sink
XMB ib ib vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 20 uA diode, gm/ID 16, keeps ib above 0.5 V
XMBN nb ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half of XMB into the NMOS reference
XMNB nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA NMOS reference, 2.5 uA/um as in every mirror below

* NMOS input pair: its flicker per gate area is about 0.6 of the PMOS's (design/flicker.py)
XMT tail nb vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 60 uA, 6x reference
XM1 ap inp tail vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 40 um2 against flicker; gm/ID 17, low VGS leaves the tail out of triode
XM2 an inn tail vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ matched to XM1
XM3 ap cmi vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 30 uA load at gm/ID 8, half the gm of XM1
XM4 an cmi vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matched to XM3

* class-A outputs
XMOP outp ap vdd vdd sg13_lv_pmos w=14u l=0.25u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u $ 60 uA quiescent, gm/ID 10
XMON outp nb vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 60 uA sink, 6x reference
XMOPN outn an vdd vdd sg13_lv_pmos w=14u l=0.25u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u $ as XMOP
XMONN outn nb vss vss sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ as XMON

* Miller compensation
XRZP ap ccp vss rppd w=1u l=7.7u b=0 $ 2 kohm, zero near the output pole
XRZN an ccn vss rppd w=1u l=7.7u b=0 $ as XRZP
XCCP ccp outp cap_cmim w=20u l=20u $ 0.6 pF
XCCN ccn outn cap_cmim w=20u l=20u $ as XCCP

* common-mode sense and error amplifier
XRSP outp cms vss rppd w=0.5u l=115u b=0 $ 60 kohm sense
XRSN outn cms vss rppd w=0.5u l=115u b=0 $ as XRSP
XCSP outp cms cap_cmim w=8.2u l=8.2u $ 100 fF bypass turns the sense pole into a close doublet
XCSN outn cms cap_cmim w=8.2u l=8.2u $ as XCSP
XME0 etail nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 20 uA, 2x reference
XME1 cmo cms etail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ gm/ID 20 keeps VGS low for the tail; 4 um2 keeps the sense doublet close
XME2 ed vcm etail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matched to XME1
XMD1 cmo cmo vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ 1/3.5 of XM3, whose low VSD needs the extra VSG
XMD2 ed ed vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ balances XMD1
XRD cmo ed vss rppd w=0.5u l=11.54u b=0 $ 6 kohm carries no bias current; it cuts the CMFB gain fourfold and lifts the pole at cmi as much

* wiring estimates
XCP1 ap vss cparasitic c=10f
XCP2 an vss cparasitic c=10f
XCP3 outp vss cparasitic c=20f
XCP4 outn vss cparasitic c=20f
XCP5 cms vss cparasitic c=10f
XCP6 tail vss cparasitic c=10f
.ends
