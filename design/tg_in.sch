v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {Ron <= 200 ohm at 0.7-1.1 V, ss cold} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=M2 L=0.35 W=88 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
T {sets Ron at 0.95-1.05 V where n is off} 680 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -500 0 0 {name=cw_a m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l10 lab=vss}
T {wire estimate} 220 -570 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -500 0 0 {name=cw_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l12 lab=vss}
T {wire estimate} 420 -570 0 0 0.2 0.2 {}
T {b is the bottom-plate side: its charge is no error, but it shifts both floating plates until the next phase closes, so dummies there} -200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=M3 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 180 260 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 220 290 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 220 260 0 1 {name=l16 lab=vss}
T {half-size dummy, takes M1 charge} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=M4 L=0.35 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 600 260 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 640 290 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 640 260 0 1 {name=l20 lab=vdd}
T {half-size dummy, takes M2 charge} 680 200 0 0 0.2 0.2 {}
