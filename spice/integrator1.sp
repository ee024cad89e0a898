* first integrator: int1_core with its switches, cmfb and the resonator path

.include int1_core.sp

* everything around int1_core: the loop, noise and settle benches place the core beside it, so that
* they open the loop at the ota's own pins and probe the drawn core's inner nets
.subckt integrator1_switches vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn stp stn sbp sbn gbp gbn cmc vbcm

* input sampled on the bottom plates, opened after the top plates
xinp inp sbp p1d p1db vdd vss tg_in
xinn inn sbn p1d p1db vdd vss tg_in

* dac: bit high puts +fs on the p side
xdacpp vrefp sbp dacp dacpb vdd vss tg_in
xdacpn vrefn sbn dacp dacpb vdd vss tg_in
xdacnp vrefn sbp dacn dacnb vdd vss tg_in
xdacnn vrefp sbn dacn dacnb vdd vss tg_in

* top plates: input common mode in p1, summing nodes in p2
xtopcp vcmi stp p1 p1b vdd vss tg_ota
xtopcn vcmi stn p1 p1b vdd vss tg_ota
xtopsp stp sump p2 p2b vdd vss tg_ota
xtopsn stn sumn p2 p2b vdd vss tg_ota

* resonator: cg samples y2 crossed over in p1, dumps against vcm in p2, so -g
xresp y2n gbp p1d p1db vdd vss tg_small
xresn y2p gbn p1d p1db vdd vss tg_small
xrescp vcm gbp p2d p2db vdd vss tg_small
xrescn vcm gbn p2d p2db vdd vss tg_small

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
.ends integrator1_switches

.subckt integrator1 vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
xcore vdd vss sump sumn outp outn cmc vbcm ibn ibp stp stn sbp sbn gbp gbn int1_core
xswitch vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn stp stn sbp sbn gbp gbn cmc vbcm integrator1_switches
.ends integrator1
