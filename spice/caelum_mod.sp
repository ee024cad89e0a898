* caelum_mod: second-order single-bit sc modulator

.include integrator1.sp
.include integrator2.sp

.subckt caelum_mod vdd vss inp inn vrefp vrefn ibias clk bit

xbias vdd vss ibias vrefp vrefn vcm vcmi ibn1 ibp1 ibn2 ibp2 biasgen

xclk vdd vss clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

xint1 vdd vss inp inn vrefp vrefn vcm vcmi y2p y2n y1p y1n ibn1 ibp1
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator1

xint2 vdd vss y1p y1n vrefp vrefn vcm vcmi y2p y2n ibn2 ibp2
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator2

xcmp vdd vss y2p y2n strobe bit bitb comparator
.ends caelum_mod
