three two-pole loops, poles at 1 Hz and 0.5, 1 and 3 kHz
.option gmin=1e-15
v1 in 0 dc 0 ac 1
e1 g 0 in 0 1000
r1 g p 159.155k
c1 p 0 1u
ea pa 0 p 0 1
ra pa o1 318.31
ca o1 0 1u
rb pa o2 159.155
cb o2 0 1u
rc pa o3 53.052
cc o3 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 5 0.1 10k
let t1 = v(o1)/v(in)
let t2 = v(o2)/v(in)
let t3 = v(o3)/v(in)
wrdata loop.txt t1 t2 t3
.endc
.end
