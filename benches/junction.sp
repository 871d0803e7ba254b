* jesquad junction: junction share of each TA tail in range L
* Terminal currents only, so that the figure holds on the extracted TA: the share is the current out
* of each pair's bulk pins over the current into its tail (drain-bulk junctions and well leakage count too)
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

* TA1 AND TA2: pins held at mid-supply, tails through ammeters
viset1 iset1s iset1 0
vinp1 inp1 vcm 0
vinn1 inn1 vcm 0
vo1 o1 vcm 0
xta1 vdd 0 inp1 inn1 o1 iset1 jesquad_ta
viset2 iset2s iset2 0
vinp2 inp2 vcm 0
vinn2 inn2 vcm 0
vo2 o2 vcm 0
xta2 vdd 0 inp2 inn2 o2 iset2 jesquad_ta

.control
op
let iset1_junction_pct = 100*(abs(i(vinp1))+abs(i(vinn1)))/abs(i(viset1))
let iset2_junction_pct = 100*(abs(i(vinp2))+abs(i(vinn2)))/abs(i(viset2))
print iset1_junction_pct iset2_junction_pct
.endc
.end
