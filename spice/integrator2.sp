* second integrator: the same ota at half bias, cs2 0.25 pF, cf2 1.0 pF, cl2 0.8 pF a side

* core: ota and capacitors, with the same loop-break ports as int1_core (no cg)
.subckt int2_core vdd vss sump sumn outp outn cmc vbcm ibn ibp stp stn sbp sbn osump osumn ooutp ooutn

xota vdd vss osumn osump ooutp ooutn cmc vbcm ibn ibp ota

* cs2: one 11 x 11 um unit a side, top plate on the ota side
xcsp stp sbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn stn sbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cf2: four units a side
xcfp1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cl2: sets int2's phase margin to int1's (half gm, higher feedback factor)
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends int2_core

* the ota's own pins and cm control apart, so that the loop and noise benches open the loop here
.subckt integrator2_open vdd vss inp inn vrefp vrefn vcm vcmi outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn osump osumn ooutp ooutn cmc ocmc

xcore vdd vss sump sumn outp outn ocmc vbcm ibn ibp stp stn sbp sbn osump osumn ooutp ooutn int2_core

xinp inp sbp p1d p1db vdd vss tg_small
xinn inn sbn p1d p1db vdd vss tg_small

xdacpp vrefp sbp dacp dacpb vdd vss tg_small
xdacpn vrefn sbn dacp dacpb vdd vss tg_small
xdacnp vrefn sbp dacn dacnb vdd vss tg_small
xdacnn vrefp sbn dacn dacnb vdd vss tg_small

xtopcp vcmi stp p1 p1b vdd vss tg_small
xtopcn vcmi stn p1 p1b vdd vss tg_small
xtopsp stp sump p2 p2b vdd vss tg_small
xtopsn stn sumn p2 p2b vdd vss tg_small

xcm vdd vss outp outn cmc vbcm vcm p1 p1b p2 p2b cmfb

* phase and dac lines from clkgen: about 250 um of 0.3 um metal 2 a line to this integrator,
* 0.08 fF/um to substrate by Magic's sky130A area and fringe values (estimate)
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p1d p1d vss 20f
cw_p1db p1db vss 20f
cw_p2 p2 vss 20f
cw_p2b p2b vss 20f
cw_p2d p2d vss 20f
cw_p2db p2db vss 20f
cw_dacp dacp vss 20f
cw_dacpb dacpb vss 20f
cw_dacn dacn vss 20f
cw_dacnb dacnb vss 20f
.ends integrator2_open

.subckt integrator2 vdd vss inp inn vrefp vrefn vcm vcmi outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
xopen vdd vss inp inn vrefp vrefn vcm vcmi outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn sump sumn outp outn cmc cmc integrator2_open
.ends integrator2
