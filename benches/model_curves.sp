* jesquad model curves: TA1 and TA2 in both ranges, TA2's output compliance, and the summer DDA
.include design/jesquad_ddta.spice

.param rng=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
xbias vdd 0 iref range ib1 ib2 ib3 iset1 iset2 jesquad_bias

* IB LOADS: the DDA's input diode
xmb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TA1 AND TA2 from one differential input
vd inp vcm dc 0
vo1 o1 vcm 0
xta1 vdd 0 inp vcm o1 iset1 jesquad_ta
vo2 o2 vcm 0
xta2 vdd 0 inp vcm o2 iset2 jesquad_ta

* SUMMER: W3 = 2 VCM - Y2
vy2 y2 vcm dc 0
xddta3 vdd 0 vcm vcm y2 vcm w3 w3 vcm ib3 0 jesquad_ddta
cload3 w3 0 20f

.control
set wr_singlescale
set wr_vecnames
dc vd -0.2 0.2 0.04
let ta1 = i(vo1)
let ta2 = i(vo2)
wrdata model_ta_l.txt ta1 ta2
dc vy2 -0.26 0.26 0.026
wrdata model_dda.txt v(y2) v(w3)
alterparam rng=1
reset
dc vd -0.2 0.2 0.04
let ta1 = i(vo1)
let ta2 = i(vo2)
wrdata model_ta_h.txt ta1 ta2

* TA2 OUTPUT COMPLIANCE: steered by +-0.1 V each way, its output swept from rail to rail
alter vd dc = 0.1
dc vo2 -0.28 0.28 0.04
let source = i(vo2)
wrdata model_source.txt source
alter vd dc = -0.1
dc vo2 -0.28 0.28 0.04
let sink = -i(vo2)
wrdata model_sink.txt sink
.endc
.end
