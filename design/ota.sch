v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=cmc}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=vbcm}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=ibn}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=ibp}
T {bias diodes} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA in, unit of the nmos mirrors} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MBP L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ibp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=ibp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {10 uA out, lvt keeps the pin within 0.9 V of vdd} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vbs}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {10 uA into the source diode} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSD L=1 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbs}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vbs}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {1/38 of a top source} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MCF L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ibp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vbcm}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {10 uA into the sink diode} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MCD L=2.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vbcm}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbcm}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {about 1/21 of a sink: centres the output cm error over the corners} 2040 40 0 0 0.2 0.2 {}
T {input pairs} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1 L=0.35 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=fpn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=tn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {240 uA at gm/id 19: most of the gm, 168 um2 for offset} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MN2 L=0.35 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 lab=fpp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=tn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {240 uA at gm/id 19: most of the gm, 168 um2 for offset} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP1 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=tp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=fnn}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=tp}
T {150 um2, 100 uA, well on its tail} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP2 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=tp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=fnp}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=tp}
T {150 um2, 100 uA, well on its tail} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MTN L=1 W=384 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=tn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=ibn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {480 uA, vdsat 0.1 V for the tail row} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MTP L=2 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=ibp}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 lab=tp}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 lab=vdd}
T {200 uA: slews 340 uA with the n pair} 2040 340 0 0 0.2 0.2 {}
T {folded cascode} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSP L=1 W=364.8 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=vbs}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=fpp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {380 uA, std vt: 140 uA to the output branch; L 1 keeps the fold node light} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MSN L=1 W=364.8 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=vbs}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=fpn}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {380 uA, std vt: 140 uA to the output branch; L 1 keeps the fold node light} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MCPP L=0.42 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=fpp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=gpp}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=outp}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {L 0.42 W 360: low vdsat and ro at ff 1.7 V 125 C, low vsg for the p booster} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MCPN L=0.42 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=fpn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=gpn}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {L 0.42 W 360: low vdsat and ro at ff 1.7 V 125 C, low vsg for the p booster} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MCNP L=0.35 W=126 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=gnp}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 lab=fnp}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {short: fold node pole near 1 GHz} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MCNN L=0.35 W=126 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=gnn}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 lab=fnn}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 lab=vss}
T {short: fold node pole near 1 GHz} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MKP L=2.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l73 lab=fnp}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l74 lab=cmc}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l76 lab=vss}
T {240 uA on cmc, lvt L 2.5: low gm for noise; 150 um2 of gate keeps the cm start-up inside 4 us} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=MKN L=2.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l77 lab=fnn}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l78 lab=cmc}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l80 lab=vss}
T {240 uA on cmc, lvt L 2.5: low gm for noise; 150 um2 of gate keeps the cm start-up inside 4 us} 2840 640 0 0 0.2 0.2 {}
T {booster references: fold node targets tracking the source and sink overdrive} -60 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MRN0 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 lab=ibp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l83 lab=gdn}
C {devices/lab_pin.sym} 20 900 0 1 {name=l84 lab=vdd}
T {10 uA} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MRN1 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l85 lab=gdn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l86 lab=gdn}
C {devices/lab_pin.sym} 420 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l88 lab=vss}
T {narrow, L 2.5: vrn 0.1 V above the sink vdsat} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MRN2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l90 lab=gdn}
C {devices/lab_pin.sym} 820 930 0 1 {name=l91 lab=vrn}
C {devices/lab_pin.sym} 820 900 0 1 {name=l92 lab=vss}
T {follower: vrn 0.36-0.45 V, sink vdsat plus margin} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MRN3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l93 lab=vrn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l94 lab=ibn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l96 lab=vss}
T {10 uA} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MRP0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l97 lab=gdp}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l98 lab=ibn}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l100 lab=vss}
T {10 uA} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MRP1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l102 lab=gdp}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l103 lab=gdp}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l104 lab=vdd}
T {narrow: vdd-vrp tracks the source vdsat} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MRP2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l105 lab=vrp}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l106 lab=gdp}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l108 lab=vrp}
T {follower in its own well} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=MRP3 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l110 lab=ibp}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l111 lab=vrp}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l112 lab=vdd}
T {10 uA} 2840 940 0 0 0.2 0.2 {}
T {n booster, p side} -60 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MBNTp L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l114 lab=ibp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l115 lab=bntp}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l116 lab=vdd}
T {80 uA: recovers from slewing within the phase} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MBN1p L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l117 lab=bntp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l118 lab=vrn}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l119 lab=bndp}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l120 lab=vdd}
T {std vt: output reaches the cascode gate} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MBN2p L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l121 lab=bntp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l122 lab=fnp}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l123 lab=gnbp}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l124 lab=vdd}
T {senses the fold node; L 0.5: 55 deg, no noise peak} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MBN3p L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l125 lab=bndp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l126 lab=bndp}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MBN4p L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l129 lab=gnbp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l130 lab=bndp}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l132 lab=vss}
T {small lvt: mirror pole above the booster ugf} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RGNp W=2.85 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l133 lab=gnbp}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l134 lab=gnp}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l135 lab=vss}
T {gate stopper, 200 ohm, booster loop probe point; L 0.51: magic reads 0.5 as under 0.35 of xhrpoly} 2020 1240 0 0 0.2 0.2 {}
T {n booster, n side} -60 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MBNTn L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l137 lab=ibp}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l138 lab=bntn}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l139 lab=vdd}
T {80 uA: recovers from slewing within the phase} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MBN1n L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l140 lab=bntn}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l141 lab=vrn}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l142 lab=bndn}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l143 lab=vdd}
T {std vt: output reaches the cascode gate} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MBN2n L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l144 lab=bntn}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l145 lab=fnn}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l146 lab=gnbn}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l147 lab=vdd}
T {senses the fold node; L 0.5: 55 deg, no noise peak} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MBN3n L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l148 lab=bndn}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l149 lab=bndn}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=MBN4n L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l152 lab=gnbn}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l153 lab=bndn}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l155 lab=vss}
T {small lvt: mirror pole above the booster ugf} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=RGNn W=2.85 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l156 lab=gnbn}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l157 lab=gnn}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l158 lab=vss}
T {gate stopper, 200 ohm, booster loop probe point; L 0.51: magic reads 0.5 as under 0.35 of xhrpoly} 2020 1540 0 0 0.2 0.2 {}
T {p booster, p side} -60 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MBPTp L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l159 lab=bptp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l160 lab=ibn}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l162 lab=vss}
T {80 uA: recovers from slewing within the phase} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MBP1p L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l163 lab=bpdp}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l164 lab=vrp}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l165 lab=bptp}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MBP2p L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l167 lab=gpbp}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l168 lab=fpp}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l169 lab=bptp}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l170 lab=vss}
T {senses the fold node; L 1 W 10: low flicker} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MBP3p L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l172 lab=bpdp}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l173 lab=bpdp}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=MBP4p L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l176 lab=bpdp}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l177 lab=gpbp}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l178 lab=vdd}
T {W 16: output reaches vdd - 0.54 V at ff 1.7 V 125 C} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=RGPp W=2.85 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=l179 lab=gpbp}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=l180 lab=gpp}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l181 lab=vss}
T {gate stopper, 200 ohm, booster loop probe point; L 0.51: magic reads 0.5 as under 0.35 of xhrpoly} 2020 1840 0 0 0.2 0.2 {}
T {p booster, n side} -60 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MBPTn L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l182 lab=bptn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l183 lab=ibn}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l185 lab=vss}
T {80 uA: recovers from slewing within the phase} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MBP1n L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l186 lab=bpdn}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l187 lab=vrp}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l188 lab=bptn}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MBP2n L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l190 lab=gpbn}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l191 lab=fpn}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l192 lab=bptn}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l193 lab=vss}
T {senses the fold node; L 1 W 10: low flicker} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MBP3n L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l195 lab=bpdn}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l196 lab=bpdn}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=MBP4n L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l199 lab=bpdn}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l200 lab=gpbn}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l201 lab=vdd}
T {W 16: output reaches vdd - 0.54 V at ff 1.7 V 125 C} 1640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2100 0 0 {name=RGPn W=2.85 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2070 0 1 {name=l202 lab=gpbn}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=l203 lab=gpn}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l204 lab=vss}
T {gate stopper, 200 ohm, booster loop probe point; L 0.51: magic reads 0.5 as under 0.35 of xhrpoly} 2020 2140 0 0 0.2 0.2 {}
T {output load compensation} -60 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CCp1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l205 lab=outp}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l206 lab=vss}
T {4 pF: sets the settling bandwidth and the folded noise; int1 p1 margin 64 deg at ff_hot} 20 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CCp2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2370 0 1 {name=l207 lab=outp}
C {devices/lab_pin.sym} 400 2430 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2400 0 0 {name=CCp3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l209 lab=outp}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CCp4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l211 lab=outp}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=CCn1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l213 lab=outn}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l214 lab=vss}
T {4 pF: sets the settling bandwidth and the folded noise; int1 p1 margin 64 deg at ff_hot} 1620 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2400 0 0 {name=CCn2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l215 lab=outn}
C {devices/lab_pin.sym} 2000 2430 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=CCn3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2370 0 1 {name=l217 lab=outn}
C {devices/lab_pin.sym} 2400 2430 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2400 0 0 {name=CCn4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2370 0 1 {name=l219 lab=outn}
C {devices/lab_pin.sym} 2800 2430 0 1 {name=l220 lab=vss}
T {dummies as drawn: shorted fingers at the ends of the matched rows, each on the net beside it} -60 2590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MD1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l221 lab=bntp}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l222 lab=bntp}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l223 lab=bntp}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l224 lab=vdd}
T {4 fingers on bntp} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MD2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l225 lab=bntn}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l226 lab=bntn}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l227 lab=bntn}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l228 lab=vdd}
T {4 fingers on bntn} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MD3 L=1 W=76.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l232 lab=vdd}
T {8 fingers on vdd} 840 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2700 0 0 {name=MD4 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l233 lab=tp}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l234 lab=tp}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l235 lab=tp}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l236 lab=tp}
T {8 fingers on tp} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2700 0 0 {name=MD5 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l240 lab=vdd}
T {12 fingers on vdd} 1640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2700 0 0 {name=MD6 L=2.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l244 lab=vss}
T {8 fingers on vss} 2040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2700 0 0 {name=MD7 L=0.35 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l245 lab=tn}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l246 lab=tn}
C {devices/lab_pin.sym} 2420 2730 0 1 {name=l247 lab=tn}
C {devices/lab_pin.sym} 2420 2700 0 1 {name=l248 lab=vss}
T {8 fingers on tn} 2440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=MD8 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2670 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 2820 2730 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2820 2700 0 1 {name=l252 lab=vss}
T {8 fingers on vss} 2840 2740 0 0 0.2 0.2 {}
