* jesquad noise: LP output noise 0.1 Hz to 1 kHz, range H, from .noise
.include design/jesquad_ddta.spice
.include design/jesquad.spice

.param rng=1
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
vin src vcm dc 0 ac 1
rsrc src in 10k
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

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
