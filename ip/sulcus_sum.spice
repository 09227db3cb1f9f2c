* sulcus passive summing network
.subckt sulcus_sum x1p x1n x2p x2n sp sn vdd vss

* first integrator, crossed because it inverts once more than the second
XRAP x1n sp vss rppd w=1u l=87.44u b=0   $ Ra = 22.5k: weight 0.462 of the sum
XRAN x1p sn vss rppd w=1u l=87.44u b=0
XRBP x2p sp vss rppd w=1u l=75.15u b=0   $ Rb = 19.4k: weight 0.538
XRBN x2n sn vss rppd w=1u l=75.15u b=0

* summing pole and kickback reservoir
XCSP sp vss cap_cmim w=8.1u l=8.1u   $ 100 fF: pole at 0.1 clock with Ra || Rb
XCSN sn vss cap_cmim w=8.1u l=8.1u
XCWP sp vss cparasitic c=10f
XCWN sn vss cparasitic c=10f
.ends sulcus_sum
