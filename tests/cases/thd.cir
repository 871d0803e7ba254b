sine through a mild polynomial, 0.75% HD2 and 1% HD3
.option gmin=1e-15
v1 in 0 dc 0 sin(0 0.04 5)
r1 in 0 1k
elp lp 0 poly(1) in 0 0 1 0.386598 25.773196
.control
set wr_singlescale
set wr_vecnames
tran 4m 440m 0 4m
wrdata thd.txt v(lp)
.endc
.end
