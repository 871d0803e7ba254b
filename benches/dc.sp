* jesquad dc: bias levels in range H, their move when gmin falls from 1e-15 to 1e-16,
* and the junction share of each TA tail in range L
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=1
rsrc vcm in 10k

.control
set wr_singlescale
set wr_vecnames
set nodes = ( v(vdd) v(lp) v(bp) v(hp) v(xdut.w3) v(xdut.xfilter.bpc) v(iref) v(xdut.xfilter.iset1) v(xdut.xfilter.iset2) v(xdut.xfilter.ib1) v(xdut.xfilter.ib2) v(xdut.xfilter.ib3) v(xdut.xfilter.xddta1.xdda.bulk1) v(xdut.xfilter.xddta1.xdda.bulk2) v(xdut.xfilter.xddta2.xdda.bulk1) v(xdut.xfilter.xddta2.xdda.bulk2) v(xdut.xfilter.xddta3.xdda.bulk1) v(xdut.xfilter.xddta3.xdda.bulk2) )
op
wrdata dc_gmin15.txt $nodes
option gmin=1e-16
op
wrdata dc_gmin16.txt $nodes
alterparam rng=0
reset
op
let share1 = 100*(abs(@m.xdut.xfilter.xddta1.xta.xm1.msky130_fd_pr__pfet_01v8[ibs])+abs(@m.xdut.xfilter.xddta1.xta.xm2.msky130_fd_pr__pfet_01v8[ibs]))
let tail1 = abs(@m.xdut.xfilter.xddta1.xta.xm1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xfilter.xddta1.xta.xm2.msky130_fd_pr__pfet_01v8[id])
let share2 = 100*(abs(@m.xdut.xfilter.xddta2.xta.xm1.msky130_fd_pr__pfet_01v8[ibs])+abs(@m.xdut.xfilter.xddta2.xta.xm2.msky130_fd_pr__pfet_01v8[ibs]))
let tail2 = abs(@m.xdut.xfilter.xddta2.xta.xm1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xfilter.xddta2.xta.xm2.msky130_fd_pr__pfet_01v8[id])
let iset1_junction_pct = share1/(tail1+share1/100)
let iset2_junction_pct = share2/(tail2+share2/100)
print iset1_junction_pct iset2_junction_pct
.endc
.end
