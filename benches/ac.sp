* jesquad ac: LP, BP and HP responses in range L, then range H
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=0
vin src vcm dc 0 ac 1
rsrc src in 10k

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 0.5 50k
wrdata ac_l.txt v(lp) v(bp) v(hp)
alterparam rng=1
reset
op
ac dec 20 0.5 50k
wrdata ac_h.txt v(lp) v(bp) v(hp)
.endc
.end
