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
   Fix: the comparator's preamp (entry 9); startup at tt then 2.51 us with 13.1 mV at the end.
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
9. **Comparator common-mode kickback 23 mV on y2** (comp, tt; knocked int2's output common mode
   to 0.880 V in startup). The strongarm's input pair sat on y2 and its channel charge came and went
   with each strobe. Fix: a static lvt pair with 60 kohm poly loads in front of a smaller strongarm;
   its pair stays on, so the strobe moves no channel charge on the input. The bench now drives the
   inputs as int2 does: 1.8 pF a side, 2 kohm in p2, held open in p1. Common-mode kick 0.71-1.17 mV,
   differential 0.05-0.12 mV over the four corners.
10. **A tt mismatch sample gave no decision time** (comp, tt sample 8): at the measured offset +-1 mV
   the output did not toggle. The threshold moved by about 1 mV with the time step: at ngspice's
   default reltol (1e-3, about 1.7 mV on the latch nodes) the millivolt imbalance at the latch is
   not resolved. Fix: `.option reltol=1e-5` in the comp bench; the threshold then agrees at 0.05
   and 0.02 ns steps. The modulator benches still run at the default and share the error.
11. **Comparator offset sigma 8 mV** (comp, tt, 20 samples): the preamp gained only 2.4, and the
   0.6 um2 strongarm pair with its minimum-length latch dominated. Fix: loads 20 k to 60 k (gain 8,
   pl/pr 1.30-1.36 V), preamp pair 8 to 16 um2, strongarm pair 0.6 to 2 um2: sigma 2.2 mV.
12. **q glitched near threshold** (comp, tt, fine ramp: rise and fall 0.3 ns apart) when the latch
   devices went to L = 0.3 um for matching: the slower latch let ol and or fall together past both
   buffers' thresholds. Fix: the latch stays at minimum length.
13. **OTA noise 24.6 uV at ss_hot, pm_boost 46.5 deg at tt** (noise, loop). Per-device .noise of int1
   at ss_hot: the four gain boosters made about 40% of the output noise above the band, peaking near
   300 MHz where their loops had 46 deg; the cmc sinks (std vt, gm/Id 12) another 19%. Fix: booster
   inputs L 0.5 (was 1), booster mirrors lvt, sinks lvt L 3 W 60 (lower gm): 20.0 uV at ss_hot,
   22.1 uV at ff_hot, boosters 55-69 deg at every corner.
14. **OTA gain 74.8 dB at ss_cold** (ota_dc) after that change, with the cascodes lengthened to
   L 0.5 W 140 and the sources cut to W 240. The p booster's output device (nfet, source about
   0.57 V) then had 0.14 V of drain at ss_cold, as the longer p cascode needed more vsg below the
   fold node; and the sources ran 0.07 V above vdsat. Fix: p cascodes L 0.42 W 200, sources back
   to W 360: 83.1-83.3 dB at ss_cold, ss_hot and ff_hot, 87.9 dB at tt.
15. **Output common mode 6.1 mV off vcm at ss_cold** (cmfb) with the lvt L 3 sinks: their lower
   gm/Id turns the mirror's drain-voltage error (sink 0.28 V, vbcm diode 0.75 V) into a larger cmc
   offset. Fix: the vbcm diode W 3.15 (1/19 of a sink): at most 3.2 mV at every corner.
16. **int1_core's netlist carries a stale copy of the ota.** xschem writes the ota subcircuit into
   build/xschem/int1_core.spice, and make remakes that file only when int1_core.sch changes, so
   ota_dc (which reaches the ota through int1_core) kept simulating an older ota, and decks naming
   both cells got two definitions. Fix: every netlist depends on every schematic and symbol in design/,
   so a changed child remakes its parents' netlists.
17. **Gate stoppers extracted as generic poly** (`signoff extract signoff/int1_core.toml int1_core`, first
   layout): the script wrote ota.gds and then int1_core.gds in one Magic session, and the second write
   left out the resistors' marker layer (86/20). Fix: one GDS, build/layout/int1_core.gds, holds both
   cells, and caelum.toml points both cells at it.
18. **Magic DRC: MiM contact narrower than 0.32 um, 12 errors** on the two Cg units: a via4 over a small
   unit's via3 array reads back as narrow cap contacts. Fix: the small units' via4 sits on an m4 tab
   beyond the capacitor.
19. **capm.11, 220 errors** (MiM to unrelated m3 under 1.34 um): the array's slot pitch was 12.4 um and
   the channel stubs came too close to the next column. Fix: vertical pitch unit + 1.6 um, channel 4.6 um.
20. **met4.5b, 918 errors**: Tcl integer division (11 / 2 = 5) shifted the dummies' m4 bridges and the
   channels by 0.5 um. Fix: every halving is written / 2.0.
21. **met1.2 notches of 5 nm at dummy ends**: generator cells were placed at origins rounded to the
   5 nm grid while the script's own geometry used the unrounded ones. Fix: origins rounded first.
22. **LVS: 18 pfet_01v8 against 9, 72 nets against 47**: some via1s had no cut. Magic puts cuts on a
   10 nm grid, and a 0.26 um via1 area has no room for one when its edge falls on an odd 5 nm. Fix:
   via1 areas of 0.28 um.
23. **Magic DRC: P+ poly.1a, 4 errors** on the gate stoppers (res_high_po W 2.85 L 0.5, the kit's
   least length): Magic reads the GDS back with each terminal grown 0.08 um into the body, leaving
   0.34 um of xhrpoly against its 0.35 um rule; KLayout's deck passes them. Fix: L 0.51 um in ota.sch
   and in the layout script (R 1% higher), and in the loop bench's replica of the stopper.
24. **Ports shorted in LVS** (vbcm with ooutp, ibp with ooutn, then osump with osumn) in the first
   two-stack layout: tracks of both stacks ran to trunks at the same height in the shared channel, and
   the m4 joints put m2 pads on trunks that the other stack's tracks cross. Fix: each stack's trunks in
   its own half of the channel, nets of both stacks joined by m4 straps reached by via3 alone.
25. **Two `signoff sim` runs started together in one project folder**: one of them simulated the
   schematic ota (pm_int1 75.35 deg against 71.35 extracted). Runs in one folder are started one at a
   time; the sign-off run itself is one process.
26. **The planted booster fault no longer moved the gain** once the benches simulated the drawn ota
   (ota_dc at tt on a patched copy: 87.86 dB, the clean figure): a slip in ota.sch alone leaves the
   layout as it was. Fix: the patch makes the same slip in the layout script's device table and its
   build is `make build layout`; on a copy the gain fell to 67.35 dB at tt.
