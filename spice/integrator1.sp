* first integrator: int1_core with its switches, cmfb and the resonator path

* the ota's own pins (osump osumn ooutp ooutn) and the ota's cm control (ocmc) stay apart from the
* plates and from the cmfb's output (cmc), so that the loop and noise benches open the loop here
.subckt integrator1_open vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn osump osumn ooutp ooutn cmc ocmc

xcore vdd vss sump sumn outp outn ocmc vbcm ibn ibp stp stn sbp sbn gbp gbn osump osumn ooutp ooutn int1_core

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
.ends integrator1_open

.subckt integrator1 vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
xopen vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n outp outn ibn ibp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn sump sumn outp outn cmc cmc integrator1_open
.ends integrator1
