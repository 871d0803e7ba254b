series rlc biquad, two ranges
.option gmin=1e-15
.param lval=15.8314349 rval=5627.031
v1 in 0 dc 0 ac 1
r1 in a {rval}
l1 a b {lval}
c1 b 0 1u
elp lp 0 b 0 1
ebp bp 0 in a 1
ehp hp 0 a b 1
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1 1k
wrdata ac_l.txt v(lp) v(bp) v(hp)
alterparam lval=0.247366171
alterparam rval=703.3789
reset
ac dec 10 10 10k
wrdata ac_h.txt v(lp) v(bp) v(hp)
.endc
.end
