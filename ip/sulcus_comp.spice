* StrongARM comparator and bit latch
.subckt sulcus_comp inp inn ck q qb vdd vss

* tail
XM0 tail ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ integration current, small so that the pair stays near moderate inversion

* input pair
XM1 xn inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a low threshold, small gate area to limit kickback
XM2 xp inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM1

* regenerative latch
XM3 outn outp xn vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ above minimum length for matching, still fast
XM4 outp outn xp vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM3
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pull-up of the losing side
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM5

* reset to vdd while ck is low
XM7 outn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets outn within the low phase
XM8 outp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets outp within the low phase
XM9 xn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the memory of the input node
XM10 xp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the memory of the input node

* wire loads
XCP1 xn vss cparasitic c=2f
XCP2 xp vss cparasitic c=2f
XCP3 outn vss cparasitic c=3f
XCP4 outp vss cparasitic c=3f
XCP5 set vss cparasitic c=2f
XCP6 reset vss cparasitic c=2f
XCP7 ckb vss cparasitic c=1f
XCP8 bufn vss cparasitic c=2f
XCP9 bufp vss cparasitic c=2f
XCP10 qb vss cparasitic c=1f

* isolate the StrongARM from the latch
* Both buffers sit in the same state whatever the latch holds, so its Miller load
* cannot favour the previous decision (about 250 uV of hysteresis without them).
XBN bufn outn vdd vss sg13g2_buf_1 $ smallest input load on the StrongARM
XBP bufp outp vdd vss sg13g2_buf_1 $ matched to XBN

* SR latch, holds the decision while the StrongARM resets
XS set reset bufn vdd vss sg13g2_nand2_1 $ drives XR and the bit latch
XR reset set bufp vdd vss sg13g2_nand2_1 $ matched to XS

* bit latch, open while ck is low
* The SR latch holds its decision through the whole low phase, so a latch open while ck is low
* gives q the timing of a falling-edge register. Its clocked inverter loads set with gates only,
* because a pass gate shared the latch node with the SR latch and moved set by 0.3 V.
XMIN ckb ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u $ drives XMCN2 only
XMIP ckb ck vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u $ as XMIN
XMCP1 cp set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load on the SR latch
XMCP2 qb ck cp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked device next to the latch node
XMCN2 qb ckb cn vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u $ as XMCP2
XMCN1 cn set vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u $ as XMCP1
XMQN q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the phase decode and the dout inverter
XMQP q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMQN
XMKN qb q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the clocked inverter
XMKP qb q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMKN

.ends
