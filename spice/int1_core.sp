* int1_core: the first integrator's drawn core, its ota beside its capacitor array
* the ota's inverting input inn on sump, so that cf1 closes negative feedback from outp
.subckt int1_core vdd vss sump sumn outp outn cmc vbcm ibn ibp stp stn sbp sbn gbp gbn
x1 vdd vss sumn sump outp outn cmc vbcm ibn ibp ota
x2 vss sump sumn outp outn stp stn sbp sbn gbp gbn int1_array
.ends
