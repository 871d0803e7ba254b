* jesquad ac: LP, BP and HP responses in range L, then range H
.include design/jesquad_ddta.spice
.include design/jesquad.spice

.param rng=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
* PTAT reference with limited compliance
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
vin src vcm dc 0 ac 1
rsrc src in 10k
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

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
