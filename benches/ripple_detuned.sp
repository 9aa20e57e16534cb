Cicada-Ramp period deviation with supply ripple at code 33, clear of the ripple period
.param rcode=33
.include ripple_body.sp
.end
