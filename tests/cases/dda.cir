two-pole amplifier, 3000 at dc, poles at 0.1 Hz and 520 Hz; bulk step from 0.74 to 0.37, pole 1 kHz, zero 2 kHz
.option gmin=1e-15
vy y 0 dc 0 ac 1
e1 g 0 y 0 3000
r1 g p 1.59155Meg
c1 p 0 1u
ea pa 0 p 0 1
ra pa w 306.07
ca w 0 1u
eb yb 0 y 0 0.74
rb1 yb bulk 79.577
rb2 bulk bz 79.577
cb bz 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1m 10meg
let h = v(w)/v(y)
let bulk = v(bulk)/v(y)
wrdata dda.txt h bulk
.endc
.end
