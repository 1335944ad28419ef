rc charge for the wrdata reader tests
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 5n 0 0.25n
wrdata wrdata_rc.txt v(in) v(out) i(v1)
.endc
.end
