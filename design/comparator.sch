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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=s}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {tail, 1 mV in under 1 ns at ss_cold behind the preamp} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=xl}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=pr}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
T {2 um2 pair: its offset, over the preamp gain of 8, adds about 1 mV; its kick lands on pl/pr} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=xr}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=pl}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {matches M1} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 lab=ol}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 lab=or}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 lab=xl}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
T {latch n, minimum L: at L=0.3 both buffers tripped near threshold and q glitched} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 lab=or}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 lab=ol}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 lab=xr}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 lab=vss}
T {matches M3} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=or}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l23 lab=ol}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=vdd}
T {latch p} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=ol}
C {devices/lab_pin.sym} 220 290 0 1 {name=l27 lab=or}
C {devices/lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
T {matches M5} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 600 260 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 640 290 0 1 {name=l31 lab=ol}
C {devices/lab_pin.sym} 640 260 0 1 {name=l32 lab=vdd}
T {reset, both outputs high, minimum for 10 mhz} 680 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l35 lab=or}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l36 lab=vdd}
T {reset} 1100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l39 lab=xl}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l40 lab=vdd}
T {reset pair drains, no memory} 1520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=olb}
C {devices/lab_pin.sym} 220 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l52 lab=vss}
T {olb at the bottom: its load does not depend on q} 260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 520 0 0 {name=l54 lab=olb}
C {devices/lab_pin.sym} 640 550 0 1 {name=l55 lab=q}
C {devices/lab_pin.sym} 640 520 0 1 {name=l56 lab=vdd}
T {sets q when olb falls} 680 460 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1860 520 0 0 {name=l66 lab=orb}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 520 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l70 lab=orb}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l71 lab=qb}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 780 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 220 810 0 1 {name=l75 lab=qb}
C {devices/lab_pin.sym} 220 780 0 1 {name=l76 lab=vdd}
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
T {static preamp isolates inp/inn from the strongarm: its pair stays inverted, so the strobe moves no channel charge on the input. strongarm: clk high evaluates; pr rises when inp > inn, ol falls first, which sets q} -200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 780 0 0 {name=M21 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 1 {name=lM21d lab=pl}
C {devices/lab_pin.sym} 600 780 0 0 {name=lM21g lab=inp}
C {devices/lab_pin.sym} 640 810 0 1 {name=lM21s lab=sp}
C {devices/lab_pin.sym} 640 780 0 1 {name=lM21b lab=vss}
T {preamp pair, 16 um2: sigma about 1.7 mV; lvt keeps its tail above 0.25 V at ss_cold} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 780 0 0 {name=M22 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=lM22d lab=pr}
C {devices/lab_pin.sym} 1020 780 0 0 {name=lM22g lab=inn}
C {devices/lab_pin.sym} 1060 810 0 1 {name=lM22s lab=sp}
C {devices/lab_pin.sym} 1060 780 0 1 {name=lM22b lab=vss}
T {matches M21} 1100 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 780 0 0 {name=R1 W=1 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 750 0 1 {name=lR1t lab=vdd}
C {devices/lab_pin.sym} 1460 810 0 1 {name=lR1b lab=pl}
C {devices/lab_pin.sym} 1440 780 0 0 {name=lR1w lab=vss}
T {60k load: gain about 8, pl/pr near vdd - 0.45 V, where the strongarm pair is still fast} 1500 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 780 0 0 {name=R2 W=1 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 750 0 1 {name=lR2t lab=vdd}
C {devices/lab_pin.sym} 1880 810 0 1 {name=lR2b lab=pr}
C {devices/lab_pin.sym} 1860 780 0 0 {name=lR2w lab=vss}
T {matches R1} 1920 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 780 0 0 {name=R3 W=1 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 750 0 1 {name=lR3t lab=sp}
C {devices/lab_pin.sym} 2300 810 0 1 {name=lR3b lab=vss}
C {devices/lab_pin.sym} 2280 780 0 0 {name=lR3w lab=vss}
T {22k tail: 15 uA at tt; the load drop tracks the resistor ratio over corners} 2340 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -500 0 0 {name=cw_pl m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l93 lab=pl}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l94 lab=vss}
T {2 fF wire} 1020 -570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -500 0 0 {name=cw_pr m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l95 lab=pr}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l96 lab=vss}
T {2 fF wire} 1220 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=lM23d lab=oli}
C {devices/lab_pin.sym} 180 1040 0 0 {name=lM23g lab=ol}
C {devices/lab_pin.sym} 220 1070 0 1 {name=lM23s lab=vss}
C {devices/lab_pin.sym} 220 1040 0 1 {name=lM23b lab=vss}
T {buffers ol/or: the nand inputs load them by the state of q, 1 mV of hysteresis} 260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 1 {name=lM24d lab=vdd}
C {devices/lab_pin.sym} 600 1040 0 0 {name=lM24g lab=ol}
C {devices/lab_pin.sym} 640 1070 0 1 {name=lM24s lab=oli}
C {devices/lab_pin.sym} 640 1040 0 1 {name=lM24b lab=vdd}
T {same load on ol and or in reset} 680 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=lM25d lab=olb}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=lM25g lab=oli}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=lM25s lab=vss}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=lM25b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1040 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=lM26d lab=vdd}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=lM26g lab=oli}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=lM26s lab=olb}
C {devices/lab_pin.sym} 1480 1040 0 1 {name=lM26b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1040 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1010 0 1 {name=lM27d lab=ori}
C {devices/lab_pin.sym} 1860 1040 0 0 {name=lM27g lab=or}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=lM27s lab=vss}
C {devices/lab_pin.sym} 1900 1040 0 1 {name=lM27b lab=vss}
T {matches M23-M26} 1940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1040 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=lM28d lab=vdd}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=lM28g lab=or}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=lM28s lab=ori}
C {devices/lab_pin.sym} 2320 1040 0 1 {name=lM28b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=lM29d lab=orb}
C {devices/lab_pin.sym} 180 1300 0 0 {name=lM29g lab=ori}
C {devices/lab_pin.sym} 220 1330 0 1 {name=lM29s lab=vss}
C {devices/lab_pin.sym} 220 1300 0 1 {name=lM29b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1270 0 1 {name=lM30d lab=vdd}
C {devices/lab_pin.sym} 600 1300 0 0 {name=lM30g lab=ori}
C {devices/lab_pin.sym} 640 1330 0 1 {name=lM30s lab=orb}
C {devices/lab_pin.sym} 640 1300 0 1 {name=lM30b lab=vdd}
