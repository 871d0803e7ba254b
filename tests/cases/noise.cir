series rlc low-pass, resistor noise
.option gmin=1e-15
v1 in 0 dc 0 ac 1
r1 in a 5627.031
l1 a b 15.8314349
c1 b 0 1u
elp lp 0 b 0 1
.control
set wr_singlescale
set wr_vecnames
noise v(lp) v1 dec 10 0.1 1k
print onoise_total
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
