* jesquad ddta: transconductance of the second integrator's DDTA at fo, range L and range H
.include design/jesquad_ddta.spice

.param rng=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
xbias vdd 0 iref range ib1 ib2 ib3 iset1 iset2 jesquad_bias

* Y1 DRIVEN; Y2 TAKES THE OUTPUT'S DC LEVEL
* The DC loop closes through a corner far below 1 Hz and a resistor far above the output resistance, so that Y2 is quiet in the band.
* At 1e15 Ohm the operating point failed to converge with the drawn DDA at tt and ss_cold and fell back to a transient one that left Y2 near 0 V; 1e14 is still 4000 times the output resistance.
vin src vcm dc 0 ac 1
rsrc src y1 10k
rdc o y2 1e14
cdc y2 0 1
xdut vdd 0 vcm y1 y2 vcm w w o ib2 iset2 jesquad_ddta

* OUTPUT CURRENT INTO C2 AND THE NEXT DDA'S Y2
* At 1 mHz C2 takes under 0.3 % of the TA's output conductance, so v(o)/v(w) there is its DC gain with the load
vsense o oc dc 0
xc2 oc 0 sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5 MF=1
xnext vdd 0 vcm oc vcm wn wn ib3 jesquad_dda
cload w 0 0.5p

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 100k
let gm_ta = i(vsense)/v(w)
let gm_ddta = i(vsense)/v(y1)
wrdata ddta_l.txt gm_ta gm_ddta
ac lin 1 1m 1m
let ta_gain = v(o)/v(w)
wrdata ddta_dc_l.txt ta_gain
alterparam rng=1
reset
op
ac dec 20 1 100k
let gm_ta = i(vsense)/v(w)
let gm_ddta = i(vsense)/v(y1)
wrdata ddta_h.txt gm_ta gm_ddta
ac lin 1 1m 1m
let ta_gain = v(o)/v(w)
wrdata ddta_dc_h.txt ta_gain
.endc
.end
