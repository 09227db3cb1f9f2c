* Clock phases and DAC decode
.subckt sulcus_clkgen clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd vss

* clock buffer
XB1 clkn clk vdd vss sg13g2_inv_2 $ light load on the 50 ohm clock pin
XB2 ck clkn vdd vss sg13g2_inv_4 $ comparator, bit latch, the phase ramp and XT

* delay ck by RC
* Both phases are cut from the one ramp on rd by two inverters of different thresholds, so
* each gap follows the RC product and the threshold ratio more than the gate delays.
XRD ck rd vss rppd w=0.5u l=10u b=0 $ 5.2 kOhm, sets both gaps with the thresholds
XCD rd vss cap_cmim w=5u l=5u $ about 40 fF, most of the load on rd, so the ramp follows R and C

* phase 1 while rd is above the high threshold
XHP h rd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sets the high threshold with XHN
XHN h rd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, so phase 1 starts late on the rising ramp
XP1 p1 h vdd vss sg13g2_inv_4 $ charge switch NMOS, slice 2 gating and XP1B
XP1B p1b p1 vdd vss sg13g2_inv_4 $ charge switch PMOS and slice 2 gating

* phase 2 while rd is below the low threshold and ck is low, split by the bit
* t ends phase 2 one gate after the clock rises, so the dump switches are off before the
* comparator regenerates. Ended by rd, phase 2 ran 0.6 ns into the decision, and the dump
* switches turning off in the step where the comparator latched stopped convert runs
* (doc/failures/cpu_phase2_end.md).
XLP b rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, so phase 2 starts late on the falling ramp
XLN b rd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ sets the low threshold with XLP
XQB qb q vdd vss sg13g2_inv_1
XT t ck vdd vss sg13g2_inv_2 $ four phase 2 gates
XS2PB s2n b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the XP2S input
XS2PK s2n t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XS2PB, ends phase 2
XS2PQ s2n q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XS2PB
XS2NB s2n b s2m vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ b arrives last, so it sits at the output
XS2NK s2m t s2k vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ three in series pull the XP2S input down
XS2NQ s2k q vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XS2NK
XP2S p2s s2n vdd vss sg13g2_inv_8 $ dump NMOS, slice 2 gating and XP2SB
XP2SB p2sb p2s vdd vss sg13g2_inv_8 $ two 70 um dump PMOS gates
XC2PB c2n b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XS2PB
XC2PK c2n t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XS2PK
XC2PQ c2n qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XS2PB
XC2NB c2n b c2m vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XS2NB
XC2NK c2m t c2k vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XS2NK
XC2NQ c2k qb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XS2NK
XP2C p2c c2n vdd vss sg13g2_inv_8 $ as XP2S
XP2CB p2cb p2c vdd vss sg13g2_inv_8 $ as XP2SB

* range and bitstream
XW wideb wide vdd vss sg13g2_inv_1 $ static level
XO dout qb vdd vss sg13g2_inv_2 $ 20 fF of routing and the decimator's flip-flop

* wire loads
XCP1 clkn vss cparasitic c=3f
XCP2 ck vss cparasitic c=10f
XCP3 rd vss cparasitic c=2f
XCP4 h vss cparasitic c=2f
XCP5 b vss cparasitic c=3f
XCP6 s2n vss cparasitic c=2f
XCP7 c2n vss cparasitic c=2f
XCP8 qb vss cparasitic c=3f
XCP9 q vss cparasitic c=5f
XCP10 t vss cparasitic c=2f

.ends
