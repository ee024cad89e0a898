Design review
=============

The design has been read by reviewers who had no part in it, four times: the plan before any
circuit existed (cases R1-R12, then C1-C2 from a second round), the first cut on schematics (D1-D8,
with X1-X3 from short runs at the crossings that the specification's ranges allow), and the drawn
core with the plan's later sections (E1-E9, F1). Each review worked concrete cases through the
design by hand calculation, difference-equation runs or simulation, and reported only faults it
could show. The table gives each case with its severity, the fix or the reason for none, the test
or run that covers it and its state.

Unless a row names another run, the state comes from ``signoff run signoff/caelum.toml`` (run folders
under ``build/signoff/caelum/spec/BENCH/CORNER``) at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot
(1.7 V, 125 C) and ff_hot (1.9 V, 125 C). The crossings are ``make crossings`` (``build/crossings/``),
whose table is in the datasheet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 30 20 30

   * - Case
     - Title
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1
     - Resonator sign and switching
     - A fixed Cg from y2 into int1 passes g times the change of y2, not g times y2, so the resonator does nothing (SQNR 69.4 dB). Switched with the wrong sense it gives +g (66.4 dB).
     - high
     - Cg samples y2 in p1 and is dumped into int1 in p2, crossed over for -g; g and its sign are measured on transistors and fed to the model.
     - the resonator as built (Cg in int1_core, switches in spice/integrator1.sp), the dc rows that run through it; model bench and planted resonator fault
     - met: the model bench measures g on transistors at each corner (2.43e-3 to 2.62e-3, sign as designed; ``.ci/run`` of 2026-12-24 00:30 UTC), and the planted resonator fault reads g -2.43e-3 to -2.62e-3 and SNDR 65.9-66.1 dB, caught by spec:sndr at every corner
   * - R2
     - DC window before settling
     - The DC window opened 16 cycles after t = 0, before the CM loop and start-up had settled. One cycle lost to saturation costs 1.2 % of full scale.
     - high
     - The dc bench settles for 5 us from the supply ramp, then runs 16 warm-up and 128 held cycles at each input.
     - dc rows; startup row
     - met: 0.059 to 0.093 % FS at the four corners; startup 1.85 to 3.60 us
   * - R3
     - Second integrator's phase margin
     - int2 runs the same OTA at half current with a higher feedback factor, so its phase margin is about 13 degrees below int1's; in p1 int1 has a feedback factor of 0.86 and less margin.
     - high
     - Cl2 (one 20 x 20 um unit a side) at int2's output; the loop bench measures both integrators in both phases, and the row takes the worst.
     - pm_int1, pm_int2 rows (loop)
     - met: pm_int1 64.2 to 68.1 deg, pm_int2 80.7 to 82.0 deg
   * - R4
     - A stability row that could not fail
     - The model clipped at the edge of the +-0.5 V sweep, so the stability row could never fail.
     - medium
     - The model takes the OTA's transfer over +-1.2 V and clips only where it saturates.
     - model bench
     - met: the model clips at the dc sweep's ends (y1 +-1.17 to +-1.26 V), the largest state at -3 dBFS is 0.373-0.380 V, and tests/test_model.py drives the model past full scale (peak_state_v 1.2 V, above the 0.5 V row)
   * - R5
     - Settling read late
     - The settle bench read only from 35 ns on, so settling at 5 ns and at 34.9 ns gave one figure.
     - medium
     - The bench scans from the rise of p2 to its end.
     - settle row; tests/test_settle.py
     - met: 25.6 to 33.3 ns
   * - R6
     - Input-pair offset
     - 50 um^2 input devices give about 1.3 mV of offset sigma, so one of five mismatch samples fails the 3 mV DC limit with a probability of about one in three.
     - high
     - Larger input pairs, gm weighted to the NMOS pair, long current sources.
     - dc_mismatch row; ota_offset row (D5)
     - met: dc_mismatch 0.229 to 0.554 % FS over samples 1-5; OTA offset 3 sigma 1.60 mV
   * - R7
     - Settling gm at ss_hot
     - The settling budget used a typical gm at ss_hot, where gm falls to 0.75-0.8 of typical and the MIM is 11.5 % high.
     - high
     - gm_eff sized at ss_hot with the capacitors high.
     - settle row at ss_hot
     - met: 33.3 ns at ss_hot (limit 35), the least margin of the settle row
   * - R8
     - PMOS tail headroom at ss_cold
     - With the OTA inputs at 0.9 V the PMOS tail has 0-60 mV at ss_cold.
     - high
     - The OTA input common mode vcmi of about 0.8-1.1 V comes from a replica in biasgen that tracks Vgs.
     - pairs_on row (ota_dc)
     - met: 222 to 614 mV
   * - R9
     - Mid-rail switches at ss_cold
     - Standard-Vt transmission gates are open at 0.9 V at ss_cold and 1.7 V.
     - high
     - Every analog switch is an LVT gate, each sized for its own node voltage.
     - ron_in, ron_ota rows (switches); dc at ss_cold
     - met: ron_in 169 ohm, ron_ota 401 ohm at ss_cold
   * - R10
     - Noise at 125 C and the folded OTA noise
     - The noise plan did not close at 125 C, and a plain in-band .noise reads the sampled white noise of the OTA about 14 times low in power.
     - medium
     - The noise script folds the OTA's output density above the band, weighted by the closed-loop response and swept to 10 GHz, by the oversampling ratio, and fails unless the weighted density has fallen 20 dB by the sweep's end.
     - noise and noise_margin rows; tests/test_noise.py
     - met: 8.73 to 12.88 uV (estimate)
   * - R11
     - Sign-off time
     - Seventeen whole-modulator transients, and a model bench that reran the transistor DC deck at every corner, would not fit the CI time.
     - medium
     - Agreement is a bench of its own; each transient is timed at the slowest corner.
     - README benchmark line
     - not met: the model bench's block runs start from their operating point and model_ota's transfer from its balanced point; the clean-clone ``.ci/run`` of 2026-12-24 15:01 UTC (commit fdc3fa4, SIGNOFF PASS) took 43m39s on 8 cores, its spec group 2198 s, led by the nine dc decks (367-460 s each) and agree (551-716 s a corner); listed in signoff/pending (ci_time)
   * - R12
     - A model fault that moved nothing
     - A planted fault of OTA2 at a quarter bias moves neither SNDR nor agreement, since int2's errors are shaped by int1's gain.
     - low
     - The model's planted fault is the resonator left uncrossed (g to -g).
     - planted fault entry
     - met: tests/faults/resonator_uncrossed.patch, caught by spec:sndr (65.9-66.1 dB)
   * - C1
     - Settling against the end-of-phase value
     - The settle bench judged the error against the end-of-p2 value, so a slow booster tail (0.8 mV, 60 ns) that is 0.45 mV out at 35 ns passed as 0.07 mV; a step that never moved also passed.
     - high
     - The final value comes from the same step with p2 stretched to 1 us; the normal p2 window is judged against it, and the bench fails unless the step is 0.4 V within 2.5 %.
     - settle and settle_step rows; tests/test_settle.py (slow tail, no step, half step)
     - fixed: settle_step 399.9 to 399.9 mV
   * - C2
     - Booster and common-mode loops unprobed
     - Only the differential loops were probed. A booster or CM loop with little margin passes every row, since common ringing cancels in differential figures.
     - high
     - The loop bench also measures each booster loop and each CM loop, in both integrators and both phases, against 45 degrees.
     - pm_boost, pm_cm rows (loop)
     - fixed: pm_boost 58.3 to 59.5 deg, pm_cm 52.6 to 73.9 deg

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 30 20 30

   * - Case
     - Title
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - D1
     - A hand-built int1 in the loop and noise benches
     - The loop and noise benches rebuilt int1 by hand (schematic ota, hand-placed capacitors, no wire loads, Cg's top plate on the summing node), so once drawn, pm_int1 and noise would not simulate the drawn core.
     - high
     - int1_core has ports for a loop break (the OTA's inputs and outputs apart from the Cf1 plates: osump, osumn, ooutp, ooutn), joined in spice/integrator1.sp; every int1 bench instantiates int1_core (loop, noise, ota_dc, core_dc; settle and dc through integrator1). int2's load in the loop bench is integrator2.sp's Cl2.
     - benches/loop.sp, noise.sp, ota_dc.sp, core_dc.sp; signoff's note on each run names the extracted cells
     - fixed, then superseded: the loop-break ports split the drawn cell into two islands (E1); the loop and noise benches now break the loop between int1_core's two drawn leaves, and every other int1 bench includes the parent's level (design notes "Every loop row not measured on the drawn core", "Booster crossovers halved on the drawn core", "Extracted transients three times slower than the schematic" and "int1_core was two islands")
   * - D2
     - The DC estimate's definition
     - dc.err_pct added (g/a1) mean(y2); +-150 mV is an exact 3/4 bit density, so two held inputs barely test the loop.
     - high
     - err_pct is the bit count corrected by the first integrator's change of state only (meas/dcest.py), the resonator's term printed apart; a DC transfer sweep over the stable range, ``make dc-sweep``.
     - dc, dc_tt, dc_mismatch rows; tests/test_dcest.py; ``make dc-sweep`` (datasheet)
     - fixed: dc 0.059 to 0.093 % FS, dc_mismatch 0.229 to 0.554 % FS by the specification's definition; sweep results in the datasheet
   * - D3
     - An ideal servo in ota_dc
     - ota_dc's CMFB was an ideal B-source servo in a binding row's bench.
     - medium
     - ota_dc measures the gain both with the clocked SC cmfb (slow differential ramp in closed loop, gain from the slope) and with the stand-in servo; the row ota_gain_cmfb bounds their difference. core_dc (int1_core alone, for the block's own sign-off) keeps the stand-in.
     - ota_gain_cmfb row (+-0.5 dB)
     - met: -0.26 to -0.02 dB
   * - D4
     - Quantisation limit and noise margin
     - The loop's quantisation limit leaves little room: 22.1 uV of input noise at ff_hot gave 70.05-70.79 dB in a difference-equation run against the 70 dB row.
     - high
     - Cs1 and Cf1 doubled (about 4 and 10 pF a side), the OTA's input pair and folding devices resized at 240 uA a pair (design notes from "ota_dc's operating point failed at ff 1.7 V -40 C" to "pm_int1 62.90 deg at the crossing ss_hot_plow").
     - noise_margin row (15 uV, every corner); crossings
     - met: 8.73 to 12.88 uV at the four corners; crossings in the datasheet; the model's SNDR at -6 dBFS with that noise is 71.53-72.56 dB (row 70)
   * - D5
     - OTA offset over mismatch
     - OTA offset about 1.2 mV sigma over the dc samples: one part in twenty would miss 1% FS.
     - high
     - Larger input pairs and longer folding sinks; 30 offset samples from core_dc.
     - ota_offset row (3 sigma of 30 samples <= 2.4 mV); dc_mismatch row
     - met: 3 sigma 1.60 mV; dc_mismatch 0.229 to 0.554 % FS
   * - D6
     - Start-up band and late clock
     - The start-up band was mostly ripple and glitches (a 22 mV spike each cycle at ff 1.9 V -40 C, no figure); with a late clock the common modes drifted to 1.76 V and took 27 cycles.
     - high
     - Common modes read 1 ns before each phase ends, ripple printed apart (meas/startup.py); tg_in's half-size dummies remove the plate step at its cause (design note "int1's output common-mode glitch"); a continuous-time common-mode keeper in cmfb holds the common mode with the clock stopped (design notes "cm_error read at the sampling instants misses at ss_cold" to "Late clock", and "Start-up at ff 1.9 V -40 C gave no figure"); startup bench with a late clock and a late bias current; the bias reference has a clamp.
     - startup, startup_ff_cold, late_clock, late_bias, cm_error, plate_float rows; tests/test_startup.py
     - met: startup 1.85 to 3.60 us, at ff 1.9 V -40 C 2.35 us; late_clock 1.00 to 1.50 us (limit 1.6); late_bias 2.75 to 4.15 us; cm_error -3.01 to 1.85 mV. The keeper costs common-mode margin at ff 1.9 V -40 C: pm_cm_ff_cold 39.1 deg against 45, since met by the keeper of the design note "The common-mode loop underdamped at ff 1.9 V -40 C" (E2)
   * - D7
     - Comparator at the default reltol
     - The modulator benches ran the comparator at ngspice's default reltol.
     - low
     - One dc run at reltol 1e-5 at tt and ff_hot, recorded against the default.
     - the run below
     - recorded: the dc deck with ``.option reltol=1e-5``, run once outside CI on the sign-off run's tt and ff_hot decks (extracted core, before the keeper change of the design note "Start-up at ff 1.9 V -40 C gave no figure"; the same netlist on both sides), against the default reltol: tt +149.805/-149.821 mV, err 0.06498 % FS by default and +149.810/-149.821 mV, 0.06328 % FS at 1e-5; ff_hot +149.833/-149.829 mV, 0.05695 % FS and +149.844/-149.855 mV, 0.0521 % FS. The difference (0.002-0.005 % FS) is at most a two-hundredth of the 1 % FS limit; the tighter run took 21-24 minutes a deck against about 4, so the benches keep the default
   * - D8
     - Two document folders
     - doc/ and docs/ both held review documents.
     - low
     - One docs/ folder held both reviews.
     - this file
     - superseded by E8: the one folder is doc/, with this table at the name the specification gives
   * - X1
     - Gain at ff 1.7 V 125 C
     - Crossing ff 1.7 V 125 C: ota_gain 79.84 dB (p cascode at 0.224 V vds against 0.160 V vdsat at +0.5 V out).
     - high
     - The OTA's resizing gives the p cascode its drain (design notes "Gain 80.5-80.9 dB at ff 1.7 V 125 C after resizing" and "Raising vrp by 40 mV to give the p cascode more drain").
     - ota_gain_ff_lowvdd row; crossings
     - met: 82.9 dB
   * - X2
     - ota_dc's operating point at ff 1.7 V -40 C
     - Crossing ff 1.7 V -40 C: ota_dc's operating point failed near +-0.05 V out (numerical, voids the run).
     - medium
     - The bench's convergence mended at its cause (design note "ota_dc's operating point failed at ff 1.7 V -40 C").
     - ota_gain_ff_cold_lowvdd row; crossings
     - met: 90.1 dB
   * - X3
     - Non-overlap at ff 1.9 V -40 C
     - Crossing ff 1.9 V -40 C: least non-overlap 1.11 ns (limit 1 ns).
     - medium
     - clkgen's RC non-overlap (design notes "Clocks bench overstated the non-overlap" and "Non-overlap margin at ff 1.9 V -40 C").
     - nonoverlap_ff_cold, delay_margin rows; crossings
     - met: 1.53 ns

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 30 20 30

   * - Case
     - Title
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - E1
     - int1_core drawn as two islands
     - The drawn int1_core labelled the OTA's pins as ports of their own (osump, osumn, ooutp, ooutn), joined to the array only by net names in spice/integrator1.sp: osump at about (95.8, -88.3) um against the array's sump line at y = 38.7 um from x = 222 um, ooutp at (94.8, 43.4) um against the outp bus at y = -162.3 um. The cell could not be placed, about 250 um of summing-node wire and 115-200 um of output wire were in no extracted netlist, and LVS could not see a swapped input or output pair.
     - high
     - One script draws three cells: the leaves ota and int1_array, and their parent int1_core (spice/int1_core.sp), which places them so that the array's join pads lie on the OTA's pins. Every wire of the four joins is drawn in int1_array, so the two leaves side by side carry the same wires as the parent. signoff/caelum.toml lists the leaves only and the decks include the parent's level; the loop and noise benches break the loop between the OTA leaf and the array leaf, at the OTA's outputs (loop) and in series with its n-side input (noise). A second planted layout fault swaps the OTA's output joins.
     - ``signoff run signoff/int1_core.toml``: DRC and LVS of ota, int1_array and int1_core, core_gain on the parent's extraction, faults layout_cf1_unit_on_dummy.patch and layout_outputs_swapped.patch, each caught by lvs
     - met: ``signoff run signoff/int1_core.toml`` gives SIGNOFF PASS (2026-12-24 05:30 UTC): zero DRC errors, LVS matched (ota 68 devices, int1_array 90, int1_core 158 and 16 ports), core_gain 85.63-89.94 dB extracted, both layout faults caught by lvs; in the clean-clone ``.ci/run`` of 2026-12-24 07:38 UTC (commit 87027bc), stopped in its faults pm_int1 65.5-69.3 deg and noise 8.62-12.70 uV with the loop broken between the leaves
   * - E2
     - Common-mode loop underdamped at ff 1.9 V -40 C
     - pm_cm_ff_cold stood at 39.1 deg (row 45) and was recorded as out of reach, although attempts had met it and missed only rows of the project's own. A 20 uA, 10 ns kick into each int1 output gave a 36% undershoot of the sampled common mode at ff 1.9 V -40 C against 16% at tt.
     - high
     - The keeper's tails are split, one on each source of each pair, with a 1 Mohm res_high_po between the sources (no current at balance, so no headroom is lost); the tails are L 8, and their gate node is held by 0.2 pF so that the keeper does not switch on late in a start-up. The out-of-reach records are removed. The kick is a bench of its own with the row cm_kick (at most 23%, the step response of a 45 deg loop). The design note "Start-up at ff 1.9 V -40 C gave no figure" now says that a source resistor costs I R of headroom only in series with a shared tail.
     - pm_cm, pm_cm_ff_cold and cm_kick rows; the loop bench at the eight crossings (``signoff sim crossings/crossings.toml loop``); design note "The common-mode loop was underdamped at ff 1.9 V -40 C"
     - met in the clean-clone ``.ci/run`` of 2026-12-24 15:01 UTC (commit fdc3fa4, SIGNOFF PASS): pm_cm 61.4 (tt), 65.2 (ss_cold), 78.6 (ss_hot), 55.2 deg (ff_hot), pm_cm_ff_cold 51.3 deg, cm_kick 9.7-13.0 %; ``make crossings`` (2026-12-24 16:00 UTC, commit 106eff8, whole) gives pm_cm 51.3-71.4 deg at all eight crossings. The 55 deg aim is missed at ff 1.9 V -40 C (51.3) and ff 1.7 V -40 C (54.7)
   * - F1
     - Keeper zero near the common-mode crossover
     - The plan allowed the keeper's zero 3x above or below the common-mode crossover. A two-pole loop with the keeper's doublet gives -15 to +14 deg with the zero 3x above, and 47-62 deg with it 3x below.
     - medium
     - The plan's rule is now a zero at least 10x below the crossover at every corner and crossing, with 55 deg aimed at.
     - hand estimate of the zero from each corner's operating point, against the loop bench's crossover (design note "The common-mode loop was underdamped at ff 1.9 V -40 C")
     - not met: the zero sits 1.5-4.7 times below the crossover at the four corners by hand estimate; the pm rows are met; listed in signoff/pending (keeper_zero)
   * - E3
     - Late-bias record too short
     - The late-bias record ended at t_bias + 5 us, so a start-up slower than about 4.5 us printed no figure instead of a number above the 5 us row.
     - medium
     - The record runs 8 us past the bias current's arrival, so a start-up of up to about 7.5 us reads as a number.
     - late_bias row (startup bench)
     - met: late_bias 2.55-3.25 us in the clean-clone ``.ci/run`` of 2026-12-24 07:38 UTC (commit 87027bc), stopped in its faults
   * - E4
     - Column buses in series with Cf1
     - The array's 0.4 um m2 column buses (about 170 um, about 54 ohm each) sat in series with Cf1, on an extraction of capacitance only, while pm_int1 kept 3.4 deg of margin at ss_hot_plow.
     - medium
     - The column buses are 2.4 um of m4 and the lines that collect them 3.0 um of m3: 3.36 and 4.04 ohm typical, 4.00 and 4.81 ohm at the kit's high end, by hand calculation from the sheet resistances of the kit's Magic tech file.
     - design note "The array's column buses were about 54 ohm in series with Cf1"; DRC and LVS of int1_array
     - done by hand calculation: every bus under 5 ohm; the summing-node joins, which carry only the input pairs' gate charge, are 12 ohm. Extraction stays capacitance only, so no bench simulates these resistances
   * - E5
     - Floor conductances by bench, operating points on the fallback
     - The floor conductance was 1e12, 1e10 or 1e9 ohm by bench and moved the keeper's nA nodes (cm_error -1.25 to -2.34 mV at tt); the cmfb bench had no operating point at ss_cold_plow; the loop and cmfb benches' operating points converged only by ngspice's transient fallback on a clean clone.
     - medium
     - One floor, 1e12 ohm, in every bench with an operating point: 0.9 pA at 0.9 V against 2.2 pA (p+) and 8.2 pA (n+) of leakage at 125 C in the smallest switch diffusion on the nodes it touches. The keeper's tail gate is held by a capacitor, and the cmfb bench starts its runs from an initial condition instead of a free operating point that fell to the fallback at ss_cold.
     - signoff's notes on every run of the sign-off; design notes "Floor conductances differed by bench" and "The cmfb bench's free operating point fell to the transient fallback at ss_cold"
     - partly met: one floor, 1e12 ohm, in every bench; model_ota's operating points, which failed at ss_cold in the clean-clone ``.ci/run`` runs of commits 87027bc and d496fcf, now start from its sweep's solution and converge at 1e12 (``signoff sim signoff/caelum.toml model --corner ss_cold``; design notes, "model_ota's operating points still failed at ss_cold"); the cmfb bench's free op is gone; cmfb at ss_cold_plow and loop at ff_hot_phigh were run at the crossings only while that run held the cores and timed out without a figure (signoff/pending)
   * - E6
     - LVS blind to the dummy count
     - Shorted dummies are dropped before LVS compares, so a schematic with fewer dummies than drawn (21 against 32, or 19 against 32 in a test) still matched.
     - low
     - The schematics hold what is drawn, count for count (int1_array's 32 units; the OTA's 60 dummy fingers as MD1-MD8), and ``make extracted`` runs layout/dummies.py, which compares the shorted dummies of schematic and extraction by model, net, L and finger width and fails on any difference.
     - layout/dummies.py with tests/test_dummies.py; ``make extracted``
     - met: 60 dummies in the OTA and 32 in int1_array, as in their schematics
   * - E7
     - No wire load on the phase lines
     - The modulator benches put no routing load on the phase lines (p1, p1d, p2, p2d and their bars) or the DAC lines; only the clocks bench had its 40 fF a line.
     - low
     - Each integrator's switch level carries 20 fF on every phase and DAC line (about 250 um of 0.3 um metal 2 at 0.08 fF/um, from Magic's sky130A area and fringe values), 40 fF a line over both integrators as in the clocks bench.
     - every bench that runs integrator1 or integrator2 (settle, dc, startup, kick, model, agree, loop, noise)
     - met: every row of the clean-clone ``.ci/run`` of 2026-12-24 07:38 UTC (commit 87027bc), stopped in its faults holds with the loads (settle 25.8-34.1 ns, least non-overlap held by the clocks bench's own 40 fF)
   * - E8
     - Review table away from its name
     - The specification names doc/design_review.rst as the review table; the repair for two document folders had merged everything into docs/review.md.
     - low
     - One documents folder, doc/, holding this table, the datasheet, the design notes, the plots and their scripts.
     - this file
     - done
   * - E9
     - Style
     - Python modules and the layout script opened with summarising headers or docstrings, the layout script and the sign-off configuration used ruled section markers, and documents cited design notes and review cases by file name and number.
     - low
     - Module summaries and headers removed (the few facts a reader would not expect kept as comments where they apply), no ruled markers, and design notes and review cases cited by their titles.
     - reading the files
     - done in meas/, flow/, doc/, layout/, signoff/caelum.toml, the README, the datasheet and the design notes
