* jesquad ring: closed-loop damping from a current pulse into each DDA output, then a step on IN
.include design/jesquad_ddta.spice
.include design/jesquad.spice

* Pulses at 2, 5 and 8 ms, or the step at 1 ms with no pulses; post_ring.py reads the same times
.param rng=0 kick=10n tstep=1
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
vin src vcm dc 0 pwl(0 0 {tstep} 0 {tstep+10u} 10m)
rsrc src in 10k
xdut vdd 0 vcm in iref range lp bp hp w3 w3 hp bp jesquad_loops
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

* KICKS: 5 us into W1 (HP), W2 (BP) and W3
i1 0 hp pwl(0 0 2m 0 2.001m {kick} 2.005m {kick} 2.006m 0)
i2 0 bp pwl(0 0 5m 0 5.001m {kick} 5.005m {kick} 5.006m 0)
i3 0 w3 pwl(0 0 8m 0 8.001m {kick} 8.005m {kick} 8.006m 0)

* The kicks need 2 us steps; the step's slow answer does not, so it runs apart
.control
set wr_singlescale
set wr_vecnames
tran 2u 11m 0 2u
wrdata ring_l.txt v(hp) v(bp) v(w3)
alterparam kick=0
alterparam tstep=1m
reset
tran 20u 101m 0 20u
wrdata step_l.txt v(lp)
alterparam rng=1
alterparam kick=10n
alterparam tstep=1
reset
tran 2u 11m 0 2u
wrdata ring_h.txt v(hp) v(bp) v(w3)
alterparam kick=0
alterparam tstep=1m
reset
tran 20u 31m 0 20u
wrdata step_h.txt v(lp)
.endc
.end
