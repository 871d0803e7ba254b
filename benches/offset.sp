* jesquad offset: LP against mid-supply with IN at mid-supply, range H, untrimmed
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=1
rsrc vcm in 10k

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
print lp_offset_mv
.endc
.end
