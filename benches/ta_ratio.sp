* jesquad ta_ratio: each TA's transconductance on its tail from the bias tree, range L and range H
* Outputs held at mid-supply, so gm is the short-circuit transconductance; tails through ammeters
.include design/jesquad_ddta.spice

.param rng=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
xbias vdd 0 iref range ib1 ib2 ib3 iset1s iset2s jesquad_bias

* IB LOADS: the DDA's input diode
xmb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TA1 AND TA2
viset1 iset1s iset1 0
vinp1 inp1 vcm dc 0 ac 1
vo1 o1 vcm 0
xta1 vdd 0 inp1 vcm o1 iset1 jesquad_ta
viset2 iset2s iset2 0
vinp2 inp2 vcm dc 0 ac 1
vo2 o2 vcm 0
xta2 vdd 0 inp2 vcm o2 iset2 jesquad_ta

.control
op
let iset1_l = i(viset1)
let iset2_l = i(viset2)
let vsd1_l = v(vdd) - v(iset1)
ac lin 1 1 1
let gm1_l = abs(i(vo1))
let gm2_l = abs(i(vo2))
alterparam rng=1
reset
op
let iset1_h = i(viset1)
let iset2_h = i(viset2)
let vsd1_h = v(vdd) - v(iset1)
ac lin 1 1 1
let gm1_h = abs(i(vo1))
let gm2_h = abs(i(vo2))
let iset1_ratio = op2.iset1_h/op1.iset1_l
let iset2_ratio = op2.iset2_h/op1.iset2_l
let ta1_gm_ratio = ac2.gm1_h/ac1.gm1_l
let ta2_gm_ratio = ac2.gm2_h/ac1.gm2_l
let iset2_share_l = op1.iset2_l/op1.iset1_l
let iset2_share_h = op2.iset2_h/op2.iset1_h
let ta1_gm_h_ns = 1e9*ac2.gm1_h
let ta1_gm_l_ns = 1e9*ac1.gm1_l
let ta1_vsd_h_mv = 1e3*op2.vsd1_h
print iset1_ratio iset2_ratio ta1_gm_ratio ta2_gm_ratio iset2_share_l iset2_share_h ta1_gm_h_ns ta1_gm_l_ns ta1_vsd_h_mv
.endc
.end
