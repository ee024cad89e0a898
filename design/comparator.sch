v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -160 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=s}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {tail, strong for 1 mV in < 5 ns} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 0 {name=M1 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=xl}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
T {pair sigma about 3 mV, lvt for 0.9 V cm} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M2 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=xr}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {matches M1} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 lab=ol}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 lab=or}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 lab=xl}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
T {latch n, gain over pair offset} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 lab=or}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 lab=ol}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 lab=xr}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 lab=vss}
T {matches M3} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=or}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l23 lab=ol}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=vdd}
T {latch p} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=ol}
C {devices/lab_pin.sym} 220 290 0 1 {name=l27 lab=or}
C {devices/lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
T {matches M5} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 600 260 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 640 290 0 1 {name=l31 lab=ol}
C {devices/lab_pin.sym} 640 260 0 1 {name=l32 lab=vdd}
T {reset, both outputs high} 680 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l35 lab=or}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l36 lab=vdd}
T {reset} 1100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l39 lab=xl}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l40 lab=vdd}
T {reset pair drains, no memory} 1520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l43 lab=xr}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l44 lab=vdd}
T {reset} 1940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 260 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l45 lab=q}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l47 lab=n1}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l48 lab=vss}
T {nand rs latch, holds in reset} 2360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=ol}
C {devices/lab_pin.sym} 220 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l52 lab=vss}
T {ol at the bottom: its load does not depend on q} 260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 520 0 0 {name=l54 lab=ol}
C {devices/lab_pin.sym} 640 550 0 1 {name=l55 lab=q}
C {devices/lab_pin.sym} 640 520 0 1 {name=l56 lab=vdd}
T {sets q when ol falls} 680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l59 lab=q}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l61 lab=qb}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l63 lab=n2}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l64 lab=vss}
T {same as M11-M14} 1520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l65 lab=n2}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l66 lab=or}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 520 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l70 lab=or}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l71 lab=qb}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 780 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 220 810 0 1 {name=l75 lab=qb}
C {devices/lab_pin.sym} 220 780 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 780 0 0 {name=M19 L=0.5 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 1 {name=l77 lab=xr}
C {devices/lab_pin.sym} 600 780 0 0 {name=l78 lab=inp}
C {devices/lab_pin.sym} 640 810 0 1 {name=l79 lab=xr}
C {devices/lab_pin.sym} 640 780 0 1 {name=l80 lab=vss}
T {neutralises M2 drain kick on inp} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 780 0 0 {name=M20 L=0.5 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l81 lab=xl}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l82 lab=inn}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l83 lab=xl}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l84 lab=vss}
T {neutralises M1 drain kick on inn} 1100 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -500 0 0 {name=cw_ol m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l85 lab=ol}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l86 lab=vss}
T {2 fF wire} 220 -570 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -500 0 0 {name=cw_or m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l87 lab=or}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l88 lab=vss}
T {2 fF wire} 420 -570 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -500 0 0 {name=cw_q m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l90 lab=vss}
T {5 fF wire} 620 -570 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -500 0 0 {name=cw_qb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l91 lab=qb}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l92 lab=vss}
T {2 fF wire} 820 -570 0 0 0.2 0.2 {}
T {strongarm, clk high evaluates; ol falls first when inp > inn, which sets q} -200 -700 0 0 0.25 0.25 {}
