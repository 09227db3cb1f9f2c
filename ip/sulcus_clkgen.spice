* Clock phases and DAC decode
.subckt sulcus_clkgen clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd vss

* clock buffer
XB1 clkn clk vdd vss sg13g2_inv_2 $ light load on the 50 ohm clock pin
XB2 ck clkn vdd vss sg13g2_inv_4 $ comparator tail, resets, flop clock and the delay line

* delay line, taps alternate in sense
XT1 t1 ck vdd vss sg13g2_inv_1 $ delay stage, minimum
* slow stage between t1 and t2 stretches only the gap from phase 2 to phase 1
XMT2N t2 t1 vss vss sg13_lv_nmos w=0.42u l=0.25u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u $ longer channel adds about 50 ps at tt
XMT2P t2 t1 vdd vdd sg13_lv_pmos w=0.84u l=0.25u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u $ twice the NMOS width for equal edges
XT3 t3 t2 vdd vss sg13g2_inv_1
XT4 t4 t3 vdd vss sg13g2_inv_1
XT5 t5 t4 vdd vss sg13g2_inv_1
XT6 t6 t5 vdd vss sg13g2_inv_1
XT7 t7 t6 vdd vss sg13g2_inv_2 $ drives both decode gates, sets the gap before phase 2

* phase 1 from t6 rising to t2 falling
XN1 n1 t2 t6 vdd vss sg13g2_nand2_1
XP1 p1 n1 vdd vss sg13g2_inv_4 $ charge switch NMOS and slice 2 gating
XN1B n1b n1 vdd vss sg13g2_inv_1
XP1B p1b n1b vdd vss sg13g2_inv_4 $ charge switch PMOS and slice 2 gating

* phase 2 from t7 rising to t1 falling, split by the bit
* t7 rises seven stages after ck falls, so q and qb have settled before either
* dump line can rise and the decode cannot glitch.
XQB qb q vdd vss sg13g2_inv_1
XS2 s2n t1 t7 q vdd vss sg13g2_nand3_1
XP2S p2s s2n vdd vss sg13g2_inv_4 $ dump NMOS and slice 2 gating
XS2B s2 s2n vdd vss sg13g2_inv_2 $ predriver of XP2SB
XP2SB p2sb s2 vdd vss sg13g2_inv_8 $ two 28u dump PMOS gates, the heaviest line
XC2 c2n t1 t7 qb vdd vss sg13g2_nand3_1
XP2C p2c c2n vdd vss sg13g2_inv_4 $ as XP2S
XC2B c2 c2n vdd vss sg13g2_inv_2 $ predriver of XP2CB
XP2CB p2cb c2 vdd vss sg13g2_inv_8 $ as XP2SB

* range and bitstream
XW wideb wide vdd vss sg13g2_inv_1 $ static level
XO dout q vdd vss sg13g2_buf_2 $ flop input and 20 fF of routing to the decimator

* wire loads
XCP1 clkn vss cparasitic c=3f
XCP2 ck vss cparasitic c=10f
XCP3 t1 vss cparasitic c=3f
XCP4 t2 vss cparasitic c=3f
XCP5 t3 vss cparasitic c=2f
XCP6 t4 vss cparasitic c=2f
XCP7 t5 vss cparasitic c=2f
XCP8 t6 vss cparasitic c=3f
XCP9 t7 vss cparasitic c=3f
XCP10 n1 vss cparasitic c=2f
XCP11 n1b vss cparasitic c=2f
XCP12 s2n vss cparasitic c=2f
XCP13 s2 vss cparasitic c=2f
XCP14 c2n vss cparasitic c=2f
XCP15 c2 vss cparasitic c=2f
XCP16 qb vss cparasitic c=2f
XCP17 q vss cparasitic c=5f

.ends
