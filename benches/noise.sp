* jesquad noise: LP output noise 0.1 Hz to 1 kHz, range H, from .noise
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=1
vin src vcm dc 0 ac 1
rsrc src in 10k

.control
set wr_singlescale
set wr_vecnames
op
noise v(lp) vin dec 20 0.1 1k 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > noise_parts.txt
.endc
.end
