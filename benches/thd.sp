* jesquad thd: LP distortion for 80 mVpp at 5 Hz about mid-supply, range L
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=0
vin src vcm dc 0 sin(0 40m 5)
rsrc src in 10k

.control
set wr_singlescale
set wr_vecnames
tran 100u 1.2 0 100u
linearize v(lp)
wrdata thd.txt v(lp)
.endc
.end
