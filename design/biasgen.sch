v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vrefp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vrefn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vcmi}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ibn1}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ibp1}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=ibn2}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=ibp2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input, 2 units of 8/4 at 5u, long L for match} 50 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNC0 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 lab=n0}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=vcn}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {cascode, short L, low vdsat} 410 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=pa}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {cascode bias feed, uncascoded: no zero-current state} 770 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPA L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 lab=pa}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=pa}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPB L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 lab=pa}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNVCN L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=vcn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {weak diode: mirror vds near vdsat + 0.1 at ss_cold} 1850 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MNB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
T {2.5u feed, no cascode} 2210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPVCP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l30 lab=vcp}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l31 lab=vcp}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
T {weak diode: mirror vsd near vdsat + 0.2 at ss_cold} 2570 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNR L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=nr}
C {devices/lab_pin.sym} 20 330 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {pmos reference sink, 2 units} 50 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MNCR L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 1 {name=l37 lab=pb}
C {devices/lab_pin.sym} 380 330 0 1 {name=l38 lab=nr}
C {devices/lab_pin.sym} 340 300 0 0 {name=l39 lab=vcn}
C {devices/lab_pin.sym} 380 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MPR L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 740 330 0 1 {name=l42 lab=pr}
C {devices/lab_pin.sym} 700 300 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 740 300 0 1 {name=l44 lab=vdd}
T {pmos unit 16/4 at 5u} 770 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 300 0 0 {name=MPCR L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l45 lab=pr}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l46 lab=pb}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l47 lab=vcp}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=MP1 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l50 lab=p1x}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l51 lab=pb}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l52 lab=vdd}
T {ibn1 10u} 1490 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPC1 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l53 lab=p1x}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l54 lab=ibn1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l55 lab=vcp}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 300 0 0 {name=MP2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l58 lab=p2x}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l60 lab=vdd}
T {ibn2 5u} 2210 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 300 0 0 {name=MPC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l61 lab=p2x}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l62 lab=ibn2}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=n1x}
C {devices/lab_pin.sym} 20 630 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l67 lab=ibias}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {ibp1 10u} 50 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MNC1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l69 lab=ibp1}
C {devices/lab_pin.sym} 380 630 0 1 {name=l70 lab=n1x}
C {devices/lab_pin.sym} 340 600 0 0 {name=l71 lab=vcn}
C {devices/lab_pin.sym} 380 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l73 lab=n2x}
C {devices/lab_pin.sym} 740 630 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 700 600 0 0 {name=l75 lab=ibias}
C {devices/lab_pin.sym} 740 600 0 1 {name=l76 lab=vss}
T {ibp2 5u} 770 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MNC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l77 lab=ibp2}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l78 lab=n2x}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l79 lab=vcn}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=MRP L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l82 lab=rb}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l83 lab=rb}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l84 lab=vdd}
T {pmos pair density: 5u at ss_cold, 10 um fingers} 1490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RT1 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l85 lab=rb}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l86 lab=rt1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 600 0 0 {name=RT2 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 570 0 1 {name=l88 lab=rt1}
C {devices/lab_pin.sym} 2160 630 0 1 {name=l89 lab=rt2}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 600 0 0 {name=RT3 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l91 lab=rt2}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l92 lab=rt3}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RT4 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l94 lab=rt3}
C {devices/lab_pin.sym} 0 930 0 1 {name=l95 lab=rt4}
C {devices/lab_pin.sym} -20 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 900 0 0 {name=RT5 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 870 0 1 {name=l97 lab=rt4}
C {devices/lab_pin.sym} 360 930 0 1 {name=l98 lab=rt5}
C {devices/lab_pin.sym} 340 900 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 900 0 0 {name=RT6 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 870 0 1 {name=l100 lab=rt5}
C {devices/lab_pin.sym} 720 930 0 1 {name=l101 lab=rm}
C {devices/lab_pin.sym} 700 900 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 900 0 0 {name=RB1 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 870 0 1 {name=l103 lab=rm}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l104 lab=rl1}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l105 lab=vss}
T {7 units below 6: vcmi lifted for n pair body effect} 1130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 900 0 0 {name=RB2 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 870 0 1 {name=l106 lab=rl1}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l107 lab=rl2}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=RB3 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l109 lab=rl2}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l110 lab=rl3}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 900 0 0 {name=RB4 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 870 0 1 {name=l112 lab=rl3}
C {devices/lab_pin.sym} 2160 930 0 1 {name=l113 lab=rl4}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 900 0 0 {name=RB5 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l115 lab=rl4}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l116 lab=rl5}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RB6 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l118 lab=rl5}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l119 lab=rl6}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1200 0 0 {name=RB7 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l121 lab=rl6}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l122 lab=ra}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1200 0 0 {name=MRN L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l124 lab=ra}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l126 lab=ra}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l127 lab=vss}
T {nmos pair density: 0.5 uA/um} 770 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1200 0 0 {name=MB1 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l128 lab=bl}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l129 lab=bt}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l130 lab=rm}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l131 lab=vss}
T {buffer pair, weak inversion for gm} 1130 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1200 0 0 {name=MB2 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l132 lab=vcmi}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l133 lab=bt}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l134 lab=vcmi}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MBL1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l137 lab=bl}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l138 lab=bl}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1200 0 0 {name=MBL2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 2180 1230 0 1 {name=l141 lab=vcmi}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l142 lab=bl}
C {devices/lab_pin.sym} 2180 1200 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=MBT L=4 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l144 lab=bt}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l146 lab=ibias}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l147 lab=vss}
T {tail 60u: gm near 1 mS for the kick} 2570 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CVCMI W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l148 lab=vcmi}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l149 lab=vss}
T {2 pF: small, so the buffer recovers within p1} 50 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1500 0 0 {name=cw_vcmi m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 1470 0 1 {name=l150 lab=vcmi}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l151 lab=vss}
T {route to int1 switches, 40 fF} 410 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1500 0 0 {name=RV1 W=1.41 L=216 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l152 lab=vrefp}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l153 lab=vcm}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l154 lab=vss}
T {matched pair, 50k each: 3 uA from the references} 770 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1500 0 0 {name=RV2 W=1.41 L=216 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1470 0 1 {name=l155 lab=vcm}
C {devices/lab_pin.sym} 1080 1530 0 1 {name=l156 lab=vrefn}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l157 lab=vss}
T {50k} 1130 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1500 0 0 {name=CVCM W=25 L=25 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l158 lab=vcm}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l159 lab=vss}
T {decoupling 2.5 pF} 1490 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1500 0 0 {name=cw_vcm m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l160 lab=vcm}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l161 lab=vss}
T {route to cmfb, 40 fF} 1850 1550 0 0 0.2 0.2 {}
