* sulcus passive summing network
.subckt sulcus_sum x1p x1n x2p x2n sp sn vdd vss

* first integrator, crossed because it inverts once more than the second
XRAP x1n sp vss rppd w=1u l=97.72u b=0   $ Ra = 25.18k: weight 0.462 of the sum
XRAN x1p sn vss rppd w=1u l=97.72u b=0
XRBP x2p sp vss rppd w=1u l=84.00u b=0   $ Rb = 21.65k: weight 0.538
XRBN x2n sn vss rppd w=1u l=84.00u b=0

* summing pole and kickback reservoir
XCSP sp vss cap_cmim w=6.78u l=6.78u   $ 70 fF, with the wire and the 20 fF comparator input 100 fF: pole at 0.112 clock
XCSN sn vss cap_cmim w=6.78u l=6.78u
XCWP sp vss cparasitic c=10f
XCWN sn vss cparasitic c=10f
.ends sulcus_sum
