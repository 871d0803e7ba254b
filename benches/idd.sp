* jesquad idd: supply current in range H, averaged over a settled transient
* The reference source draws from vdd too, so IREF is counted in the figure
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=1
rsrc vcm in 10k

.control
tran 100u 40m
meas tran idd_avg avg i(vdd) from=20m to=40m
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
