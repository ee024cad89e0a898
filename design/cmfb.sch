v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbcm}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=cmc}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {sense, 67 fF: continuous cm path, p2 load} 50 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CRP W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l3 lab=rpc}
C {devices/lab_pin.sym} 360 30 0 1 {name=l4 lab=rpo}
T {refresh, 56 fF: cs/(cs+cr) per cycle} 410 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CAP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=apt}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 lab=apb}
T {error stack 1: samples out - vcm in p1} 770 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=CBP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l7 lab=bpt}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l8 lab=bpb}
T {error stack 2: dc gain 1 + 2 on the cm error} 1130 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MSRPON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l9 lab=rpo}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l12 lab=vss}
T {min size: least charge onto the small caps} 1490 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MSRPOP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=rpo}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l14 lab=outp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {min size, pmos for the upper swing} 1850 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 0 0 0 {name=MSRPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l17 lab=rpc}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l18 lab=cmc}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l19 lab=p1}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l20 lab=vss}
T {nmos only near 0.75 V} 2210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 0 0 0 {name=MSAPTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l21 lab=apt}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l23 lab=p1}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MSAPTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=apt}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=p1b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 300 0 0 {name=MSAPBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 1 {name=l29 lab=apb}
C {devices/lab_pin.sym} 380 330 0 1 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 340 300 0 0 {name=l31 lab=p1}
C {devices/lab_pin.sym} 380 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=MSAPBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l33 lab=apb}
C {devices/lab_pin.sym} 740 330 0 1 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 700 300 0 0 {name=l35 lab=p1b}
C {devices/lab_pin.sym} 740 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 300 0 0 {name=MSBPTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l37 lab=bpt}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l38 lab=outp}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l39 lab=p1}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 300 0 0 {name=MSBPTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l41 lab=bpt}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l43 lab=p1b}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MSBPBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l45 lab=bpb}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 lab=p1}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 300 0 0 {name=MSBPBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l49 lab=bpb}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l50 lab=vcm}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l51 lab=p1b}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 300 0 0 {name=MRAPTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l53 lab=apt}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l55 lab=p2}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l56 lab=vss}
T {stack from vcm in p2, nodes near 0.9 V: tg} 2570 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MRAPTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l57 lab=apt}
C {devices/lab_pin.sym} 20 630 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} -20 600 0 0 {name=l59 lab=p2b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l60 lab=vdd}
T {min size, pmos for the upper swing} 50 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 600 0 0 {name=MRAPBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l61 lab=apb}
C {devices/lab_pin.sym} 380 630 0 1 {name=l62 lab=bpt}
C {devices/lab_pin.sym} 340 600 0 0 {name=l63 lab=p2}
C {devices/lab_pin.sym} 380 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=MRAPBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l65 lab=apb}
C {devices/lab_pin.sym} 740 630 0 1 {name=l66 lab=bpt}
C {devices/lab_pin.sym} 700 600 0 0 {name=l67 lab=p2b}
C {devices/lab_pin.sym} 740 600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 600 0 0 {name=MRBPBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l69 lab=bpb}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l70 lab=rpo}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l71 lab=p2}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=MRBPBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l73 lab=bpb}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l74 lab=rpo}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l75 lab=p2b}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MRRPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l77 lab=rpc}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l78 lab=vbcm}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l79 lab=p2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l80 lab=vss}
T {nmos only near 0.75 V, least charge into cr} 1850 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 600 0 0 {name=CCN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 570 0 1 {name=l81 lab=cmc}
C {devices/lab_pin.sym} 2160 630 0 1 {name=l82 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 600 0 0 {name=CRN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l83 lab=rnc}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l84 lab=rno}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CAN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l85 lab=ant}
C {devices/lab_pin.sym} 0 930 0 1 {name=l86 lab=anb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 900 0 0 {name=CBN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 870 0 1 {name=l87 lab=bnt}
C {devices/lab_pin.sym} 360 930 0 1 {name=l88 lab=bnb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 900 0 0 {name=MSRNON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l89 lab=rno}
C {devices/lab_pin.sym} 740 930 0 1 {name=l90 lab=outn}
C {devices/lab_pin.sym} 700 900 0 0 {name=l91 lab=p1}
C {devices/lab_pin.sym} 740 900 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 900 0 0 {name=MSRNOP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l93 lab=rno}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l94 lab=outn}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l95 lab=p1b}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 900 0 0 {name=MSRNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l97 lab=rnc}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l98 lab=cmc}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l99 lab=p1}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=MSANTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l101 lab=ant}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l102 lab=outn}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l103 lab=p1}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 900 0 0 {name=MSANTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 870 0 1 {name=l105 lab=ant}
C {devices/lab_pin.sym} 2180 930 0 1 {name=l106 lab=outn}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l107 lab=p1b}
C {devices/lab_pin.sym} 2180 900 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 900 0 0 {name=MSANBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 870 0 1 {name=l109 lab=anb}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l110 lab=vcm}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l111 lab=p1}
C {devices/lab_pin.sym} 2540 900 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MSANBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l113 lab=anb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l114 lab=vcm}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l115 lab=p1b}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1200 0 0 {name=MSBNTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l117 lab=bnt}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l118 lab=outn}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l119 lab=p1}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1200 0 0 {name=MSBNTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l121 lab=bnt}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l122 lab=outn}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l123 lab=p1b}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1200 0 0 {name=MSBNBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l125 lab=bnb}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l126 lab=vcm}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l127 lab=p1}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1200 0 0 {name=MSBNBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l129 lab=bnb}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l130 lab=vcm}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l131 lab=p1b}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MRANTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l133 lab=ant}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l134 lab=vcm}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l135 lab=p2}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1200 0 0 {name=MRANTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 1 {name=l137 lab=ant}
C {devices/lab_pin.sym} 2180 1230 0 1 {name=l138 lab=vcm}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l139 lab=p2b}
C {devices/lab_pin.sym} 2180 1200 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 1200 0 0 {name=MRANBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l141 lab=anb}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l142 lab=bnt}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l143 lab=p2}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MRANBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l145 lab=anb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l146 lab=bnt}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l147 lab=p2b}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1500 0 0 {name=MRBNBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l149 lab=bnb}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l150 lab=rno}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l151 lab=p2}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1500 0 0 {name=MRBNBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l153 lab=bnb}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l154 lab=rno}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l155 lab=p2b}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1500 0 0 {name=MRRNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l157 lab=rnc}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l158 lab=vbcm}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l159 lab=p2}
C {devices/lab_pin.sym} 1100 1500 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 1440 1500 0 0 {name=cw_cmc m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l161 lab=cmc}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l162 lab=vss}
T {route to the ota sinks, 10 fF} 1490 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1500 0 0 {name=cw_stack m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l163 lab=apb}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l164 lab=vss}
T {stack link, 4 fF a node} 1850 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 1500 0 0 {name=cw_stack2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2160 1470 0 1 {name=l165 lab=bpb}
C {devices/lab_pin.sym} 2160 1530 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 2520 1500 0 0 {name=cw_stack3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l167 lab=anb}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 0 1800 0 0 {name=cw_stack4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l169 lab=bnb}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l170 lab=vss}
T {sc cmfb: steady state out_cm - vcm = (cmc - vbcm) / 3, so the ota sink offset is divided by 3} -400 -200 0 0 0.2 0.2 {}
T {keeper: an integrating ct cm loop (about 37 nA a tail at tt) that holds the output cm at vcm with the clock stopped, and with it running removes the sink offset that the sc network only divides by 3} -200 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MKP L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=lmkpt lab=ksa}
C {devices/lab_pin.sym} -20 2100 0 0 {name=lmkpg lab=outp}
C {devices/lab_pin.sym} 20 2130 0 1 {name=lmkps lab=kd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=lmkpb lab=ksa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2100 0 0 {name=MKN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 2070 0 1 {name=lmknt lab=ksb}
C {devices/lab_pin.sym} 340 2100 0 0 {name=lmkng lab=outn}
C {devices/lab_pin.sym} 380 2130 0 1 {name=lmkns lab=kd}
C {devices/lab_pin.sym} 380 2100 0 1 {name=lmknb lab=ksb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2100 0 0 {name=MKR1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 1 {name=lmkr1t lab=kra}
C {devices/lab_pin.sym} 700 2100 0 0 {name=lmkr1g lab=vcm}
C {devices/lab_pin.sym} 740 2130 0 1 {name=lmkr1s lab=cmc}
C {devices/lab_pin.sym} 740 2100 0 1 {name=lmkr1b lab=kra}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2100 0 0 {name=MKR2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=lmkr2t lab=krb}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=lmkr2g lab=vcm}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=lmkr2s lab=cmc}
C {devices/lab_pin.sym} 1100 2100 0 1 {name=lmkr2b lab=krb}
T {two pairs, each output against vcm on its own tail: a differential swing cancels, so the keeper adds no cm offset with signal} 40 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2100 0 0 {name=MKD L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2070 0 1 {name=lmkdt lab=kd}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=lmkdg lab=kd}
C {devices/lab_pin.sym} 1460 2130 0 1 {name=lmkds lab=vss}
C {devices/lab_pin.sym} 1460 2100 0 1 {name=lmkdb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MKM L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=lmkmt lab=cmc}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=lmkmg lab=kd}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=lmkms lab=vss}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=lmkmb lab=vss}
T {mirror: std vt, long, so the diode sits near cmc and both sides see the same drain voltage (keeper offset about 1 mV)} 1480 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2100 0 0 {name=MKB1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2070 0 1 {name=lmkb1t lab=kb}
C {devices/lab_pin.sym} 2140 2100 0 0 {name=lmkb1g lab=vbcm}
C {devices/lab_pin.sym} 2180 2130 0 1 {name=lmkb1s lab=vss}
C {devices/lab_pin.sym} 2180 2100 0 1 {name=lmkb1b lab=vss}
T {tail reference: std vt L 8, a few hundred nA (the L 20 nfet model fails to converge at ss -40 C)} 2200 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2100 0 0 {name=MKBD L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 2070 0 1 {name=lmkbdt lab=vdd}
C {devices/lab_pin.sym} 2500 2100 0 0 {name=lmkbdg lab=kb}
C {devices/lab_pin.sym} 2540 2130 0 1 {name=lmkbds lab=kb}
C {devices/lab_pin.sym} 2540 2100 0 1 {name=lmkbdb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 2100 0 0 {name=MKTA L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2070 0 1 {name=lmktt lab=vdd}
C {devices/lab_pin.sym} 2860 2100 0 0 {name=lmktg lab=kb}
C {devices/lab_pin.sym} 2900 2130 0 1 {name=lmkts lab=ksa}
C {devices/lab_pin.sym} 2900 2100 0 1 {name=lmktb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3240 2100 0 0 {name=MKTB L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 2070 0 1 {name=lmkttb lab=vdd}
C {devices/lab_pin.sym} 3220 2100 0 0 {name=lmktgb lab=kb}
C {devices/lab_pin.sym} 3260 2130 0 1 {name=lmktsb lab=ksb}
C {devices/lab_pin.sym} 3260 2100 0 1 {name=lmktbb lab=vdd}
T {split tails, one at each source of a pair, L 8 (about 37 nA each at tt for int1, 18 nA for int2): the resistor between the sources carries no current at balance, so the degeneration costs no headroom there; with a full swing it carries a tail current (about 40 mV)} 2920 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2100 0 0 {name=MKTA2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2070 0 1 {name=lmkt2t lab=vdd}
C {devices/lab_pin.sym} 3580 2100 0 0 {name=lmkt2g lab=kb}
C {devices/lab_pin.sym} 3620 2130 0 1 {name=lmkt2s lab=kra}
C {devices/lab_pin.sym} 3620 2100 0 1 {name=lmkt2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3960 2100 0 0 {name=MKTB2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 2070 0 1 {name=lmkt2tb lab=vdd}
C {devices/lab_pin.sym} 3940 2100 0 0 {name=lmkt2gb lab=kb}
C {devices/lab_pin.sym} 3980 2130 0 1 {name=lmkt2sb lab=krb}
C {devices/lab_pin.sym} 3980 2100 0 1 {name=lmkt2bb lab=vdd}
T {degeneration, about 1 Mohm (high_po, never xhigh_po): a pair's gm / (1 + gm R / 2), which at -40 C takes the keeper's zero down from its crossover} 4260 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4320 2100 0 0 {name=RKA W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 2070 0 1 {name=lrkat lab=ksa}
C {devices/lab_pin.sym} 4320 2130 0 1 {name=lrkab lab=kra}
C {devices/lab_pin.sym} 4300 2100 0 0 {name=lrkag lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4680 2100 0 0 {name=RKB W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 2070 0 1 {name=lrkbt lab=ksb}
C {devices/lab_pin.sym} 4680 2130 0 1 {name=lrkbb lab=krb}
C {devices/lab_pin.sym} 4660 2100 0 0 {name=lrkbg lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5040 2100 0 0 {name=CKB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5040 2070 0 1 {name=lckbt lab=kb}
C {devices/lab_pin.sym} 5040 2130 0 1 {name=lckbb lab=vss}
T {kb held to vss, 0.2 pF against the pfet gates' coupling to vdd: kb rises with the supply only to about its operating point, so the tails conduct from the ramp on} 4720 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MKFP L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=lmkfpt lab=vdd}
C {devices/lab_pin.sym} -20 2500 0 0 {name=lmkfpg lab=outp}
C {devices/lab_pin.sym} 20 2530 0 1 {name=lmkfps lab=kf}
C {devices/lab_pin.sym} 20 2500 0 1 {name=lmkfpb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 2500 0 0 {name=MKFN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2470 0 1 {name=lmkfnt lab=kf}
C {devices/lab_pin.sym} 340 2500 0 0 {name=lmkfng lab=outn}
C {devices/lab_pin.sym} 380 2530 0 1 {name=lmkfns lab=cmc}
C {devices/lab_pin.sym} 380 2500 0 1 {name=lmkfnb lab=vss}
T {rescue: the two in series conduct only with both outputs a threshold above cmc, as at power-up with the clock held and cmc still low, never with a differential swing. It pulls cmc up to the balance point in microseconds, where the keeper alone would take far longer} -200 2400 0 0 0.2 0.2 {}
