* OTA1 class-AB two-stage
.subckt sulcus_ota1 inp inn outp outn vcm ib cmo cmi wide vdd vss

* bias from the ib sink
XMB ib ib vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 20 uA diode, gm/ID 16, keeps ib above 0.5 V
XMBN nb ib vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 1:1 into the NMOS reference
XMBA nab ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=43.4u pd=20.8u $ half current into the class-AB reference
XMNB nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 20 uA NMOS reference, gm/ID 13
XMNA nab nab vss vss sg13_lv_nmos w=0.8u l=0.25u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 1/10 replica of the output NMOS, same L

* input pair
XMT tail nb vss vss sg13_lv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u $ 8x reference, about 180 uA at its low VDS
XM1 ap inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ gm/ID 17 for noise, L for flicker and gain
XM2 an inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ matched to XM1
XM3 ap cmi vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ 80 uA load, gm/ID 8 to keep its noise low
XM4 an cmi vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ matched to XM3

* class-AB outputs
XMOP outp ap vdd vdd sg13_lv_pmos w=24u l=0.25u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u $ 100 uA quiescent, gm/ID 11, over 1 mA at full drive
XMON outp gnp vss vss sg13_lv_nmos w=8u l=0.25u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 10x XMNA, about 140 uA quiescent at VDS = vcm, sinks 0.5 mA
XMOPN outn an vdd vdd sg13_lv_pmos w=24u l=0.25u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u $ as XMOP
XMONN outn gnn vss vss sg13_lv_nmos w=8u l=0.25u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as XMON
XCBP ap gnp cap_cmim w=18.3u l=18.3u $ 0.5 pF couples the first stage to the NMOS gate, 5x its Cgs
XCBN an gnn cap_cmim w=18.3u l=18.3u $ as XCBP

* The NMOS gates take their DC level from nab through long triode devices, so the class-AB
* action fades below about 100 kHz and the DC gain rests on the PMOS alone.
XMRP gnp vdd nab vss sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ several megohms, long L
XMRN gnn vdd nab vss sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMRP

* Miller compensation
XRZP ap ccp vss rppd w=1u l=4u b=0 $ 1 kohm, zero near the output pole
XRZN an ccn vss rppd w=1u l=4u b=0 $ as XRZP
XCCP ccp outp cap_cmim w=24.5u l=24.5u $ 0.9 pF sets the unity-gain frequency with gm1
XCCN ccn outn cap_cmim w=24.5u l=24.5u $ as XCCP

* common-mode sense and error amplifier
XRSP outp cms vss rppd w=0.5u l=115u b=0 $ 60 kohm sense, light next to R2 and Ra
XRSN outn cms vss rppd w=0.5u l=115u b=0 $ as XRSP
XCSP outp cms cap_cmim w=8.2u l=8.2u $ 100 fF bypass turns the sense pole into a close doublet
XCSN outn cms cap_cmim w=8.2u l=8.2u $ as XCSP
XME0 etail nb vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ 40 uA, 2x reference, fast cmo pole
XME1 cmo cms etail vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/ID 10 at 20 uA keeps the CMFB loop gain low
XME2 ed vcm etail vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XME1
XMD1 cmo cmo vdd vdd sg13_lv_pmos w=4.4u l=0.5u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u $ 1/4.5 of XM3, matches the tail that runs 12% above 8x at its low VDS
XMD2 ed ed vdd vdd sg13_lv_pmos w=4.4u l=0.5u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u $ balances XMD1

* wiring estimates
XCP1 ap vss cparasitic c=15f
XCP2 an vss cparasitic c=15f
XCP3 outp vss cparasitic c=30f
XCP4 outn vss cparasitic c=30f
XCP5 gnp vss cparasitic c=5f
XCP6 gnn vss cparasitic c=5f
XCP7 cms vss cparasitic c=10f
XCP8 tail vss cparasitic c=10f
.ends
