* plain RC: wide-band noise across C is kT/C
.temp 85
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 347f
.control
noise v(out) V1 dec 20 1k 100g
setplot noise2
print onoise_total > noise_rc_out.txt
.endc
.end
