# Design notes: failures met, with cause and fix

Each entry names the run that showed it (bench and corner, schematic unless said).

1. **int1_core had no OTA-side switches.** The first drawing put the top plates of Cs1 and Cg
   straight on the summing nodes, so the p1 switch to vcmi and the p2 switch to the summing node,
   which set bottom-plate sampling, could not be placed. Fix: the top plates are the cell's own
   ports stp/stn; integrator1 puts tg_ota between them and vcmi (p1) and the summing nodes (p2).
2. **Whole-modulator transients stopped during the supply ramp** (startup, settle and dc at tt,
   "timestep too small" at 0.58 us). The benches pushed an ideal 10 uA into ibias from t = 0;
   below about 1 V of supply biasgen's cascoded input diode cannot take it, so the node ran away.
   Fix: the bench's bias current comes up with the supply (a real reference cannot source its
   current before its own supply is up), as a 1 us ramp with vdd.
3. **The noise script read 166 uV at tt.** It integrated the OTA's input-referred density to ten
   times the closed-loop bandwidth; above the loop's bandwidth that density is the output noise
   divided by a falling (and, near 600 MHz, notched) gain, so it rose where nothing real did.
   Fix: the density above the band is weighted by the closed loop's response relative to its
   in-band value (that is, the output noise referred by the in-band gain) and integrated to the end
   of a sweep taken to 10 GHz; the script fails unless the weighted density has fallen by 20 dB
   there. Figure at tt with the same netlist: 22.5 uV (kT/C 11.4, OTA in band 8.8, folded 17.2).
4. **The startup deck printed no figure:** ngspice reads `>` in a control `let` line as output
   redirection. Fix: `gt`/`ge`. The deck also now prints t_us only when both common modes end
   inside the band, so a loop that never settles gives no figure (a failed row), not a made-up one.
5. **Start-up row missed at tt: err_end_mv 20.1.** Both common modes settle by about 2 us after
   the ramp, but int2's output common mode is knocked down by the comparator's common-mode kickback
   (kickback_cm_mv 23 at tt on the comp bench) at every strobe, to 0.880 V against 0.900 V.
6. **OTA-side switch Ron 559 ohm at ss_cold** (switches bench, 0.7-1.0 V, row ron_ota <= 500): the
   PMOS was sized for 0.8 V, but vcmi came out at 0.98 V, where the NMOS is weak. Fix: PMOS 36 um
   (was 24), dummy 18 um: 401 ohm at ss_cold.
7. **Output common mode 6.8 mV (tt) to 9.8 mV (ss_cold) off vcm** (cmfb bench). A plain SC CMFB
   settles to out_cm = vcm + (cmc - vbcm), and the OTA needs its sink gates 5-11 mV off its own
   nominal vbcm. Fix: two more capacitors a side sample out - vcm in p1 and are stacked in series
   with the refresh capacitor in p2, so that offset reaches the output divided by 3: at most
   3.3 mV at every corner, with no added current (cmfb bench, four corners).
8. **bias bench's restart run stopped at 16 ns** ("timestep too small"): with the cascode gate
   forced off, the bench's ideal 10 uA pushed ibias far above vdd. Fix: a clamp diode on ibias in
   the bench, standing for the reference's own limit at vdd. Its first figures were void because
   values of the first run do not survive `reset`; they are kept in `set` variables.
