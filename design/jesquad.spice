* jesquad: second-order gm-C filter, LP, BP and HP from one input
* DDTA3 sums, DDTA1 and DDTA2 integrate on C1 and C2; LP is the C2 node, BP and HP are W outputs

.subckt jesquad VDD VSS VCM IN IREF RANGE LP BP HP
xfilter VDD VSS VCM IN IREF RANGE LP BP HP W3 W3 HP BP jesquad_loops
.ends jesquad

* The three DDA feedback inputs are ports here, so that a testbench can open each loop.
.subckt jesquad_loops VDD VSS VCM IN IREF RANGE LP BP HP W3 FB3 FB1 FB2
xbias VDD VSS IREF RANGE IB1 IB2 IB3 ISET1 ISET2 jesquad_bias

* SUMMER: W3 = 2 VCM - LP, its TA held off
xddta3 VDD VSS VCM VCM LP VCM FB3 W3 VCM IB3 VSS jesquad_ddta

* FIRST INTEGRATOR: HP = W3 - BP + IN on C1 (node BPC)
xddta1 VDD VSS VCM W3 BP IN FB1 HP BPC IB1 ISET1 jesquad_ddta
xc1 BPC VSS sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8 MF=1

* SECOND INTEGRATOR: BP follows BPC, LP on C2
xddta2 VDD VSS VCM BPC VCM VCM FB2 BP LP IB2 ISET2 jesquad_ddta
xc2 LP VSS sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5 MF=1

* ESTIMATED WIRE LOADS, removed once the drawn core is extracted
cwire_bpc BPC VSS 30f
cwire_lp LP VSS 30f
cwire_w3 W3 VSS 20f
.ends jesquad_loops
