* Known answer: 3.3 V across 1k over 3k reads 2.475 V at mid
v1 top 0 3.3
r1 top mid 1k
r2 mid 0 3k
.control
set wr_singlescale
set wr_vecnames
op
wrdata divider.txt v(mid)
.endc
.end
