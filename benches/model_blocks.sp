* jesquad model blocks: the filter's DDAs, TAs and integrating nodes, those nodes held by sources
.include design/jesquad_ddta.spice

.param rng=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
xbias vdd 0 iref range ib1 ib2 ib3 iset1 iset2 jesquad_bias

* SUMMER, INTEGRATORS: the connection of jesquad_loops
xddta3 vdd 0 vcm vcm lp vcm w3 w3 vcm ib3 0 jesquad_ddta
xddta1 vdd 0 vcm w3 bp in hp hp bpc ib1 iset1 jesquad_ddta
xc1 bpc 0 sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8 MF=1
xddta2 vdd 0 vcm bpc vcm vcm bp bp lp ib2 iset2 jesquad_ddta
xc2 lp 0 sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5 MF=1

* WIRE AND OUTPUT LOADS as in the filter and its fixture
cwire_bpc bpc 0 30f
cwire_lp lp 0 30f
cwire_w3 w3 0 20f
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

* INPUT through the bench's source impedance
vin src vcm dc 0
rsrc src in 10k

* OPEN-LOOP DDA with its own bias, the next stage as load: fb = w + vinj, excited in every run
brefo vdd irefo i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(irefo))/0.05))
xbiaso vdd 0 irefo range ib1o ib2o ib3o iset1o iset2o jesquad_bias
xddtao vdd 0 vcm vcm vcm vcm fbo wo oo ib1o iset1o jesquad_ddta
vinj fbo wo dc 0 ac 1
coo oo 0 6p
xnexto vdd 0 wo vcm vcm wno wno ib2o jesquad_dda
cloado wo 0 0.5p
xspareo vdd 0 vcm vcm vcm vcm w3o w3o vcm ib3o 0 jesquad_ddta

* HELD NODES, EXCITED IN TURN: a sense current is what the TA sources less what its node's loads take.
* With the C1 node excited, DDA2 moves BP and TA2, and DDA1 moves HP and TA1; with LP excited, DDA3
* moves W3 and DDA1 moves HP, while TA2's input BP stays still.
vbpc bpcs vcm dc 0 ac 1
vsense1 bpc bpcs dc 0
vlp lps vcm dc 0 ac 0
vsense2 lp lps dc 0

.control
set wr_singlescale
set wr_vecnames

* RANGE L: the C1 node excited, then LP
ac dec 20 0.1 10k
let loop = -v(wo)/v(fbo)
wrdata model_bpc_l.txt v(bp) v(hp) i(vsense1) i(vsense2) loop
alter @vbpc[acmag] = 0
alter @vlp[acmag] = 1
ac dec 20 0.1 10k
wrdata model_lp_l.txt v(w3) v(hp) i(vsense1) i(vsense2)

* RANGE H
alterparam rng=1
reset
ac dec 20 0.1 10k
let loop = -v(wo)/v(fbo)
wrdata model_bpc_h.txt v(bp) v(hp) i(vsense1) i(vsense2) loop
alter @vbpc[acmag] = 0
alter @vlp[acmag] = 1
ac dec 20 0.1 10k
wrdata model_lp_h.txt v(w3) v(hp) i(vsense1) i(vsense2)
.endc
.end
