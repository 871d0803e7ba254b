* jesquad dc: bias levels in range H and their move when gmin falls from 1e-15 to 1e-16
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
.endc
.end
