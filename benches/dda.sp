* jesquad dda: open-loop gain and phase margin of one DDA, its TA and the next DDA as load
.include design/jesquad_ddta.spice

.param voff=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
xbias vdd 0 iref vdd ib1 ib2 ib3 iset1 iset2 jesquad_bias
vy1 y1 vcm dc {voff} ac 0
* follower loop opened by a series source: fb = w + vinj
xdut vdd 0 vcm y1 vcm vcm fb w o ib1 iset1 jesquad_ddta
vinj fb w dc 0 ac 1
co o 0 6p
* next stage: another DDA's Y input and the output load
xnext vdd 0 w vcm vcm wn wn ib2 jesquad_dda
cload w 0 0.5p
xspare vdd 0 vcm vcm vcm vcm w3 w3 vcm ib3 0 jesquad_ddta

.control
set wr_singlescale
set wr_vecnames
op
let vdd_v = v(vdd)
let bulk1_v = v(xdut.xdda.bulk1)
let bulk2_v = v(xdut.xdda.bulk2)
wrdata dda_op.txt vdd_v bulk1_v bulk2_v

* LOOP GAIN AND BULK TRANSFER
ac dec 10 1u 10meg
let h = -v(w)/v(fb)
let bulk = v(xdut.xdda.bulk2)/v(fb)
let beta = mag(bulk)
meas ac beta_dc find beta at=1u
meas ac beta_inband find beta at=100
wrdata dda.txt h bulk

* PPF FACTORS
* Node voltages at 10 Hz under two independent excitations (FB, then Y1) give each PPF pair's
* node equations; post_dda.py solves them. Named nets only, so that the extracted core reads alike.
ac lin 1 10 10
let a = v(xdut.xdda.a)
let b = v(xdut.xdda.b)
let c = v(xdut.xdda.c)
let d = v(xdut.xdda.d)
let bulk1 = v(xdut.xdda.bulk1)
let bulk2 = v(xdut.xdda.bulk2)
wrdata ppf_fb.txt a b c d bulk1 bulk2
alter @vinj[acmag] = 0
alter @vy1[acmag] = 1
ac lin 1 10 10
let a = v(xdut.xdda.a)
let b = v(xdut.xdda.b)
let c = v(xdut.xdda.c)
let d = v(xdut.xdda.d)
let bulk1 = v(xdut.xdda.bulk1)
let bulk2 = v(xdut.xdda.bulk2)
wrdata ppf_y1.txt a b c d bulk1 bulk2
alter @vy1[acmag] = 0
alter @vinj[acmag] = 1

* GAIN AT INPUT OFFSETS
alterparam voff=0.1
reset
op
ac dec 10 1u 1m
let gp = db(-v(w)/v(fb))
meas ac gain_p100_db find gp at=1u
alterparam voff=0.06
reset
op
ac dec 10 1u 1m
let gp = db(-v(w)/v(fb))
meas ac gain_p60_db find gp at=1u
alterparam voff=-0.06
reset
op
ac dec 10 1u 1m
let gm = db(-v(w)/v(fb))
meas ac gain_m60_db find gm at=1u
alterparam voff=-0.1
reset
op
ac dec 10 1u 1m
let gm = db(-v(w)/v(fb))
meas ac gain_m100_db find gm at=1u
.endc
.end
