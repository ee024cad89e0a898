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
   Fix: the comparator's preamp (the entry "Comparator common-mode kickback 23 mV on y2"); startup at tt then 2.51 us with 13.1 mV at the end.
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
27. **ota_dc's operating point failed at ff 1.7 V -40 C** (the review case "ota_dc's operating point at ff 1.7 V -40 C"; "timestep too small" after gmin and
   source stepping near vod = -0.05 V). The bench held vod with a unity-gain fixture of ideal
   sources through 1 kohm, a loop of the OTA's full gain, which Newton could not enter from zero;
   successive .op calls also failed where a single one passed. Fix: fixture gain 0.05 (loop gain
   still >= 500) through 1 Mohm, and a 1e12 ohm floor on every node (rshunt): all 21 points at
   every corner and crossing (first cut at ff_cold_lv: 87.48 dB stand-in, 87.55 dB clocked).
28. **The clocked-cmfb gain dipped to 80.5 dB near vod = 0 at ss_cold** (ota_dc, first cut, stand-in
   83.2 dB) when read at the end of p1: the cmfb's p1 kick leaves a 10 ns tail (booster doublet),
   and its residue at the end of p1 varies with vod. Fix: read at the end of p2, where the
   integrator's result is taken: 83.25 against 83.23 dB.
29. **A first clocked ota_dc held its stand-in servo 1 us with 1 S** and rang (cmc +-2 V); with a
   1 Gohm fixture the summing nodes sat 9 mV off vcmi (leakage), lowering tail headroom 419 -> 410 mV
   at tt. Fix: 1 mS servo released before the first clock edge, fixture 1 Mohm: 419 mV again.
30. **Larger capacitors alone hardly lowered the OTA noise** (noise, ff_hot): Cs1/Cf1 x2 took the
   folded part only from 15.5 to 13.4 uV; per-device .noise in bands showed two thirds of it between
   100 MHz and 1 GHz (fold-node noise of cascodes and boosters, and every device's noise through the
   weakly falling output impedance). Fix: more gm in the n pair (240 uA) and a 4 pF output load, so
   the folded part falls with the load and the hump with its square: 8.0 uV at ff_hot.
31. **A uniformly scaled OTA (x1.6, sinks L 4 W 96) left int1's output cm at 1.59 V** (settle,
   ss_hot: step 320 mV): the SC cmfb moves cmc by Cr/(Cr + Cgate) a cycle and 2.2 pF of sink gates
   made that about 90 cycles; it also took pm_int1 in p1 to 56.6 deg. Fix: sinks kept near the first
   cut's gate area, output load set for the p1 margin.
32. **Settling 33.2 ns at ss_cold** (settle, candidate H3): during slewing the n pair steers 480 uA
   into a 380 uA source, the fold node collapses and the p booster rails; 40 uA into about 0.9 pF of
   cascode gate took 5 ns to recover (a +22 mV plateau, then a drop). Fix: booster tails 80 uA:
   26.2 ns (28.5 ns in the final sizes).
33. **Gain 80.5-80.9 dB at ff 1.7 V 125 C after resizing** (core_dc, ff_hot_lv): the p booster's
   mirror load (pfet_01v8_lvt W 4 L 1 at 20 uA) had 0.46 V vdsat against 0.54 V of room below vdd at
   the p cascode gate, so the booster lost its gain. Fix: W 16: 84.7 dB (83.2 with the clocked
   cmfb in the final sizes). The own cause of the review case "Gain at ff 1.7 V 125 C", the p cascode at 0.22 V vds, was eased by W 360 (was
   200) at 140 uA.
34. **Raising vrp by 40 mV to give the p cascode more drain** (MRP1 W 8) made ff_hot_lv worse
   (78.8 dB): the sources fell to 0.09 V of margin and lost ro. Reverted (an attempt at the review case "Gain at ff 1.7 V 125 C").
35. **pm_int1 61 deg in p1 at ff_hot** (loop) with the p booster's crossover (115 MHz) below int1's
   p1 crossover (152 MHz). The p cascode at L 0.35 gave 66 deg but 80.0 dB at ff_hot_lv; booster
   tails 120 uA gave 63 deg but 79.5 dB (mirror headroom). Fix: sources at L 1 (W 365, drain
   capacitance down a third on the fold node): 64.7 deg at ff_hot, 62.9 at ss_hot_plow.
36. **Output common mode 7.5-10 mV low** (ota_dc ramp and startup at tt: 22.7 mV peak against the
   20 mV band) with the vbcm diode at 1/24 of the resized sinks: cmc settled 20-26 mV below vbcm.
   Fix: diode re-centred (now L 2.5 W 2.8 for L 2.5 W 60 sinks): -4.9 .. +5.1 mV over the four
   corners (first cut, same bench: -3.3 .. +4.5), start-up 3.2 us at tt, 3.9 us at ss_cold.
37. **Settling 30.64 ns at ss_hot against the 30 ns aim** (settle, H10; H8 had 29.83 with the L 3
   sinks). Probed fold nodes and booster outputs (a copy of the ss_hot deck): the step's slewing drives
   fpn from 1.38 V to 0.47 V for 2-16 ns (the n pair's 480 uA exceeds the 380 uA source), the p
   booster's output gpn rails at vdd (1.70 V) and comes back at about 0.13 V/ns (its 80 uA tail into
   the p cascode's gate), leaving a -5.6 mV undershoot at 21 ns that then decays with the closed-loop
   time constant (fcl 51 MHz, 3.1 ns) through the 0.2 mV band at 30.6 ns. Faster p boosters (H11 100 uA
   tails: 31.61 ns; H12 wider inputs: 31.12 ns) recover sooner but undershoot deeper, and H12 raised
   int1's p1 crossover (pm_int1 at ss_hot_plow 62.90 -> 61.88). Not fixed: the cure is a fold node
   that does not collapse (sources above the n tail, about +120 uA a side for int1, about 0.4 mW with
   int2 at half bias: power would reach about 4.2 mW) or a slew clamp on the fold node; left for a
   next step with the layout.
38. **pm_int1 62.90 deg at the crossing ss_hot_plow** (loop, H10; 67.90 at ss_hot, caps low make int1's
   p1 crossover 152.5 MHz against the p booster's 112.7 MHz). On the drawn core it reads 63.3 deg
   (loop, extracted, ss_hot_plow). A series resistor in each 4 pF output load (a zero near
   200-400 MHz) gives 72.2 deg at 100 ohm and 77.8 deg at 200 ohm, but costs settling (31.90 / 33.31 ns
   at ss_hot) and noise (14.92 / 15.32 uV at ff_hot, the folded part 7.95 -> 10.2 / 10.8 uV, since the
   load no longer rolls the output noise off above the zero). Not adopted: it only pays once the
   settling of the entry "Settling 30.64 ns at ss_hot against the 30 ns aim" is mended (then about 50-100 ohm buys 4-9 deg).
39. **Every loop row "not measured" on the drawn core** (loop, ss_hot, extracted: "loop gain 3.54e-27
   at 1e+04 Hz: no gain to cross over with"). signoff renames a probe path such as xdut.x1.n to the
   drawn netlist's xdut.x1_n only where the drawn cell's instance stands in the deck itself; the bench
   reached int1's ota through a SPICE level (xi1.xcore.x1.gnbp), so the booster probes sat on new,
   unconnected nodes. Fix: integrator1.sp holds the switch network apart (integrator1_switches), and
   the loop and noise benches place int1_core beside it; integrator1 joins the two. int2's probes
   resolve as they are, since the ota's own extraction keeps its net names.
40. **Booster crossovers halved on the drawn core** (loop, ss_hot, extracted): n booster 114 MHz
   against 261 MHz on the schematic, p booster 80 against 112 MHz, with 52-83 fF of wiring on booster
   nodes whose own device load is about 100 fF. The boosters' outputs ran on trunks the whole stack
   height, with the gate stoppers at the bottom of one stack and the cascodes at its top. Fix: the
   boosters, cascodes and stoppers level at the top of both stacks, and each m4 strap placed where its
   two trunks already run: n booster 134 MHz, pm_boost 58.3 deg (schematic 55.8), pm_int1 66.8 deg
   (schematic 68.0). The schematic's booster nodes carry no wire load, so some loss stays.
41. **Extracted transients three times slower than the schematic** (dc at tt: 15.6 minutes on one
   thread against 3.9): Magic extracts a multi-finger transistor as one device a finger, 396 devices
   in each drawn OTA against 46 in the schematic. Fix: make extracted merges each transistor's
   parallel fingers into one device (summed width, nf the finger count, junction areas summed side by
   side; layout/merge_fingers.py, with tests), and caelum.toml simulates that netlist: 4.0 minutes.
   The merged and unmerged netlists gave 0.061 and 0.053% FS on the same dc run at tt.
42. **Clocks bench overstated the non-overlap** (clocks, every corner, schematic). Its 1 pF lumped
   capacitors on every phase line were about twice the real gate load (a tg_in is 24 um2 of nfet
   and 31 um2 of pfet gate), so the phase drivers' edges were slow and the bench read 1.11-2.05 ns.
   The same clkgen loaded by the switch cells that hang on each line in the modulator gave
   0.70 ns (ff_cold) to 1.43 ns (ss_hot), and tt 0.93 ns: the 1 ns row missed at tt, ff_hot and
   five crossings. The startup deck's own waveforms agree: 0.65 ns (p2d to p1) and 0.76 ns (p1d
   to p2) at ff_cold, 0.85/1.00 ns at tt. Fix: the bench now hangs the real cells (tg_in, tg_ota,
   tg_small, cmfb, as integrator1/2 use them) plus 40 fF of routing a line on each phase line.
43. **Non-overlap margin at ff 1.9 V -40 C** (clocks). The long-L inverter pair (L 0.8) spread 2.06:1 over the
   corners (0.70-1.43 ns); a gate-delay chain long enough for 1.3 ns at ff would give 2.7-2.9 ns at
   ss. An RC of res_high_po into a MIM capacitor spread as much (ss res/cap high pair with ss
   transistors in the corners): 1.14-2.39 ns for 20 k and 5x5 um. Fix: res_high_po W 0.35 L 23
   (about 21 kohm) into an nfet_01v8 gate capacitor (W 4 L 2, about 70 fF, which spreads little),
   between two plain inverters: 1.55-2.58 ns over the four corners and eight crossings.
44. **int1's output common-mode glitch** (startup at ff_cold, schematic: y1 CM -22.1 mV for
   0.14 ns, 1.9 ns after each clock fall; tt -12.3 mV). Cause, from the startup deck's waveforms:
   when p1d opens, tg_in's channel charge lands on the bottom plate of Cs1, and with the top plate
   already open both plates float and step together by -120 mV (common mode). p2 then joins the
   top plates to the summing nodes 0.2 ns before p2d drives the bottom plates, so the summing
   nodes' common mode drops 18 mV and the outputs follow it through Cf1 until p2d restores the
   plates. The same step follows the DAC switches' opening at the end of p2 (into vcmi at p1).
   The switches bench, driving an int1 plate pair from clkgen, reads that step (float_cm_mv):
   68-219 mV over the 12 corners, worst ss_cold_hv. Fix at the cause: half-size dummies (nfet W 24,
   pfet W 44) on tg_in's b side, which the integrators put on the bottom plate: the step is
   2.2-18.8 mV over the 12 corners; tg_in's held-capacitor injection -45..+10 fC becomes
   -5.3..+1.5 fC (the bench now puts the capacitor on b, as the integrators do). Ron unchanged.
   In the modulator (startup deck, with the new clkgen as well): y1 CM peak -22.1 -> -8.9 mV at
   ff_cold, -12.3 -> -5.4 mV at tt; startup err_end 22.0 -> 8.6 mV at ff_cold (t_us 2.71, was
   no figure), 12.0 -> 7.2 mV at tt (t_us 2.80). What is left at ff_cold is a -5 mV plate step
   and the CMFB switches' charge at p1's fall (cmc moves 0.5 mV).
45. **cm_error read at the sampling instants misses at ss_cold** (cmfb bench, new form: clkgen
   clocks, CM read at the clock edges where each phase ends). The average that the bench printed
   (-3.2 mV at ss_cold with ideal clocks; -3.83 mV with clkgen) hides that the output CM sits
   2-3 mV lower at the end of p1, where the second integrator samples: -5.16 mV at ss_cold
   (row +-5 mV), -3.52 mV at tt.
   **Cause and mend.** The waveforms (tt, cmfb bench) show cmc the same in p1 and p2
   to 0.02 mV while the output CM differs by 2.4 mV: the SC CMFB's capacitors sample the output in
   p1, so p1's end sits at vcm + (cmc - vbcm)/3 exactly (-1.73 mV from cmc - vbcm = -5.05 mV at
   tt; at ss_cold cmc - vbcm = -11.8 mV, hence -5.16 mV), and p2's CM is higher by the OTA's own
   CM shift when the sampling capacitors' top plates join the summing nodes. So the p1-end error
   is the OTA's sink offset (cmc against its vbcm replica) divided only by 3. The keeper integrates
   out - vcm continuously, so the DC CM no longer depends on that offset: cm_error (sampled) -3.52
   -> -1.84 mV at tt, -5.16 -> -3.18 mV at ss_cold. Ripple (all instants) 8.77 mV tt, 14.59 mV
   ss_cold; sampled ripple 2.47 / 3.25 mV. The OTA's resizing will move cmc - vbcm; the keeper
   makes the row depend on its own offset (about 1 mV systematic) instead. Not yet run: the
   cm_error row with mismatch samples (the keeper's pair and mirror are small: L 2 W 2 lvt pfets,
   L 8 W 0.42 nfets).
46. **The first keeper turned a differential swing into a common-mode error** (keeper DC check:
   cmfb cell with its outputs forced to vcm +- d, current into cmc held at 0.6 V, tt). The first
   keeper put both outputs and both vcm devices on one tail, so it compared exp(outp)+exp(outn)
   with vcm: with d = 50 mV a side it read as -20 mV of common mode, and at d >= 150 mV its whole
   tail (45 nA) pulled cmc down, against the SC loop. Fix: two pairs, each output against vcm on a
   tail of its own, the output sides summed into the mirror (a swing is odd in each pair and
   cancels): at d = 150 mV a side the keeper's current moves by 0.4 nA at tt (was 37 nA). Its
   rescue (an nfet follower from each output into cmc) conducted with one output high (18.5 nA at
   ff_hot, d = 300 mV); now the two are in series, so only both outputs high (power-up) turn it on.
47. **Keeper offset 4-6 mV and no operating point at ss_cold** (same DC check; cmfb bench ss_cold:
   "Transient op failed"). The lvt L 4 mirror's diode sat at 0.41 V (tt) against cmc at 0.6-0.75 V,
   so the mirror's output side sank more: the keeper's zero was +2.0 (ss_cold), +4.0 (tt), +6.0 mV
   (ff_hot). A mirror of std vt L 8 W 0.42 puts its diode at 0.50-0.68 V, near cmc: zero -1.25,
   -0.37, +0.56 mV. Separately, the nfet_01v8 L 20 bin gave NaN at ss -40 C with its source lifted
   (a series stack) and a singular body node in the keeper's reference: the reference is now one
   std nfet L 8 W 0.42 (ss_cold op converges in 2 s), mirrored 1/10 into each pfet tail (L 20 W
   0.42 from W 4): 57-64 nA a tail over ss_cold, tt, ff_hot. Still open: with a large swing at
   ss_cold (d = 150 mV a side) the tails' drain voltages differ and the keeper pulls cmc by -7 nA
   (about -7 mV of its own zero); the SC loop dominates there, but the modulator's dc deck should
   show whether it matters.
48. **Late clock** (cmfb bench, new case: supply ramped 0.1 -> vdd in 1 us, clock held low until
   11 us, then run). Without a keeper both output common modes drift to about 1.76 V and take 27
   cycles. With the keeper: CM at the end of the hold +1.13 mV (tt), +0.56 mV (ss_cold); within
   20 mV of vcm 3 cycles after the clock starts (tt, ss_cold). The ramp starts at 0.1 V because at
   0 V the kit's models give no operating point at -40 C (the run stopped there at ss_cold).
   Cost: ota_gain unchanged (87.85 dB tt, 83.26 dB ss_cold; the ota_dc bench has no cmfb cell, and
   the keeper only adds gates on the outputs). pm_cm (loop bench) 75.37 deg at tt, 82.04 at ss_cold,
   against 90.16-92.67 deg at tt without the keeper (int1 in p2, where only the 67 fF sense
   capacitors carry the CM loop's proportional path, loses 17 deg to the keeper's integrating
   path). Row >= 45 met; a weaker keeper would give some back at the cost of the margin of the entry "cm_error read at the sampling instants misses at ss_cold".
49. **Start-up at tt 4.75 us against 2.8 us before the keeper** (startup, tt, extracted core; limit
   5 us): the common modes settle by 3.6 us, then int2's output common mode dips by 24 mV for about
   0.4 us near 5.6 us. A copy of the run with the keeper's outputs taken off cmc shows no dip and
   settles by about 4.2 us (3.2 us from the ramp's end). The keeper's internal nodes carry about
   60 nA into the gates of its L 8 and L 20 devices, so after the start-up's excursion (+0.9 V, then
   -0.3 V of common mode) they return over microseconds and push cmc late. Not mended: the row is met
   at every corner (2.85-4.75 us) and the late clock and late bias rows too, but the keeper's
   internal nodes want a faster return (more current in its reference, or a reset while the
   supply ramps).
50. **Start-up at ff 1.9 V -40 C gave no figure** (startup_ff_cold row, `signoff run
   signoff/caelum.toml`, extracted core: "a common mode is outside 20 mV within the last 10
   sampling instants"; int2's output common mode dipped to -30 mV at 6.5 us, int1's to -42 mV at
   3.3 us). Cause, from a copy of the run with the keeper's nodes saved: the keeper's tail gate kb
   (diode MKBD, L 20 W 4, with the two L 20 tails, about 97 um^2 of gate) follows vdd up the ramp
   and is then discharged by the reference nfet's tens of nA alone. At ff -40 C it reached the
   tails' threshold only at 6.3 us; the tails then switched on, the mirror node kd rose from 0.14 to
   0.62 V within 0.3 us and the keeper's current stepped into cmc. This is also the dip of the entry "Start-up at tt 4.75 us against 2.8 us before the keeper"
   (tt, 5.6 us).
   - Attempt 1: MKBD and both tails at L 4 (W unchanged). The same ff -40 C run settles 1.75 us
     after the ramp's end, kb at its operating point by 2.3 us (L 2: 1.85 us). In the sign-off run
     start-up became 1.85-2.85 us over the four corners (tt 2.15, was 4.75), but pm_cm fell to
     42.75 deg at ff_hot and 48.82 at tt (int1 in p2; row 45): an op of the cell (vbcm 0.63 V) gives
     46 nA a tail at tt against 30 nA at L 20, since the short tails lose less to their narrow width.
   - Attempt 2: MKBD at W 8 (tails 33 nA at tt, 42 nA at ff_hot, as at L 20). `signoff sim
     crossings/crossings.toml loop startup` at tt, ff_hot, ff_cold: start-up 1.85-2.35 us, but
     pm_cm 39.14 deg at ff 1.9 V -40 C (56.22 tt, 52.57 ff_hot). The keeper is an integrator into
     cmc beside the sense capacitors' proportional path, so it puts a zero at gm / (2 pi 67 fF),
     about 0.7 MHz at tt for 0.31 uS a device (op) and higher at cold, against that loop's crossover
     of 1.6-2.6 MHz in p2.
   - Attempt 3: tails at L 12 (about a third of the current, copies of the runs with the cell's
     netlist edited): pm_cm 71.75 deg at ff_cold, but at ss_cold late_clock 1.65 us (row 1.6) and
     start-up 4.70 us: the keeper's current also drives the recovery.
   - Attempt 4: attempt 2 with the keeper's pairs at L 8 W 0.42 instead of L 2 W 2 (strong
     inversion: 0.6 of the gm at the same current, op at tt). Copies of the runs gave pm_cm 58.1 deg
     at ff_cold, 69.3 ff_hot, 72.5 tt, with start-up and late-clock rows met; but `make crossings`
     then found the higher source-gate voltage taking the tails' headroom at cold and low supply:
     ota_gain_cmfb -1.60 dB at ss 1.7 V -40 C and -2.10 dB at ss_cold_plow (row +-0.5; -0.02 dB with
     L 2 W 2 pairs in the same deck), and the operating points of loop and noise at ff_cold and of
     ota_dc at ss 1.7 V -40 C failed ("Transient op failed"; with L 2 W 2 pairs the same decks
     converge). Reverted.
   - Attempt 5: attempt 2 with the sense capacitors CCP and CCN at 8 x 8 um (about 140 fF, to put the
     keeper's zero lower and the crossover higher): ff_cold's loop operating point failed, and at
     ss_cold late_clock took 1.70 us (row 1.6): the larger sense capacitor slows the SC network's
     refresh. Reverted.
   - Kept: attempt 2 (MKBD L 4 W 8, tails L 4 W 0.42, pairs L 2 W 2), which mends the start-up at
     its cause and meets every row at the four corners. pm_cm at ff 1.9 V -40 C, 39.1 deg, is a row
     of its own (pm_cm_ff_cold) and stands in signoff/pending.
   - Attempt 6: attempt 2 with the keeper's pairs at L 4 W 0.5 (between attempts 2 and 4 in
     inversion level; a copy of the project, `signoff sim crossings/crossings.toml loop` at ff_cold,
     ff_cold_lv and tt, and ota_dc at ss_cold and ss_cold_plow): pm_cm 52.1 deg at ff 1.9 V -40 C
     (52.1-66.6 over the three), but ota_gain_cmfb -0.86 dB at ss_cold, a sign-off corner, and
     -1.19 dB at ss_cold_plow (row +-0.5). Not kept.
   - Analysis: the keeper's zero is its pairs' gm over the 67 fF at cmc, and at -40 C a
     subthreshold pair's gm rises as kT/q falls. Less gm at the same current costs the pairs'
     source-gate voltage, which the keeper's tails lose at ss 1.7 V -40 C (attempts 4 and 6); less
     current slows the recovery that the keeper drives (attempt 3, late_clock); a larger sense
     capacitor slows the SC refresh (attempt 5). So with this keeper the row stayed unmet at 39.1
     deg. Correction: a source resistor costs I R of headroom only in series with a shared tail.
     Between the sources of split tails (a tail on each source of a pair) it carries no current at
     balance and costs none; that keeper is the entry "The common-mode loop was underdamped at ff 1.9 V -40 C", which meets the row.
51. **ota_dc's operating point failed again at ff 1.7 V -40 C** (row ota_gain_ff_cold_lowvdd,
   `signoff run signoff/caelum.toml` after the keeper change of the entry "Start-up at ff 1.9 V -40 C gave no figure": "Transient op failed" at the
   stand-in point vod = -0.10 V only; the same bench converged with the L 20 keeper). The keeper's
   nodes carry tens of nA through long devices, and with the cmfb's floating plates the 1e12 ohm
   floor left the Newton iteration too little to hold on to. Fix in the bench: rshunt 1e10 ohm. All
   21 points converge at that corner, with the keeper's nodes within 1 mV of the 1e12 solution at
   the points that converged before; the gain moves by 0.04 dB at tt (89.90 -> 89.86) and 0.02 dB at
   ff_hot (`signoff sim signoff/caelum.toml ota_dc`, four corners and both low-supply rows).
52. **The model's first integrator went to nan on the second cycle** (nominal parameters, no
   noise, `vvp build/model/caelum_tb`). The noise generator turned its 53-bit draw into a real with
   `$itor`, which takes a 32-bit integer, so the uniform draw could fall outside (0, 1) and its
   logarithm be nan; zero noise times nan is still nan. Fix: `real'()` on the whole draw, and a test that
   recovers the noise samples from the model's own states (sigma within 2%, white, in-band rms
   within 6%).
53. **The model read a table path as a number** (nominal parameters: "'nominal.transfer' is not a
   number"). Icarus compares a `case` on a string variable with string labels as bit vectors of
   unequal width (vvp: "%cmp/u operand width mismatch"), so keys fell into the wrong branch. Fix: an `if` chain of string equalities,
   and a test that drops each of the 17 keys in turn and expects the run to fail naming it.
54. **The model's ota transfer deck took 5.5 minutes at tt** (`benches/model_ota.sp`, first cut:
   both otas in their p2 loads with the cmfb cells and a servo, 53 `op` + `ac` points; `signoff
   sim signoff/caelum.toml model --corner tt`). Every dc point failed its direct Newton iteration and
   went through gmin stepping, about 3 s a point, because the cmfb's floating plates leave only the
   1e10 ohm floor on their nodes. Fix: at dc the cmfb is capacitors on the outputs, so the deck leaves
   it out and the servo alone holds the common mode (ota_dc's gain_cmfb_diff_db row compares the
   servo with the clocked cmfb over +-0.5 V); one dc sweep at the 27 ac levels gives the transfer.
   A point still costs about 1.3 s whatever the step (0.01 and 0.05 V tried), and the deck now takes
   66 s at tt, beside model_coef's 5 minutes.
55. **The settling fit tripped on int1's ringing tail** (`meas/blocks.py`, first cut fitting
   ln|error| between 10% and 1% of the step, on model_coef at tt): int1's 0.14 V steps overshoot to
   within 1% at 9 ns, come back out to 4% and settle from there, so the fit window held two points.
   Fix: tau from the last times that the error leaves 10% and 0.1% of the step,
   tau = (t_0.1% - t_10%) / ln 100, which holds for an exponential tail and is indifferent to ringing
   above it; the slope is taken only after the point farthest from the final value, so that the
   wrong-way kick as p2 opens is not read as slewing. Known-answer tests with a kick and with ringing.
56. **The comparator deck had no flop inside a command bench** (model bench, comp block: "unknown
   subckt sky130_fd_sc_hd__dfxtp_1"). A command bench's $SIGNOFF_NETLIST holds the listed cells
   only, where a deck bench gets the kit's standard cells it uses as well. Fix: `meas/spicerun.py`
   adds the kit's subcircuit of each sky130_fd_sc_hd cell that a deck names, from the kit's library.
57. **The noise bench's operating point failed at ff -40 C** (crossings ff_cold, ff_cold_lv and
   ff_cold_phigh of `make crossings`: "Transient op failed", nan on every node at ff 1.7 V -40 C).
   As in the entry "ota_dc's operating point failed again at ff 1.7 V -40 C", the cmfb keeper's nA nodes left the Newton iteration too little to hold on to.
   Fix in the bench: rshunt 1e9 ohm (1e10 mended ff_cold only). The noise at tt is 10.47 uV either
   way, and the three crossings give 9.65, 9.65 and 8.71 uV (`signoff sim crossings/crossings.toml
   noise`, those corners and tt).
58. **The cmfb bench's operating point does not converge at ss 1.7 V -40 C with the passives low**
   (crossing ss_cold_plow, `signoff sim crossings/crossings.toml cmfb`): gmin and source stepping
   fail, and ngspice's transient fallback ran 24 minutes without ending. A floor conductance of
   1 Gohm, as in the noise bench (the entry "The noise bench's operating point failed at ff -40 C"), makes it fail at once instead, and moves tt's cm_error
   from -1.25 to -2.34 mV (the keeper's nA nodes load on it), so it was not kept. Not mended: the
   cmfb row has no figure at that crossing. The modulator itself starts there from its supply ramp
   (start-up 3.60 us, late clock 1.35 us in the crossings table).
59. **int1_core was two islands** (`make layout`, the core as first drawn): the script labelled the
   ota's pins as ports of their own (inp as osumn, inn as osump, outp as ooutp, outn as ooutn), and
   only spice/integrator1.sp joined them to the plates. osump sat at (95.8, -88.3) um and the array's
   sump line at y = 38.7 um from x = 222 um; ooutp at (94.8, 43.4) um and the array's outp line at
   y = -162.3 um. No extracted netlist held those wires, and LVS could not see a swapped pair, since
   the schematic held the same split. Fix: three cells from the one script. `ota` is unchanged (its
   cell XORs empty against the previous GDS on every layer); `int1_array` holds the capacitors and
   every wire of the four joins, up to landing pads that lie on the ota's pins (the summing joins up
   the pin's own trunk column on m3, then m4; the output joins from their collected lines up two
   m4 risers between the load units and the array, back over the ota on m4 and down onto the pin);
   `int1_core` places both at one origin and labels its ports. A bench can place the two leaves
   side by side and simulate the same wires. The parent is spice/int1_core.sp.
60. **Magic and KLayout m4 spacing in int1_array, 15,447 met4.2 errors** (`signoff run
   signoff/int1_core.toml --only drc,lvs`, first cut of the m4 buses): cap_mim_m3_1 draws its capm
   0.73 um left of its cell's origin and brings the bottom plate up to a 0.48 um m4 strip at its right
   edge, 8.71 um right of the origin. The first bus began 0.09 um from that strip, and the output
   risers ran 0.13 um past column 1's capm edge onto its top-plate m4. Fix: the first bus 1.4 um past
   the unit's half side (0.49 um clear), the risers 1.0 um short of column 1's slot.
61. **capm.11 in int1_array, 18 errors** (same command, next run): the stub to a channel's fourth
   bus ended 1.22 um from the next column's capm, where unrelated m3 needs 1.34 um. Fix: the channel
   keeps 1.2 um right of its last bus; the column pitch is 29.0 um.
62. **xschem refused int1_array.sch with exit 10** (`make build`: "Unmatched subcircuit schematic pin
   direction: outp, opin <--> inout"): the pins copied from int1_core.sch were opin, the new symbol's
   inout. Fix: iopin in the schematic.
63. **The array's column buses were about 54 ohm in series with Cf1** (first drawn core, 0.4 um
   m2, about 170 um). Sheet resistances from the kit's Magic tech file
   ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract styles, mohm/sq typical / high-end /
   low-end): met1 and met2 125 / 145 / 105, met3 and met4 47 / 56 / 38, met5 29 / 36 / 21. Then
   170 / 0.4 = 425 squares of m2: 53 ohm (62 at the high end). Fix: the column buses are m4, 2.4 um
   wide, in a 13.4 um channel (four buses at 2.8 um pitch). The longest, as drawn from the far edge
   of its collected line to 0.5 um past its top tap, is 171.4 um: 71.4 squares, 3.36 ohm typical and
   4.00 ohm at the high end. The collected lines under the array widened from 0.6 um to 3.0 um of m3
   (longest 257.8 um: 4.04 ohm, 4.81 at the high end). The output joins: risers 2.5 um of m4,
   214.3 and 220.7 um (4.03 and 4.15 ohm), runs 2.4 um of m4, 101.9 and 99.3 um (2.00 and 1.94 ohm).
   The summing joins are 0.5 um m3 up their trunk columns, 127.6 and 129.0 um (12.0 and 12.1 ohm),
   and carry only the input pairs' gate charge. Vias are left out. The cost is area: the column pitch
   goes from 22.06 to 29.0 um, and int1_core from 91,246 um^2 (433.9 x 210.3 um) to 116,839 um^2
   (493.6 x 236.7 um). Extraction stays capacitance only, so no bench sees these resistances.
64. **LVS is blind to dummies** (`signoff run signoff/int1_core.toml --only lvs` on netlists
   edited for the test, then restored): with 19 of the array's 32 dummies in its schematic, and one
   of the ota's dummy groups at 3 fingers of the 4 drawn, all three cells still matched, since
   shorted dummies are dropped. So the schematics now hold what is drawn, count for count, by
   construction: int1_array.sch has the drawn ring's 32 units (two ring columns of 10, two ring rows
   of the 7 core columns, less the two Cg slots), and ota.sch gains MD1-MD8, the 60 dummy fingers
   that the script draws at the ends of its matched rows (4 on bntp, 4 on bntn, 8 on tp, 8 on tn,
   36 on vdd and vss), each group one shorted device of its drawn model, L and finger width. Since
   LVS cannot hold these counts, `make extracted` runs layout/dummies.py on each leaf: it counts the
   shorted dummies of the schematic and of the extracted netlist by model, net, bulk, L and finger
   width, and fails on any difference (60 in the ota, 32 in int1_array).
65. **signoff cannot match int1_core without its leaves** (`signoff run` on a configuration listing
   int1_core alone, `--only lvs,pex`: "the schematic of int1_core has no .subckt ota, which int1_core
   uses"). The parent's SPICE takes its subcircuits from the other listed cells, so
   signoff/int1_core.toml lists ota and int1_array as well. A bench that names int1_core gets its
   flat extraction (core_dc's cells.spice holds one int1_core subcircuit with both leaves' devices
   and probes such as x1_tn), so a listed parent hides its leaves' own extractions from that bench.
   A bench that must break the loop at the leaves' boundary lists the two leaves, not the parent, and
   places them itself.
66. **The model and agree benches took 705-829 s a corner, over half of the sign-off's 47-55
   minutes** (`.ci/run`, commit c0660db; `signoff sim signoff/caelum.toml model --corner tt -j 1`
   took 13m20s at tt and 13m22s at ss_hot on a shared machine, 2026-12-24 04:52-05:24 UTC). The
   coefficient run came up from a supply ramp and ran 5 us of start-up and 6.5 us of both
   integrators with int1's load, one thread; the settle run had 3 us of start-up at a 0.2 ns step.
   Neither row reads the start-up. Fix: the block runs start from their operating point with the
   supply and bias already on and the integrator outputs at vcm (`.ic`, since the otas' inputs float
   at dc and leave the outputs anywhere), settle 1 us, and read records of 8 cycles a segment;
   int2 runs alone with the comparator (model_int2.sp, two segments), so that the decks run side by
   side, longest first, three at a time. Parameters, present (old benches) against new, model bench:

   | parameter | tt old | tt new | ss_hot old | ss_hot new |
   |---|---|---|---|---|
   | a1 | 0.39986 | 0.39994 | 0.39985 | 0.40050 |
   | g | 2.5209e-3 | 2.5204e-3 | 2.6176e-3 | 2.6187e-3 |
   | full scale (mV) | 299.86 | 299.86 | 299.89 | 299.44 |
   | a2 / b2 over a2 (mV) | 0.24995 / 299.97 | 0.25011 / 299.75 | 0.25005 / 299.83 | 0.25006 / 299.93 |
   | tau1 (ns) / slew1 (V/us) | 3.144 / 69.05 | 3.149 / 69.14 | 2.568 / 57.16 | 2.538 / 55.64 |
   | tau2 (ns) / slew2 (V/us) | 4.337 / 16.97 | 4.350 / 17.08 | 5.201 / 13.19 | 5.227 / 13.49 |
   | t_int (ns) | 47.47 | 47.46 | 46.87 | 46.89 |

   The otas' transfer, the comparator and the noise are the same runs and did not move. a1 moves by
   at most 0.16% (ss_hot): the states now swing about 0 V rather than from where the start-up left
   them (+0.1 V), and the shorter segments reach 0.16 V rather than 0.32 V. Times on the same
   machine, under the same load (7-9 runs on its 8 cores): model 3m49s at tt and 3m54s at ss_hot;
   agree 20m16s at tt, of which the untouched dc deck took 19m52s and the blocks ended 13 minutes
   before it. The 200 s aim for the model bench is not met under that load: its six decks are about
   9 minutes of one-thread work (coefficient run 145 s, settle 117 s, ota 102 s, int2 73 s,
   comparator 72 s, noise 38 s at tt), so three threads take at least 3 minutes there, and the
   five model records (four seeds and the -3 dBFS tone) 12-25 s more. The agree bench at ss_hot took 18m58s,
   22 s more than its dc deck; its row moved from 0.021 to 0.106% FS (limit 1): the model's full
   scale of 299.44 mV reads +-150.10 mV where the transistors read +149.78 / -149.79 mV. At tt it
   reads 0.025% FS (0.026 before).
67. **A 0.5 us settle from the operating point was too short at ss_hot** (model bench at ss_hot,
   first cut): y1 still crept by 0.2 mV a cycle while held, so the settle run's tau1 read 3.77 ns
   against 2.57 and its t_settle 35.16 ns against the row's 35 (33.3 with the supply ramp); in the
   coefficient run the first cycles' residuals reached 0.12 mV and a1 read 0.40094 (+0.27%).
   Fix: both settle 1 us before their first segment (t_settle 33.35 ns, tau1 2.54 ns, a1 0.40050;
   1.5 us gave 33.95 ns, so the settle figure itself carries about +-0.3 ns with the start). The
   settle row at the four corners, from the model bench's settle runs: 28.09, 30.45, 33.35 and
   25.73 ns (tt, ss_cold, ss_hot, ff_hot); the crossings' settling figures are still from the
   supply-ramp deck and were not rerun.
68. **The common-mode loop was underdamped at ff 1.9 V -40 C** (pm_cm_ff_cold, 39.1 deg with entry
   50's keeper; a kick of 20 uA for 10 ns into each of int1's outputs with the clocks running left a
   sampled undershoot of 36% there against 16% at tt). Cause as in the entry "Start-up at ff 1.9 V -40 C gave no figure": the keeper is an
   integrator into cmc beside the sense capacitors' proportional path, so its zero sits at
   gm / (2 pi 67 fF) per pair device, and a subthreshold pair's gm rises as kT/q falls. Fix:
   split tails with degeneration. Each pair gets a tail on each source (four pfets L 8 W 0.42 from
   kb) and a res_high_po resistor between the two sources, which carries no current at balance; a
   pair's transconductance becomes gm / (1 + gm R / 2). Attempts, each `signoff sim` of the bench
   at the corner named (int1_core extracted, cmfb schematic), folders build/k_*:
   - R 1 Mohm (W 0.35, L 1000): pm_cm 51.46 deg at crossing ff_cold (k_r1m); kick at tt 15.45%
     (k_kick1).
   - R 2 Mohm: pm_cm 58.12 deg at ff_cold (k_r2m), 68.96 at ss_cold and 59.19 at ff_hot (k_l2m_b);
     crossings (k_lx) ff_cold_lv 60.34, ff_cold_phigh 67.64, ff_hot_lv 61.11, ss_cold_hv 66.36,
     ss_cold_plow 58.90, ss_hot_plow 73.65. But start-up at ss_cold gave no figure (int2's output
     common mode at -26 mV at 6.85 us, inside the last ten sampling instants; k_su2m), late clock
     1.55 us. A copy of that run with the keeper's nodes saved showed the cause: int2's tail gate kb,
     coupled up to vdd by the pfet gates during the ramp, was discharged by its reference alone from
     1.70 V at 1.0 us to 0.61 V at 4.75 us; only then did the 15 nA tails charge the pairs' sources
     (with their n-wells) from 0.05 V to 1.48 V, and at 6.7 us the mirror node kd rose from 0.17 to
     0.47 V and the keeper's current stepped into cmc: the dip of the entries "Start-up at tt 4.75 us against 2.8 us before the keeper" and "Start-up at ff 1.9 V -40 C gave no figure", later.
   - R 3 Mohm: pm_cm 61.58 deg at ff_cold (k_r3m), 68.19 tt, 82.38 ss_hot (k_l3m_a); late clock
     1.60007 us at ss_cold (row 1.6; k_su3m). The keeper's gain near balance also drives the return
     from a held clock.
   - Tails L 4 (four), kb's diode MKBD L 2 W 4, R 3 Mohm: pm_cm 55.93 deg at ff_cold (k_lf_cold);
     start-up 5.15 us at ss_cold, the dip now at 6.05 us (k_su_f); ota_gain_cmfb -0.68 dB at ss_cold
     (k_od_f).
   - The same with a 0.2 pF MIM capacitor from kb to vss (CKB), so that kb rises with the supply
     only to about its operating point and the tails conduct from the ramp on: start-up 2.95 us at
     ss_cold, no late dip (k_su_ckb). Kept.
   - Tails L 8, MKBD L 4 W 8, R 2 Mohm, CKB: start-up 3.00 us, late clock 1.60007 us at ss_cold
     (k_su_g); ota_gain_cmfb -0.685 dB at ss_cold (k_od_g), -0.670 dB in a copy of that run at entry
     51's 1e10 floor, so not the floor. The clocked ramp's output common mode rises from 0.8977 V at
     vod 0 to 0.9086 and 0.9089 V at vod -0.53 and +0.52 V (ota_dc_ramp.dat): with a full swing one
     tail of each pair sends its current through the resistor, and the keeper's balance moves with
     I R.
   - R 1.5 Mohm (with CKB): pm_cm 55.09 deg at ff_cold (k_l15); start-up 2.95 us, late clock
     1.50 us at ss_cold (k_su15); ota_gain_cmfb -0.571 dB at ss_cold (k_od15). Not kept.
   - Kept: R 1 Mohm, tails L 8, MKBD L 4 W 8, CKB 0.2 pF. `signoff sim signoff/caelum.toml loop
     kick startup cmfb` and `ota_dc` at the four corners (k_fin, k_fin_od) and `signoff sim
     crossings/crossings.toml loop` at the eight crossings (k_xloop). pm_cm 61.59 tt, 65.16 ss_cold, 78.77 ss_hot, 55.39 ff_hot (was 56.2, 69.6,
     73.9, 52.6); ota_gain_cmfb -0.04, -0.40, -0.28, -0.04 dB; start-up 2.30 us tt, 2.85 ss_cold;
     late clock 1.40 tt, 1.55 ss_cold; late bias 2.95 tt, 3.30 ss_cold; at ss_hot and ff_hot
     start-up 2.90 and 1.95 us, late clock 1.35 and 1.05 us, late bias 3.25 and 2.85 us; start-up
     at ff 1.9 V -40 C 2.00 us (crossing ff_cold, k_xsu); cm_error -1.44, -3.38, 1.45, 1.81 mV
     (cmfb, k_fin). Crossings' pm_cm: ff_cold
     51.47 (the row pm_cm_ff_cold; int2's loop in p2 55.89), ff_cold_lv 54.90, ff_cold_phigh
     62.55, ss_cold_plow 54.89, ss_cold_hv 62.56, ff_hot_lv 57.33, ss_hot_plow 71.65; ff_hot_phigh
     gave no figure in time (its operating point took the transient fallback, the entry "Floor conductances differed by bench").
   In subthreshold gm R / 2 = I R / (2 n kT/q), so the degeneration that takes the zero down and
   the I R that a full swing puts on one tail are the same quantity: the pm rows want it large, the
   ota_gain_cmfb row at ss 1.7 V -40 C small, and late_clock wants the keeper's gain near balance.
   1 Mohm is the largest of the values tried that keeps ota_gain_cmfb inside +-0.5 dB.
   Hand estimate of the keeper's zero from each corner's operating point (loop bench, p2, the pair
   device's gm and current from ngspice's op, R from the kit's model at the corner): the zero is
   gm / (1 + gm R / 2) / (2 pi 67 fF); the crossover is the loop bench's.

   | corner | int | tail (nA) | gm (uS) | R (Mohm) | zero (MHz) | crossover (MHz) | ratio |
   |---|---|---|---|---|---|---|---|
   | tt | 1 / 2 | 37.2 / 18.3 | 0.66 / 0.34 | 1.00 | 1.18 / 0.70 | 2.02 / 1.73 | 1.7 / 2.5 |
   | ss_cold | 1 / 2 | 53.1 / 31.4 | 1.06 / 0.65 | 1.07 | 1.61 / 1.14 | 2.39 / 2.13 | 1.5 / 1.9 |
   | ss_hot | 1 / 2 | 19.1 / 8.3 | 0.31 / 0.14 | 1.16 | 0.63 / 0.32 | 1.47 / 1.48 | 2.3 / 4.7 |
   | ff_hot | 1 / 2 | 32.1 / 15.4 | 0.50 / 0.25 | 0.93 | 0.97 / 0.54 | 1.67 / 1.45 | 1.7 / 2.7 |

   So the zero sits 1.5 to 4.7 times below the crossover, not the ten times of the plan's keeper
   rule: the rows are met (pm_cm at least 55.4 deg at the corners) but that rule is not. At
   1 Mohm gm R / 2 is only 0.1-0.6, so the degeneration takes a fifth to a third off the keeper's
   gm; ten times would want about 15 Mohm, whose I R at a full swing the ota_gain_cmfb row does
   not allow with these tails. Open: a keeper whose pairs' current falls at cold, or
   whose tails keep their drain voltage under a swing.
69. **Floor conductances differed by bench** (rshunt 1e12 in loop and core_dc, 1e10 in ota_dc and
   model_ota, 1e9 in noise, none in cmfb), and the 1e9 floor moved the keeper's nA nodes (the entry "The cmfb bench's operating point does not converge at ss 1.7 V -40 C with the passives low":
   cm_error -1.25 -> -2.34 mV at tt). One floor now, 1e12 ohm, in every bench with an operating
   point (loop, core_dc, ota_dc, model_ota, noise, cmfb, kick); the whole-modulator decks start
   from a zero supply and carry none. Check against junction leakage at 125 C (a deck of single
   devices at tt and ss, 0.9 V reverse): an n+ diffusion of the smallest switch (0.42 x 0.29 um,
   1.42 um of perimeter) leaks 8.2 pA into the substrate, the same p+ diffusion in its n-well
   2.2 pA, and the L 0.15 lvt switch off with 0.9 V across it passes 17 pA (ss) to 61 pA (tt). The
   floor passes 0.9 pA at 0.9 V (1.9 pA at 1.9 V), a quarter to a tenth of the smallest junction on
   any node it touches: every cmfb plate and keeper node holds at least one such diffusion. The 1e9
   floor passed 0.9 nA, a hundred times the junction and 2-5% of a keeper tail.
   Operating points with this floor and the keeper of the entry "The common-mode loop was underdamped at ff 1.9 V -40 C" (run logs of k_fin, k_fin_od, k_xloop):
   loop at the four corners and at seven crossings, ota_dc (all 21 stand-in points, the one at vod
   -0.505 V included, which with the 3 Mohm keeper of the entry "The common-mode loop was underdamped at ff 1.9 V -40 C" fell to the transient fallback and
   came back at -0.147 V) and startup at the four corners converge by Newton or gmin stepping on
   their own. Still on the transient fallback: the cmfb bench's first `op` at ss_cold (both phases'
   plates floating while clkgen rests; its transients' own operating points converge), and the loop
   bench at ff_hot_phigh (ff 1.9 V 125 C, passives high), stopped unfinished. Nodesets of 0.9 V on
   the cmfb's floating stack plates and of 0.6 V on the keeper's rescue node kf did not change the
   cmfb's ss_cold result (a copy of its deck, op only). Not mended.
70. **The kick bench's first reading gave -3.6 mV and 12% at tt** (kick, tt, k_kick1, first cut of
   `meas/kick.py`, which took the first excursion from the sampled reads as well). The kick lands
   early in p2 and lifts the output common mode by 23 mV, but the SC network's refresh in the next
   p1 removes most of it before int2's first read (+2.0 mV there, -3.6 mV one cycle later), so the
   largest read was the undershoot itself. Fix: the first excursion is the continuous common mode's
   farthest point from rest between the kick and the first read; the undershoot stays a sampled
   read. The same run then reads 23.05 mV and 15.45%, beside the 16% at tt of the review case "Common-mode loop underdamped at ff 1.9 V -40 C" on the
   old keeper. Tests: a known answer of either sign, a same-side return, an
   excursion later than the first read, a spike between reads, missing and garbled files.
71. **The kick landed in the start from the operating point** (kick, ss_hot and tt, k_fin, kick at
   1.56 us): from its operating point the deck's switched-capacitor network takes its first
   cycles to reach its periodic state, and at ss_hot int1's output common mode swung to -300 mV
   and was back within 3 mV only near 2 us; the reading there was a 60.5 mV "excursion" and 0%,
   and at tt 21.7% against a rest still drifting by 0.5 mV a cycle. Fix: the kick at 3.56 us, the
   deck 5.6 us long (build/k_kick2): undershoot 13.3% tt, 9.56% ss_cold, 10.25% ss_hot, 12.62%
   ff_hot (first excursions 28.1, 22.9, 24.6, 33.2 mV); the row's limit is 23%. Not run at ff 1.9 V
   -40 C with the kept keeper.
72. **The loop bench's booster probes named nets that no longer existed** (loop, tt, build/m_loop,
   first run after int1_core became a parent of two leaves: "lg_boost_n_int1_p1.dat: the loop's
   feedback is positive at the lowest frequency"). The probes still named the ota inside the old
   core (xc1.x1.gnbp), and ngspice made new, unconnected nodes of those names without a word, so
   the booster loops were probed on nothing. Fix: the probes name the ota leaf the bench places
   (xo1.gnbp and the like): pm_int1 67.32 deg, pm_boost 58.27 deg at tt.
73. **The cmfb bench's free operating point fell to the transient fallback at ss_cold** (cmfb,
   ss_cold, split-tail keeper: gmin and source stepping failed; nodesets on outp, outn and cmc,
   and more gmin and source steps, in copies of the deck did not help). The bench ran `op` only to
   start cmc at its operating point; every run then starts from .ic on the outputs and cmc, and
   those operating points converge. The free op at tt, ss_hot and ff_hot gives cmc 0.71, 0.85 and
   0.71 V (0.65 V at ss_cold by the fallback). Fix: the free op is gone and cmc starts at 0.7 V;
   the figures are read after 35 cycles, where the start no longer shows.
74. **ota_offset had no figure and the model had none at ss_cold** (`.ci/run` on a clean clone,
   2026-12-24 07:38 UTC, commit 87027bc). core_dc, which the modulator's sign-off runs 30 times for
   the offset, named int1_core without its level: int1_core is a listed cell only in its own
   configuration, so the modulator's 30 samples stopped at "unknown subckt". Fix: the fixture is
   benches/core_fixture.sp, which includes spice/int1_core.sp; core_dc.sp (the core's gain, in
   int1_core's configuration) and core_offset.sp (one operating point at vod = 0, the modulator's
   ota_offset row) both include it: two samples give -0.87 and -0.23 mV at tt, and core_gain stays
   89.94 dB. Separately, model_ota's transfer at ss_cold failed ("Transient op failed, timestep too
   small") with the floor at 1e12 ohm and the split-tail keeper; the same deck at 1e10 converges by
   gmin stepping at every point (a copy of that run's deck), so model_ota keeps 1e10.
75. **The sign-off took 86 minutes on this machine** (same run: spec group 5161 s on 8 cores). The
   dc deck took 15.5-22.2 minutes a run against 277-304 s in the previous landing's run, and a
   copy of it cut to 8 us took the same time with the old, flat int1_core and without the phase
   lines' loads, so neither the drawn leaves nor those loads cost it; the machine is slower. In
   that copy, a 10 ns largest step saved 3%, reltol 2e-3 15%, both 24%, and Gear integration cost
   13%; none was kept, since the dc rows' figures would move with the tolerance. Not mended: the
   30-minute aim stands in signoff/pending.
76. **model_ota's operating points still failed at ss_cold, at 1e10 as at 1e12** (`.ci/run` on a
   clean clone, 2026-12-24, commit d496fcf: "benches/model_ota.sp ... Transient op failed, timestep
   too small" at ss_cold, so the model, agree and resonator_uncrossed had no SNDR there). Cause: the
   deck took 27 `ac` points, and each `ac` finds its operating point afresh from junction guesses;
   with the otas' four gain-boost loops that fresh start failed direct Newton and dynamic gmin
   stepping at nearly every point, and true gmin stepping, source stepping and the transient
   fallback by turns, so whether a run passed depended on the floor, the iteration limits and the
   level (1e10 passed in one copy and failed in the clean clone). The dc sweep had the same fault:
   at 100 mV steps from -1.3 V its continuation lost the solution at several points and fell to a
   fresh start. Fix: the transfer is swept from the balanced point, 0 to +1.3 V and back down to
   -1.3 V in 25 mV steps with 300 iterations a point (benches/model_ota.sp), so only the start at
   0 V and its first two steps are fresh; benches/model_ota_gain.sp then runs the 27 `ac` points,
   each with every node nodeset to the sweep's solution at its level (meas.blocks.level_nodesets),
   and every one converges by direct Newton. With the floor back at 1e12 ohm, copies of the two
   decks converged at tt, ss_cold, ss_hot, ff_hot, ff 1.9 V -40 C and ss 1.6 V -40 C with no
   fallback past true gmin stepping (three such starts in each sweep, none in the `ac` points;
   ss 1.6 V -40 C needed the 300 iterations). `signoff sim signoff/caelum.toml model --corner
   ss_cold` then gave sndr_db 71.84 dB and int1's gain 87.5 dB; at tt the gains at 0 V are as
   before (34549 and 39927). A fault of the first cut, found on reading it again: the generated
   `compose` lines wrote each node's levels as bare numbers, and compose reads "1 -2 3" as 1 - 2
   and 3, so a node below 0 V would have had its nodesets shifted to other levels. No node of this
   deck is below 0 V (the generated lines at ss_cold hold none), so no figure moved; every value is
   now written in parentheses, and the levels come from the same lines instead of a second copy in
   the deck (`ss_cold` copy: the same 27 gains, no fallback).
77. **The noise bench has no operating point at ff 1.9 V -40 C with the common floor** (`make
   crossings`, 2026-12-24 16:00 UTC, commit 106eff8: ff_cold's transient fallback outlasted the
   bench's 30 minutes; ff_cold_phigh "Transient op failed, timestep too small"). The bench's dc
   servos (the 1e15 H inductors that close int1's and int2's output and common-mode loops at dc)
   leave direct Newton, gmin and source stepping without a start at ff -40 C once the floor is
   1e12 ohm; the 1 Gohm floor that once mended it (the entry "The noise bench's operating point
   failed at ff -40 C") is gone with the one floor. At the four sign-off corners and the six other
   crossings every operating point converges by gmin stepping. Tried, in copies of the two runs'
   decks: the transient fallback in 10 ns steps over 5 us (`optran 1 1 1 10n 5u 0`) ends at ff_cold
   and gives 9.54 uV, in line with ff_cold_lv's 9.55 uV, but had not ended at ff_cold_phigh after
   15 minutes; itl1 500 and 20 gmin and source steps did not end or failed. Not mended: no figure
   at those two crossings, listed in signoff/pending (crossings). The way the model's OTA transfer
   was mended (each operating point started at a swept solution, the entry "model_ota's operating
   points still failed at ss_cold") is the next attempt.
