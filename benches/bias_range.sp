* jesquad bias_range: the bias tree alone through a range change, L to H at 1 ms and H to L at 41 ms
* RANGE moves in 10 us; both tails feed their TAs, with the pins held at mid-supply
.include design/jesquad_ddta.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 pwl(0 0 1m 0 1.01m {vdd} 41m {vdd} 41.01m 0)
xbias vdd 0 iref range ib1 ib2 ib3 iset1s iset2s jesquad_bias

* IB LOADS: the DDA's input diode
xmb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt l=16 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL LOADS
viset1 iset1s iset1 0
xta1 vdd 0 vcm vcm vcm iset1 jesquad_ta
viset2 iset2s iset2 0
xta2 vdd 0 vcm vcm vcm iset2 jesquad_ta

.control
set wr_singlescale
set wr_vecnames
save i(viset1) i(viset2) v(range)
option method=gear
tran 20u 81m
let iset1 = i(viset1)
let iset2 = i(viset2)
wrdata bias_range.txt iset1 iset2 v(range)
.endc
.end
