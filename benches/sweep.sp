* jesquad sweep: fo and Q against the reference current and temperature, both ranges
.include design/jesquad_ddta.spice
.include design/jesquad.spice
.include benches/fixture.spice

.param rng=0
.param iscale=1
vin src vcm dc 0 ac 1
rsrc src in 10k
bscale iref 0 i = -{iref0*(iscale-1)}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1
  alterparam rng=$code
  foreach factor 0.5 1 2
    alterparam iscale=$factor
    reset
    op
    ac dec 20 0.5 20k
    wrdata sweep_r{$code}_i{$factor}_t.txt v(lp)
  end
  alterparam iscale=1
  foreach celsius 0 70
    reset
    option temp=$celsius
    op
    ac dec 20 0.5 20k
    wrdata sweep_r{$code}_i1_t{$celsius}.txt v(lp)
  end
  reset
end
.endc
.end
