* jesquad mode change: the range controller in Icarus drives RANGE through a 1.8 V buffer, sine on IN
.include design/jesquad_ddta.spice
.include design/jesquad.spice

* SEQUENCE: start-up in L from zero, request H at treq_h, L again at treq_l, stop at 420 ms
* post_mode.py takes fin and ain as its arguments; each segment ends in one steady period
.param trst=2m treq_h=150m treq_l=250m
.param fin=20 ain=40m

* FILTER FROM A ZERO STATE, sine about mid-supply through 10 k
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
bcm vcm 0 v = v(vdd)/2
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
bsrc src 0 v = v(vcm) + {ain}*sin(2*pi*{fin}*time)
rsrc src in 10k
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p

* 1.8 V DOMAIN: 32.768 kHz clock, reset and request
* The clock stays digital: an analog clock costs the extracted filter four timepoints a period.
vdd18 vdd18 0 1.8
vclock_rate clock_rate 0 0
aclock clock_rate clock osc32k
.model osc32k d_osc cntl_array=[-1 1] freq_array=[32768 32768] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+1u} 1.8)
vreq range_req 0 pwl(0 0 {treq_h} 0 {treq_h+1u} 1.8 {treq_l} 1.8 {treq_l+1u} 0)
ain [rst_n range_req] [rst_n_d range_req_d] in18
.model in18 adc_bridge in_low=0.6 in_high=1.2

* CONTROLLER
actl [clock rst_n_d range_req_d] [range_d ready_d] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/jesquad_ctl_cosim.vvp"]
aout [range_d ready_d] [range_cell ready] out18
.model out18 dac_bridge out_low=0 out_high=1.8 t_rise=2n t_fall=2n

* PIN DRIVER: two 1.8 V inverters and the wire to RANGE
xdrv1p range_b range_cell vdd18 vdd18 sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1n range_b range_cell 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv2p range range_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2n range range_b 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_range range 0 50f

* Trapezoidal integration rings on the high-impedance nodes after each edge; gear does not.
.option method=gear

* ISET1 AND ISET2: the bias slices' drain currents (the bias is a schematic leaf)
.control
set wr_singlescale
set wr_vecnames
save v(lp) v(range) v(ready) v(vdd)
+ @m.xdut.xfilter.xbias.xms11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms12.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms14.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms16.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms18.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms21.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms22.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms23.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms24.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms25.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms26.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfilter.xbias.xms27.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfilter.xbias.xms28.msky130_fd_pr__pfet_01v8[id]
tran 50u 420m 0 50u uic
let iset1 = @m.xdut.xfilter.xbias.xms11.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms12.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms13.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms14.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms15.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms16.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms17.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms18.msky130_fd_pr__pfet_01v8[id]
let iset2 = @m.xdut.xfilter.xbias.xms21.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms22.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms23.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms24.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms25.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms26.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms27.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xfilter.xbias.xms28.msky130_fd_pr__pfet_01v8[id]
wrdata mode.txt v(lp) v(range) v(ready) iset1 iset2
.endc
.end
