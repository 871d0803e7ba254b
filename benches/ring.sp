* jesquad ring: closed-loop damping from a current pulse into each DDA output, then a step on IN
.include design/jesquad_ddta.spice
.include design/jesquad.spice

* Pulses at 2, 5 and 8 ms, the step at 11 ms; post_ring.py reads the same times
.param rng=0 tstop=131m
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
vin src vcm dc 0 pwl(0 0 11m 0 11.01m 10m)
rsrc src in 10k
xdut vdd 0 vcm in iref range lp bp hp w3 w3 hp bp jesquad_loops
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

* KICKS: 10 nA for 5 us into W1 (HP), W2 (BP) and W3
i1 0 hp pwl(0 0 2m 0 2.001m 10n 2.005m 10n 2.006m 0)
i2 0 bp pwl(0 0 5m 0 5.001m 10n 5.005m 10n 5.006m 0)
i3 0 w3 pwl(0 0 8m 0 8.001m 10n 8.005m 10n 8.006m 0)

.control
set wr_singlescale
set wr_vecnames
tran 2u 131m 0 2u
wrdata ring_l.txt v(hp) v(bp) v(w3) v(lp)
alterparam rng=1
reset
tran 2u 41m 0 2u
wrdata ring_h.txt v(hp) v(bp) v(w3) v(lp)
.endc
.end
