* jesquad thd: LP distortion for 80 mVpp at 5 Hz about mid-supply, range L
.include design/jesquad_ddta.spice
.include design/jesquad.spice

.param rng=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
vin src vcm dc 0 sin(0 40m 5)
rsrc src in 10k
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

.control
set wr_singlescale
set wr_vecnames
tran 100u 1.2 0 100u
linearize v(lp)
wrdata thd.txt v(lp)
.endc
.end
