Cicada-Ramp period deviation with supply ripple at code 32
.param rcode=32
.include ripple_body.sp
.end
