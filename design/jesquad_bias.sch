v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=RANGE}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=IB3}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=ISET1}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=ISET2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN0 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IREF diode; L=16 for matching, pin 0.29 V at tt} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MN1 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=GATE_ISET}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {ISET tree feed, 1 IREF} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN2 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {IB tree feed, 1 IREF} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN3 L=16 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=WELL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {well sink, 2.5 IREF: junctions set body bias; W=20 holds the level with MPH's well added} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP0 L=0.875 W=5840 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l17 sig_type=std_logic lab=GATE_ISET}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=GATE_ISET}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l20 sig_type=std_logic lab=WELL}
T {ISET diode = 8 slices; VSG 0.45 V at ss_cold} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MS11 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l21 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 sig_type=std_logic lab=GATE_ISET}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l24 sig_type=std_logic lab=WELL}
T {slice on in L and H; WL=640 for 0.6% ratio sigma} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MS12 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l25 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l28 sig_type=std_logic lab=WELL}
T {on in H only; nf=4 keeps drain ends (leak) few} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MS13 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l29 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l32 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MS14 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l33 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l34 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l36 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MS15 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l37 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l38 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l40 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MS16 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l41 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l42 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l44 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MS17 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l45 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l46 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=l48 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MS18 L=0.875 W=730 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l49 sig_type=std_logic lab=ISET1}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l50 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l52 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MS21 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l53 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l54 sig_type=std_logic lab=GATE_ISET}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l56 sig_type=std_logic lab=WELL}
T {ISET2 slice, 0.79 of ISET1: Q trim; C2eff/(2 C1eff) is 1.05, the rest is DDA lag; Q_H 0.806 at ss with low R and C} 460 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MS22 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l57 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l58 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l60 sig_type=std_logic lab=WELL}
T {on in H only; nf=4 keeps drain ends (leak) few} 860 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MS23 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l61 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l62 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l64 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MS24 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l65 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l66 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 1620 -730 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l68 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MS25 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -670 0 0 {name=l69 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l70 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2020 -730 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l72 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MS26 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l73 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l74 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l76 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=MS27 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -670 0 0 {name=l77 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l78 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2820 -730 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -700 0 0 {name=l80 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=MS28 L=0.875 W=576 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -670 0 0 {name=l81 sig_type=std_logic lab=ISET2}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l82 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 3220 -730 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -700 0 0 {name=l84 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MB0 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l85 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l86 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 20 -1130 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1100 0 0 {name=l88 sig_type=std_logic lab=WELL}
T {IB diode, one IREF unit; L=0.35: DIBL vs area} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1100 0 0 {name=MB11 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l89 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l90 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l92 sig_type=std_logic lab=WELL}
T {IB = 2 units} 460 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1100 0 0 {name=MB12 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1070 0 0 {name=l93 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l94 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 820 -1130 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -1100 0 0 {name=l96 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1100 0 0 {name=MB21 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1070 0 0 {name=l97 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l98 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l100 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1100 0 0 {name=MB22 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1070 0 0 {name=l101 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l102 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 1620 -1130 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -1100 0 0 {name=l104 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1100 0 0 {name=MB31 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1070 0 0 {name=l105 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l106 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 2020 -1130 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -1100 0 0 {name=l108 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1100 0 0 {name=MB32 L=0.35 W=400 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1070 0 0 {name=l109 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l110 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 2420 -1130 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -1100 0 0 {name=l112 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1800 0 0 {name=MPH L=0.875 W=17520 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1770 0 0 {name=l201 sig_type=std_logic lab=SINK_HIGH}
C {devices/lab_pin.sym} -20 -1800 0 0 {name=l202 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 20 -1830 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1800 0 0 {name=l204 sig_type=std_logic lab=WELL}
T {idle slices' own diode while HELP closes MSH: three copies of MP0 for three IREF, so GATE_ISET never shares charge} 60 -1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MNH L=16 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l205 sig_type=std_logic lab=SINK_HIGH}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l206 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l207 sig_type=std_logic lab=SINK_SOURCE}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {three copies of MN1: GATE_HIGH slews at 3 IREF while HELP} 1560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1500 0 0 {name=MSH L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1530 0 0 {name=l209 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} -20 -1500 0 0 {name=l210 sig_type=std_logic lab=HELP}
C {devices/lab_pin.sym} 20 -1470 0 0 {name=l211 sig_type=std_logic lab=SINK_HIGH}
C {devices/lab_pin.sym} 20 -1500 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {makes MPH a diode on GATE_HIGH while HELP; open in steady state, so MNH leaves the ratio} 60 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1500 0 0 {name=MPU L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1470 0 0 {name=l213 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 380 -1500 0 0 {name=l214 sig_type=std_logic lab=RANGE_HIGH}
C {devices/lab_pin.sym} 420 -1530 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1500 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {final pull-up to VDD in L; L=1, since L=0.15 leaks 1 nA when off at ff_hot} 460 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1800 0 0 {name=MPN L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -1830 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -1800 0 0 {name=l218 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 420 -1770 0 0 {name=l219 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 420 -1800 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {fast pull-up in L: nA at ss_cold, where a pfet gives pA; VGS < -0.1 V in H} 460 -1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1500 0 0 {name=MI1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1470 0 0 {name=l121 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 780 -1500 0 0 {name=l122 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 820 -1530 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -1500 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {input inverter, gates only (1.8 V tolerant)} 860 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1300 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1330 0 0 {name=l125 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 780 -1300 0 0 {name=l126 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 820 -1270 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1500 0 0 {name=MI2P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1470 0 0 {name=l129 sig_type=std_logic lab=RANGE_HIGH}
C {devices/lab_pin.sym} 1180 -1500 0 0 {name=l130 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 1220 -1530 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -1500 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {VDD-level range} 1260 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1300 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1330 0 0 {name=l133 sig_type=std_logic lab=RANGE_HIGH}
C {devices/lab_pin.sym} 1180 -1300 0 0 {name=l134 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 1220 -1270 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -1300 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -2200 0 0 {name=MEN L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -2230 0 0 {name=l305 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -2200 0 0 {name=l306 sig_type=std_logic lab=GATE_IB}
C {devices/lab_pin.sym} 20 -2170 0 0 {name=l307 sig_type=std_logic lab=EN_RAMP}
C {devices/lab_pin.sym} 20 -2200 0 0 {name=l308 sig_type=std_logic lab=WELL}
T {join timer current, 1/50 of an IB unit} 60 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -2200 0 0 {name=CEN model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -2230 0 0 {name=l309 sig_type=std_logic lab=EN_RAMP}
C {devices/lab_pin.sym} 400 -2170 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {join timer: the ramp trips EN after GATE_HIGH has come within a few mV of GATE_ISET} 460 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -2200 0 0 {name=MENR L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -2230 0 0 {name=l311 sig_type=std_logic lab=EN_RAMP}
C {devices/lab_pin.sym} 780 -2200 0 0 {name=l312 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 820 -2170 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -2200 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {timer reset in L; L=2 keeps its leakage under the ramp current at ff_hot} 860 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -2200 0 0 {name=MEAP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2230 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -2200 0 0 {name=l316 sig_type=std_logic lab=EN_RAMP}
C {devices/lab_pin.sym} 1220 -2170 0 0 {name=l317 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -2200 0 0 {name=l318 sig_type=std_logic lab=VDD}
T {first inverter on the slow ramp; long devices limit its crowbar current} 1260 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -2000 0 0 {name=MEAN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2030 0 0 {name=l319 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 -2000 0 0 {name=l320 sig_type=std_logic lab=EN_RAMP}
C {devices/lab_pin.sym} 1220 -1970 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -2000 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {first inverter} 1260 -2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -2200 0 0 {name=MEBP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -2230 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -2200 0 0 {name=l324 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 -2170 0 0 {name=l325 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 -2200 0 0 {name=l326 sig_type=std_logic lab=VDD}
T {second inverter, crisp EN} 1660 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -2000 0 0 {name=MEBN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -2030 0 0 {name=l327 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1580 -2000 0 0 {name=l328 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 -1970 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -2000 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {second inverter} 1660 -2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -2200 0 0 {name=MHP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -2230 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -2200 0 0 {name=l332 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 2020 -2170 0 0 {name=l333 sig_type=std_logic lab=HELP_MID}
C {devices/lab_pin.sym} 2020 -2200 0 0 {name=l334 sig_type=std_logic lab=VDD}
T {HELP = NOR(RANGE_LOW, EN): H before the join} 2060 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -2000 0 0 {name=MHP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -2030 0 0 {name=l335 sig_type=std_logic lab=HELP_MID}
C {devices/lab_pin.sym} 1980 -2000 0 0 {name=l336 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 -1970 0 0 {name=l337 sig_type=std_logic lab=HELP}
C {devices/lab_pin.sym} 2020 -2000 0 0 {name=l338 sig_type=std_logic lab=VDD}
T {NOR series pfet} 2060 -2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -2200 0 0 {name=MHN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -2230 0 0 {name=l339 sig_type=std_logic lab=HELP}
C {devices/lab_pin.sym} 2380 -2200 0 0 {name=l340 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 2420 -2170 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -2200 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2460 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -2000 0 0 {name=MHN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -2030 0 0 {name=l343 sig_type=std_logic lab=HELP}
C {devices/lab_pin.sym} 2380 -2000 0 0 {name=l344 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2420 -1970 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -2000 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2460 -2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -2200 0 0 {name=MJN L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -2230 0 0 {name=l347 sig_type=std_logic lab=GATE_HIGH}
C {devices/lab_pin.sym} 2780 -2200 0 0 {name=l348 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2820 -2170 0 0 {name=l349 sig_type=std_logic lab=GATE_ISET}
C {devices/lab_pin.sym} 2820 -2200 0 0 {name=l350 sig_type=std_logic lab=VSS}
T {joins the idle gates to GATE_ISET in steady H: one diode, one feed in both ranges; 10 sq give several uS, 10 times the diode} 2860 -2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MHS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l401 sig_type=std_logic lab=SINK_SOURCE}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l402 sig_type=std_logic lab=HELP}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l404 sig_type=std_logic lab=VSS}
T {MNH's source switch: no sink outside HELP, so MPH lifts SINK_HIGH to VDD and MSH stays off} 1560 580 0 0 0.2 0.2 {}
