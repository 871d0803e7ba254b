v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=Y1}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=Y2}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=Y3}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=FB}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=W}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MB L=16 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, half width} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=M3 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sink, 2 x IB; 256 um2 for flicker} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M4 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sink, 2 x IB; 256 um2 for flicker} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M1 L=0.18 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=BULK1}
T {MI-MOST, own well; L=0.18: current at ss_cold, VSG 0.16 V at ff_hot} 920 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M2 L=0.18 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=BULK2}
T {MI-MOST, own well} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M7 L=0.18 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=BULK1}
T {PPF2 cross on the input bulk: m2 set by fingers, not body bias} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M8 L=0.18 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=BULK2}
T {PPF2 cross on the input bulk} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=CB1Y1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l29 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 460 230 0 0 {name=l30 sig_type=std_logic lab=BULK1}
T {CB 1 pF} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MN1Y1 L=13.3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l31 sig_type=std_logic lab=P1Y1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l32 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {pull-up reference, 2 x the old W/L against shot noise; 4 x put a pole in the loop} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MD1Y1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l35 sig_type=std_logic lab=P1Y1}
C {devices/lab_pin.sym} 960 200 0 0 {name=l36 sig_type=std_logic lab=P1Y1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {mirror diode; 3 um keeps VSD above 4 UT at ff_hot 0.55 V} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MU1Y1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l39 sig_type=std_logic lab=BULK1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=P1Y1}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {pull-up into bulk; matches MD} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MF1Y1 L=0.16 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l44 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 sig_type=std_logic lab=BULK1}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {pull-down follower; L=0.16: its slope matches MN (L=0.15: 18/V against 29/V at ff 0 C); 48 um for the current} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CB1Y3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l47 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 200 430 0 0 {name=l48 sig_type=std_logic lab=BULK1}
T {CB 1 pF} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 400 0 0 {name=MN1Y3 L=13.3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 1 {name=l49 sig_type=std_logic lab=P1Y3}
C {devices/lab_pin.sym} 440 400 0 0 {name=l50 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 480 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {pull-up reference, 2 x the old W/L against shot noise; 4 x put a pole in the loop} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MD1Y3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l53 sig_type=std_logic lab=P1Y3}
C {devices/lab_pin.sym} 700 400 0 0 {name=l54 sig_type=std_logic lab=P1Y3}
C {devices/lab_pin.sym} 740 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {mirror diode; 3 um keeps VSD above 4 UT at ff_hot 0.55 V} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MU1Y3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l57 sig_type=std_logic lab=BULK1}
C {devices/lab_pin.sym} 960 400 0 0 {name=l58 sig_type=std_logic lab=P1Y3}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {pull-up into bulk; matches MD} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MF1Y3 L=0.16 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l62 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l63 sig_type=std_logic lab=BULK1}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {pull-down follower; L=0.16: its slope matches MN (L=0.15: 18/V against 29/V at ff 0 C); 48 um for the current} 1180 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=CW1 m=1 value=0.4p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l65 sig_type=std_logic lab=BULK1}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {n-well load, old 0.15p scaled by width, estimate} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CB2Y2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l67 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 200 630 0 0 {name=l68 sig_type=std_logic lab=BULK2}
T {CB 1 pF} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 600 0 0 {name=MN2Y2 L=13.3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 1 {name=l69 sig_type=std_logic lab=P2Y2}
C {devices/lab_pin.sym} 440 600 0 0 {name=l70 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 480 630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {pull-up reference, 2 x the old W/L against shot noise; 4 x put a pole in the loop} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MD2Y2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l73 sig_type=std_logic lab=P2Y2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l74 sig_type=std_logic lab=P2Y2}
C {devices/lab_pin.sym} 740 570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {mirror diode; 3 um keeps VSD above 4 UT at ff_hot 0.55 V} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=MU2Y2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l77 sig_type=std_logic lab=BULK2}
C {devices/lab_pin.sym} 960 600 0 0 {name=l78 sig_type=std_logic lab=P2Y2}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {pull-up into bulk; matches MD} 920 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MF2Y2 L=0.16 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l82 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l83 sig_type=std_logic lab=BULK2}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {pull-down follower; L=0.16: its slope matches MN (L=0.15: 18/V against 29/V at ff 0 C); 48 um for the current} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CB2FB model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l85 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l86 sig_type=std_logic lab=BULK2}
T {CB 1 pF} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MN2FB L=13.3 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l87 sig_type=std_logic lab=P2FB}
C {devices/lab_pin.sym} 180 800 0 0 {name=l88 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {pull-up reference, 2 x the old W/L against shot noise; 4 x put a pole in the loop} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MD2FB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 830 0 1 {name=l91 sig_type=std_logic lab=P2FB}
C {devices/lab_pin.sym} 440 800 0 0 {name=l92 sig_type=std_logic lab=P2FB}
C {devices/lab_pin.sym} 480 770 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 800 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {mirror diode; 3 um keeps VSD above 4 UT at ff_hot 0.55 V} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MU2FB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 1 {name=l95 sig_type=std_logic lab=BULK2}
C {devices/lab_pin.sym} 700 800 0 0 {name=l96 sig_type=std_logic lab=P2FB}
C {devices/lab_pin.sym} 740 770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 800 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {pull-up into bulk; matches MD} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=MF2FB L=0.16 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 800 0 0 {name=l100 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l101 sig_type=std_logic lab=BULK2}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {pull-down follower; L=0.16: its slope matches MN (L=0.15: 18/V against 29/V at ff 0 C); 48 um for the current} 920 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 800 0 0 {name=CW2 m=1 value=0.4p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l103 sig_type=std_logic lab=BULK2}
C {devices/lab_pin.sym} 1240 830 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {n-well load, old 0.15p scaled by width, estimate} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M11 L=0.18 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l105 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l106 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {copies M1; same L as M1} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M12 L=0.18 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l109 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l110 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 970 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {copies M2 current} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1000 0 0 {name=M5 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 1 {name=l113 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l114 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {PPF1 diode, 9 um2 for flicker} 400 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=M6 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l117 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l118 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {PPF1 diode} 660 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1000 0 0 {name=M9 L=3 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l121 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l122 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {PPF1 cross, m1 0.42-0.63} 920 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1000 0 0 {name=M10 L=3 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l125 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l126 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {PPF1 cross, m1 0.42-0.63} 1180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=M15 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l129 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l130 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=M16 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l133 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l134 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=M17A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l137 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l138 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {self-cascode diode} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M17B L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l141 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l142 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l143 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=M18A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l145 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l146 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {self-cascode for rout at X} 920 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=M18B L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l149 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l150 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l151 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=M22 L=16 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l153 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l154 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {4 x IB for output bias} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M21A L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l157 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l158 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {self-cascode diode} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=M21B L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l161 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l162 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 480 1370 0 1 {name=l163 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M20A L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l165 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l166 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {20 x IB output source: second pole above the loop crossing} 660 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1400 0 0 {name=M20B L=0.15 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1430 0 1 {name=l169 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l170 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1000 1370 0 1 {name=l171 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1000 1400 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1400 0 0 {name=M19 L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l173 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l174 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {output driver, 20 x IB; L=4 for gain at ff_hot} 1180 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l177 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l178 sig_type=std_logic lab=X}
T {Miller 1.8 pF} 1440 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1600 0 0 {name=CWX m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l179 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {wire load, estimate} 140 1645 0 0 0.2 0.2 {}
T {jesquad DDA: bulk-driven MI-MOST pair with two PPF loads, Miller output stage} 0 -300 0 0 0.3 0.3 {}
