Divider ramp for the wrdata reader tests

Vin in 0 pwl(0 0 1n 1)
Rtop in out 1k
Rbottom out 0 1k

.control
set num_threads=1
tran 0.1n 1n 0 0.1n
wrdata divider_paired.txt v(in) v(out)
set wr_singlescale
wrdata divider_single.txt v(in) v(out)
set wr_vecnames
wrdata divider_named.txt v(in) v(out)
.endc

.end
