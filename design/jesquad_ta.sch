v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -700 -280 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -700 -240 0 0 {name=p5 lab=O}
C {devices/iopin.sym} -700 -200 0 0 {name=p6 lab=ISET}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=408 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=ISET}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=INP}
T {bulk-driven input; own n-well; W is the least that keeps the tail VSD at 0.1 V at ss_cold, since the drain junctions leak in proportion at ff_hot} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.25 W=408 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=ISET}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=INN}
T {bulk-driven input; own n-well; matches M1} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l9 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {gate level: near 0 at ss_cold, lifts ISET at ff_hot} 1260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M12 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l13 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {gate level sink; same in both ranges} 1260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=4 W=5.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {diode bottom, four units 1.4/4: small gate area keeps the D pole above 100 fo} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M3C L=0.5 W=11.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 100 0 1 {name=l22 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l23 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 20 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {diode top, eight units 1.4/0.5: X3 equals X6} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M4 L=4 W=5.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 380 300 0 1 {name=l26 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {diode bottom; matches M3} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M4C L=0.5 W=11.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l29 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 380 100 0 1 {name=l30 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l31 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 420 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {diode top; matches M3C} 460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M9 L=4 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 180 300 0 1 {name=l34 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {cross bottom, one unit: alpha 0.25, so the D pole sits at 0.6 gm of the diode} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M9C L=0.5 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l37 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 100 0 1 {name=l38 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 130 0 0 {name=l39 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 220 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {cross top, two units} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M10 L=4 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 580 300 0 1 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {cross bottom; matches M9} 660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M10C L=0.5 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l45 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 580 100 0 1 {name=l46 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l47 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 620 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {cross top; matches M9C} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 500 0 0 {name=M6 L=4 W=4.2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 0 {name=l49 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} -320 500 0 1 {name=l50 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -280 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {output sink bottom, three units: diode less cross, for unit gain} -240 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 300 0 0 {name=M6C L=0.5 W=8.4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 0 {name=l53 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} -320 300 0 1 {name=l54 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -280 330 0 0 {name=l55 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} -280 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {output sink top, six units; sets Rout} -240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=M5 L=4 W=4.2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 780 500 0 1 {name=l58 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {copy to P; matches M6} 860 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M5C L=0.5 W=8.4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l61 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 780 300 0 1 {name=l62 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 330 0 0 {name=l63 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 820 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {copy top; matches M6C} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=M7L1 L=0.18 W=54 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l1001 sig_type=std_logic lab=Y7A}
C {devices/lab_pin.sym} 780 -450 0 1 {name=l1002 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l1003 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l1004 sig_type=std_logic lab=VDD}
T {P diode, 54/0.18 x 3 in series: 18/0.18 at 9 x the area; P above 0.1 V at ss_cold} 860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -450 0 0 {name=M7L2 L=0.18 W=54 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -420 0 0 {name=l1005 sig_type=std_logic lab=Y7B}
C {devices/lab_pin.sym} 930 -450 0 1 {name=l1006 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 970 -480 0 0 {name=l1007 sig_type=std_logic lab=Y7A}
C {devices/lab_pin.sym} 970 -450 0 0 {name=l1008 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -450 0 0 {name=M7L3 L=0.18 W=54 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l1009 sig_type=std_logic lab=Y7}
C {devices/lab_pin.sym} 1080 -450 0 1 {name=l1010 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l1011 sig_type=std_logic lab=Y7B}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l1012 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M7C L=0.18 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l69 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l70 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l71 sig_type=std_logic lab=Y7}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l72 sig_type=std_logic lab=Y7}
T {self-cascode top, own n-well at source; half width for the P pole; six fingers to fit the stack row} 860 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=M8L1 L=0.18 W=54 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -420 0 0 {name=l1013 sig_type=std_logic lab=Y8A}
C {devices/lab_pin.sym} -320 -450 0 1 {name=l1014 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -280 -480 0 0 {name=l1015 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -450 0 0 {name=l1016 sig_type=std_logic lab=VDD}
T {output source; matches M7} -240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -450 0 0 {name=M8L2 L=0.18 W=54 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -420 0 0 {name=l1017 sig_type=std_logic lab=Y8B}
C {devices/lab_pin.sym} -170 -450 0 1 {name=l1018 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -130 -480 0 0 {name=l1019 sig_type=std_logic lab=Y8A}
C {devices/lab_pin.sym} -130 -450 0 0 {name=l1020 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=M8L3 L=0.18 W=54 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l1021 sig_type=std_logic lab=Y8}
C {devices/lab_pin.sym} -20 -450 0 1 {name=l1022 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l1023 sig_type=std_logic lab=Y8B}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l1024 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M8C L=0.18 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l77 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} -320 -100 0 1 {name=l78 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l79 sig_type=std_logic lab=Y8}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l80 sig_type=std_logic lab=Y8}
T {self-cascode top; own n-well; sets Rout} -240 -90 0 0 0.2 0.2 {}
