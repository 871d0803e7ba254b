* jesquad idd: supply current in range H, averaged over a settled transient
* The reference source draws from vdd too, so IREF is counted in the figure
.include design/jesquad_ddta.spice
.include design/jesquad.spice

.param rng=1
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
rsrc vcm in 10k
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

.control
tran 100u 40m
meas tran idd_avg avg i(vdd) from=20m to=40m
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
