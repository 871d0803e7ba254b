* jesquad dc: bias levels in range H, and their move when gmin falls from 1e-15 to 1e-16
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
set wr_singlescale
set wr_vecnames
op
wrdata dc_gmin15.txt v(vdd) v(lp) v(bp) v(hp) v(xdut.w3) v(xdut.xfilter.bpc) v(iref) v(xdut.xfilter.iset1) v(xdut.xfilter.iset2) v(xdut.xfilter.ib1) v(xdut.xfilter.ib2) v(xdut.xfilter.ib3) v(xdut.xfilter.xddta1.xdda.bulk1) v(xdut.xfilter.xddta1.xdda.bulk2) v(xdut.xfilter.xddta2.xdda.bulk1) v(xdut.xfilter.xddta2.xdda.bulk2) v(xdut.xfilter.xddta3.xdda.bulk1) v(xdut.xfilter.xddta3.xdda.bulk2)
option gmin=1e-16
op
wrdata dc_gmin16.txt v(vdd) v(lp) v(bp) v(hp) v(xdut.w3) v(xdut.xfilter.bpc) v(iref) v(xdut.xfilter.iset1) v(xdut.xfilter.iset2) v(xdut.xfilter.ib1) v(xdut.xfilter.ib2) v(xdut.xfilter.ib3) v(xdut.xfilter.xddta1.xdda.bulk1) v(xdut.xfilter.xddta1.xdda.bulk2) v(xdut.xfilter.xddta2.xdda.bulk1) v(xdut.xfilter.xddta2.xdda.bulk2) v(xdut.xfilter.xddta3.xdda.bulk1) v(xdut.xfilter.xddta3.xdda.bulk2)
.endc
.end
