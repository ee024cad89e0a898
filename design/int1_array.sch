v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=sump}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=sumn}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=stp}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=stn}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=sbp}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=sbn}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=gbp}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=gbn}
T {capacitor array as drawn: 9 x 10 with a ring of 32 dummies, 500 fF units (15.6 um), top plates on the ota side: cs1 4 pF and cf1 10 pF a side, twice the first cut for kT/C and the folded ota noise} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CD1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 0 330 0 1 {name=l12 lab=vss}
T {dummy} 20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CD2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 400 330 0 1 {name=l14 lab=vss}
T {dummy} 420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CD3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 330 0 1 {name=l16 lab=vss}
T {dummy} 820 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CD4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l18 lab=vss}
T {dummy} 1220 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CD5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l20 lab=vss}
T {dummy} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CD6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l22 lab=vss}
T {dummy} 2020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CD7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l24 lab=vss}
T {dummy} 2420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CD8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 270 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l26 lab=vss}
T {dummy} 2820 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=CD9 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 3200 330 0 1 {name=l28 lab=vss}
T {dummy} 3220 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 300 0 0 {name=CD10 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 3600 330 0 1 {name=l30 lab=vss}
T {dummy} 3620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CD11 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 0 630 0 1 {name=l32 lab=vss}
T {dummy} 20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CF1P1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l33 lab=sump}
C {devices/lab_pin.sym} 400 630 0 1 {name=l34 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CF1N1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l35 lab=sumn}
C {devices/lab_pin.sym} 800 630 0 1 {name=l36 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CF1P2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l37 lab=sump}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l38 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CF1N2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l39 lab=sumn}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l40 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CF1P3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l41 lab=sump}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l42 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CF1N3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l43 lab=sumn}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l44 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CF1P4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 1 {name=l45 lab=sump}
C {devices/lab_pin.sym} 2800 630 0 1 {name=l46 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=CF1N4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 570 0 1 {name=l47 lab=sumn}
C {devices/lab_pin.sym} 3200 630 0 1 {name=l48 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 600 0 0 {name=CD12 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 570 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 3600 630 0 1 {name=l50 lab=vss}
T {dummy} 3620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CD13 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 0 930 0 1 {name=l52 lab=vss}
T {dummy} 20 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CF1N5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=l53 lab=sumn}
C {devices/lab_pin.sym} 400 930 0 1 {name=l54 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CF1P5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=l55 lab=sump}
C {devices/lab_pin.sym} 800 930 0 1 {name=l56 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CS1P1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l57 lab=stp}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l58 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CS1N1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l59 lab=stn}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l60 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CS1N2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l61 lab=stn}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l62 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CS1P2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l63 lab=stp}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l64 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CF1P6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 870 0 1 {name=l65 lab=sump}
C {devices/lab_pin.sym} 2800 930 0 1 {name=l66 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 900 0 0 {name=CF1N6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 870 0 1 {name=l67 lab=sumn}
C {devices/lab_pin.sym} 3200 930 0 1 {name=l68 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 900 0 0 {name=CD14 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 870 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 3600 930 0 1 {name=l70 lab=vss}
T {dummy} 3620 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CD15 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l72 lab=vss}
T {dummy} 20 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CF1P7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l73 lab=sump}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l74 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CF1N7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l75 lab=sumn}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l76 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CS1N3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l77 lab=stn}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l78 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CS1P3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l79 lab=stp}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l80 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CS1P4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l81 lab=stp}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l82 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=CS1N4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l83 lab=stn}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l84 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1200 0 0 {name=CF1N8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1170 0 1 {name=l85 lab=sumn}
C {devices/lab_pin.sym} 2800 1230 0 1 {name=l86 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1200 0 0 {name=CF1P8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1170 0 1 {name=l87 lab=sump}
C {devices/lab_pin.sym} 3200 1230 0 1 {name=l88 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1200 0 0 {name=CD16 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1170 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 3600 1230 0 1 {name=l90 lab=vss}
T {dummy} 3620 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CGP model=cap_mim_m3_1 W=3.36 L=3.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l91 lab=stp}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l92 lab=gbp}
T {25 fF: g = cg/cf1 about 2.5e-3} 20 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CF1N9 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l93 lab=sumn}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l94 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CF1P9 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l95 lab=sump}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l96 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CF1N10 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l97 lab=sumn}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l98 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CF1P10 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l99 lab=sump}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=l100 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CF1P11 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l101 lab=sump}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l102 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1500 0 0 {name=CF1N11 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=l103 lab=sumn}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=l104 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1500 0 0 {name=CF1P12 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1470 0 1 {name=l105 lab=sump}
C {devices/lab_pin.sym} 2800 1530 0 1 {name=l106 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=CF1N12 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1470 0 1 {name=l107 lab=sumn}
C {devices/lab_pin.sym} 3200 1530 0 1 {name=l108 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1500 0 0 {name=CGN model=cap_mim_m3_1 W=3.36 L=3.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1470 0 1 {name=l109 lab=stn}
C {devices/lab_pin.sym} 3600 1530 0 1 {name=l110 lab=gbn}
T {25 fF: g = cg/cf1 about 2.5e-3} 3620 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CD17 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l112 lab=vss}
T {dummy} 20 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CF1P13 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l113 lab=sump}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l114 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=CF1N13 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l115 lab=sumn}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l116 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CS1N5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l117 lab=stn}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l118 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=CS1P5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l119 lab=stp}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l120 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=CS1P6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=l121 lab=stp}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=l122 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1800 0 0 {name=CS1N6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1770 0 1 {name=l123 lab=stn}
C {devices/lab_pin.sym} 2400 1830 0 1 {name=l124 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1800 0 0 {name=CF1N14 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1770 0 1 {name=l125 lab=sumn}
C {devices/lab_pin.sym} 2800 1830 0 1 {name=l126 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1800 0 0 {name=CF1P14 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1770 0 1 {name=l127 lab=sump}
C {devices/lab_pin.sym} 3200 1830 0 1 {name=l128 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1800 0 0 {name=CD18 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1770 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 3600 1830 0 1 {name=l130 lab=vss}
T {dummy} 3620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CD19 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l132 lab=vss}
T {dummy} 20 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=CF1N15 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2070 0 1 {name=l133 lab=sumn}
C {devices/lab_pin.sym} 400 2130 0 1 {name=l134 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CF1P15 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 1 {name=l135 lab=sump}
C {devices/lab_pin.sym} 800 2130 0 1 {name=l136 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CS1P7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l137 lab=stp}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l138 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2100 0 0 {name=CS1N7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2070 0 1 {name=l139 lab=stn}
C {devices/lab_pin.sym} 1600 2130 0 1 {name=l140 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2100 0 0 {name=CS1N8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2070 0 1 {name=l141 lab=stn}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=l142 lab=sbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2100 0 0 {name=CS1P8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2070 0 1 {name=l143 lab=stp}
C {devices/lab_pin.sym} 2400 2130 0 1 {name=l144 lab=sbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2100 0 0 {name=CF1P16 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2070 0 1 {name=l145 lab=sump}
C {devices/lab_pin.sym} 2800 2130 0 1 {name=l146 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2100 0 0 {name=CF1N16 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2070 0 1 {name=l147 lab=sumn}
C {devices/lab_pin.sym} 3200 2130 0 1 {name=l148 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2100 0 0 {name=CD20 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 2070 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 3600 2130 0 1 {name=l150 lab=vss}
T {dummy} 3620 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CD21 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l152 lab=vss}
T {dummy} 20 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CF1N17 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2370 0 1 {name=l153 lab=sumn}
C {devices/lab_pin.sym} 400 2430 0 1 {name=l154 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2400 0 0 {name=CF1P17 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l155 lab=sump}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l156 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CF1N18 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l157 lab=sumn}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l158 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=CF1P18 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l159 lab=sump}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l160 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2400 0 0 {name=CF1N19 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l161 lab=sumn}
C {devices/lab_pin.sym} 2000 2430 0 1 {name=l162 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=CF1P19 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2370 0 1 {name=l163 lab=sump}
C {devices/lab_pin.sym} 2400 2430 0 1 {name=l164 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2400 0 0 {name=CF1N20 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2370 0 1 {name=l165 lab=sumn}
C {devices/lab_pin.sym} 2800 2430 0 1 {name=l166 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2400 0 0 {name=CF1P20 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2370 0 1 {name=l167 lab=sump}
C {devices/lab_pin.sym} 3200 2430 0 1 {name=l168 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2400 0 0 {name=CD22 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 2370 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 3600 2430 0 1 {name=l170 lab=vss}
T {dummy} 3620 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CD23 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l172 lab=vss}
T {dummy} 20 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2700 0 0 {name=CD24 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2670 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 400 2730 0 1 {name=l174 lab=vss}
T {dummy} 420 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2700 0 0 {name=CD25 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2670 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 800 2730 0 1 {name=l176 lab=vss}
T {dummy} 820 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2700 0 0 {name=CD26 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2670 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1200 2730 0 1 {name=l178 lab=vss}
T {dummy} 1220 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2700 0 0 {name=CD27 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2670 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1600 2730 0 1 {name=l180 lab=vss}
T {dummy} 1620 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2700 0 0 {name=CD28 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2670 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 2000 2730 0 1 {name=l182 lab=vss}
T {dummy} 2020 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2700 0 0 {name=CD29 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2670 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2400 2730 0 1 {name=l184 lab=vss}
T {dummy} 2420 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2700 0 0 {name=CD30 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2670 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 2800 2730 0 1 {name=l186 lab=vss}
T {dummy} 2820 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2700 0 0 {name=CD31 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2670 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 3200 2730 0 1 {name=l188 lab=vss}
T {dummy} 3220 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2700 0 0 {name=CD32 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 2670 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 3600 2730 0 1 {name=l190 lab=vss}
T {dummy} 3620 2740 0 0 0.2 0.2 {}
