* StrongARM comparator and bit register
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
XCP7 ckb vss cparasitic c=2f
XCP8 bufn vss cparasitic c=2f
XCP9 bufp vss cparasitic c=2f

* isolate the StrongARM from the latch
* Both buffers sit in the same state whatever the latch holds, so its Miller load
* cannot favour the previous decision (about 250 uV of hysteresis without them).
XBN bufn outn vdd vss sg13g2_buf_1 $ smallest input load on the StrongARM
XBP bufp outp vdd vss sg13g2_buf_1 $ matched to XBN

* SR latch, holds the decision while the StrongARM resets
XS set reset bufn vdd vss sg13g2_nand2_1 $ drives only the flop and XR
XR reset set bufp vdd vss sg13g2_nand2_1 $ matched to XS

* register on the falling edge of ck
XI ckb ck vdd vss sg13g2_inv_1 $ one flop clock input
XF q qb ckb set vdd vdd vss sg13g2_dfrbp_1 $ drives the clkgen decode and dout buffer

.ends
