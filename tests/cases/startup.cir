supply ramp into a load and three rc dividers
.option gmin=1e-15
vdd vdd 0 dc 0.6 pwl(0 0 1m 0.6)
rload vdd 0 600k
r1 vdd lp 1Meg
r1b lp 0 1Meg
c1 lp 0 5n
r2 vdd bp 1Meg
r2b bp 0 1Meg
c2 bp 0 10n
r3 vdd hp 1Meg
r3b hp 0 1Meg
c3 hp 0 20n
.control
set wr_singlescale
set wr_vecnames
op
wrdata final.txt i(vdd) v(lp) v(bp) v(hp)
tran 2m 50m 0 2m uic
wrdata startup.txt i(vdd) v(lp) v(bp) v(hp)
.endc
.end
