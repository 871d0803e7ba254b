wrdata header layouts: expressions, long names, real and complex vectors
.option gmin=1e-15
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 1 1 100
let a_rather_long_vector_name = v(out)*1e-120
wrdata layout_ac.txt v(out) * 2 a_rather_long_vector_name mag(v(out)) v(out)
wrdata layout_long.txt (v(out) + v(in) * 2)
set numdgt=15
wrdata layout_digits.txt v(out)
.endc
.end
