* jesquad junction: source-bulk junction share of each TA tail in range L
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=0
rsrc vcm in 10k

.control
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
