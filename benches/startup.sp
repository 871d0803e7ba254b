* jesquad start-up: supply ramp from a zero state, range H, then range L
.include design/jesquad_ddta.spice
.include design/jesquad.spice

.param rng=1
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
bcm vcm 0 v = v(vdd)/2
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
brange range 0 v = {rng}*v(vdd)
rsrc vcm in 10k
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

.control
set wr_singlescale
set wr_vecnames
op
wrdata final_h.txt i(vdd) v(lp) v(bp) v(hp)
tran 20u 200m 0 100u uic
wrdata startup_h.txt i(vdd) v(lp) v(bp) v(hp)
alterparam rng=0
reset
op
wrdata final_l.txt i(vdd) v(lp) v(bp) v(hp)
tran 20u 200m 0 100u uic
wrdata startup_l.txt i(vdd) v(lp) v(bp) v(hp)
.endc
.end
