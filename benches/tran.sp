Cicada-Ramp settled run at code 32
.include settled.sp
.end
