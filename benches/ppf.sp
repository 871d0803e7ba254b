* jesquad ppf: feedback factors of the DDA's two PPF loads, from the devices' gm at the operating point
.include design/jesquad_ddta.spice

.param voff=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
xbias vdd 0 iref vdd ib1 ib2 ib3 iset1 iset2 jesquad_bias
vy1 y1 vcm {voff}
* follower loop opened by a series source: fb = w + vinj
xdut vdd 0 vcm y1 vcm vcm fb w o ib1 iset1 jesquad_ddta
vinj fb w dc 0 ac 1
co o 0 6p
* next stage: another DDA's Y input and the output load
xnext vdd 0 w vcm vcm wn wn ib2 jesquad_dda
cload w 0 0.5p
xspare vdd 0 vcm vcm vcm vcm w3 w3 vcm ib3 0 jesquad_ddta

.control
op
let m1 = @m.xdut.xdda.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xdda.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]
let m2 = @m.xdut.xdda.xm7.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xdda.xm1.msky130_fd_pr__pfet_01v8[gm]
print m1 m2
.endc
.end
