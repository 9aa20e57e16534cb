Cicada-Ramp function at code 32
.include ../spice/cicada_ramp.spice
.include harness.sp
.control
set num_threads=1
save v(tri_p) v(tri_n) v(sq)
tran 5n 25.5u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
