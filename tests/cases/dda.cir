two-pole amplifier, 3000 at dc, poles at 0.1 Hz and 520 Hz
.option gmin=1e-15
vy y 0 dc 0 ac 1
e1 g 0 y 0 3000
r1 g p 1.59155Meg
c1 p 0 1u
ea pa 0 p 0 1
ra pa w 306.07
ca w 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1m 100k
let h = v(w)/v(y)
wrdata dda.txt h
.endc
.end
