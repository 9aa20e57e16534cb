Cicada-Ramp frequency at code 32 with mismatch
.param mc_mm_switch=1
.include settled.sp
.end
