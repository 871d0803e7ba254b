* jesquad loop: each DDA's follower loop opened inside the filter, range H
.include design/jesquad_ddta.spice
.include design/jesquad.spice

.param rng=1
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
rsrc vcm in 10k
xdut vdd 0 vcm in iref range lp bp hp w3 fb3 fb1 fb2 jesquad_loops
vinj1 fb1 hp dc 0 ac 1
vinj2 fb2 bp dc 0 ac 0
vinj3 fb3 w3 dc 0 ac 0
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 1m 10meg
let t1 = -v(hp)/v(fb1)
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 10 1m 10meg
let t2 = -v(bp)/v(fb2)
alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 10 1m 10meg
let t3 = -v(w3)/v(fb3)
let t1 = ac1.t1
let t2 = ac2.t2
wrdata loop.txt t1 t2 t3
.endc
.end
