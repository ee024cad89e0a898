# Design review: cases, fixes and their state

Two reviews read this design. The review of the plan (cases R1-R12, then C1-C2 from a second
round) came before any circuit existed and worked from the specification and the plan alone: each
case was worked through by hand or with a difference-equation run, and the plan was fixed where it
held. The review of the first cut (cases D1-D8, and X1-X3 from short runs at the crossings that the
specification's ranges allow) read the netlists of every leaf and level, every bench and script,
and the sign-off run's waveforms.

The state column gives each case's figures from the sign-off run `signoff run
signoff/caelum.toml` (run folders under `build/signoff/caelum/spec/BENCH/CORNER`), which simulates
int1_core and its OTA extracted from the drawn layout (capacitance only) and every other cell from
its schematic, unless a row names another run. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C),
ss_hot (1.7 V, 125 C), ff_hot (1.9 V, 125 C). The crossings are `make crossings`
(`build/crossings/`), whose table is in the datasheet.

## Review of the plan

| case | failing case | severity | fix | covered by | state |
|---|---|---|---|---|---|
| R1 | A fixed Cg from y2 into int1 passes g times the change of y2, not g times y2, so the resonator does nothing (SQNR 69.4 dB). Switched with the wrong sense it gives +g (66.4 dB). | high | Cg samples y2 in p1 and is dumped into int1 in p2, crossed over for -g; g and its sign are measured on transistors and fed to the model. | the resonator as built (Cg in int1_core, switches in spice/integrator1.sp), the dc rows that run through it; model bench and planted resonator fault | met: the model bench measures g on transistors at each corner (2.43e-3 to 2.62e-3, sign as designed; `.ci/run` of 2026-12-24 00:30 UTC), and the planted resonator fault reads g -2.43e-3 to -2.62e-3 and SNDR 65.9-66.1 dB, caught by spec:sndr at every corner; with the block runs from the operating point and the SNDR the least of four seeds, the fault applied to a copy reads g -2.520e-3 and 65.48 dB at tt (`signoff sim ... model --corner tt`, 2026-12-24 06:22 UTC) |
| R2 | The DC window opened 16 cycles after t = 0, before the CM loop and start-up had settled. One cycle lost to saturation costs 1.2 % of full scale. | high | The dc bench settles for 5 us from the supply ramp, then runs 16 warm-up and 128 held cycles at each input. | dc rows; startup row | met: 0.059 to 0.093 % FS at the four corners; startup 1.85 to 3.60 us |
| R3 | int2 runs the same OTA at half current with a higher feedback factor, so its phase margin is about 13 degrees below int1's; in p1 int1 has a feedback factor of 0.86 and less margin. | high | Cl2 (one 20 x 20 um unit a side) at int2's output; the loop bench measures both integrators in both phases, and the row takes the worst. | pm_int1, pm_int2 rows (loop) | met: pm_int1 64.2 to 68.1 deg, pm_int2 80.7 to 82.0 deg |
| R4 | The model clipped at the edge of the +-0.5 V sweep, so the stability row could never fail. | medium | The model takes the OTA's transfer over +-1.2 V and clips only where it saturates. | model bench | met: the model clips at the dc sweep's ends (y1 +-1.17 to +-1.26 V), the largest state at -3 dBFS is 0.373-0.380 V, and tests/test_model.py drives the model past full scale (peak_state_v 1.2 V, above the 0.5 V row) |
| R5 | The settle bench read only from 35 ns on, so settling at 5 ns and at 34.9 ns gave one figure. | medium | The bench scans from the rise of p2 to its end. | settle row; tests/test_settle.py | met: 25.6 to 33.3 ns |
| R6 | 50 um^2 input devices give about 1.3 mV of offset sigma, so one of five mismatch samples fails the 3 mV DC limit with a probability of about one in three. | high | Larger input pairs, gm weighted to the NMOS pair, long current sources. | dc_mismatch row; ota_offset row (D5) | met: dc_mismatch 0.229 to 0.554 % FS over samples 1-5; OTA offset 3 sigma 1.60 mV |
| R7 | The settling budget used a typical gm at ss_hot, where gm falls to 0.75-0.8 of typical and the MIM is 11.5 % high. | high | gm_eff sized at ss_hot with the capacitors high. | settle row at ss_hot | met: 33.3 ns at ss_hot (limit 35), the least margin of the settle row |
| R8 | With the OTA inputs at 0.9 V the PMOS tail has 0-60 mV at ss_cold. | high | The OTA input common mode vcmi of about 0.8-1.1 V comes from a replica in biasgen that tracks Vgs. | pairs_on row (ota_dc) | met: 222 to 614 mV |
| R9 | Standard-Vt transmission gates are open at 0.9 V at ss_cold and 1.7 V. | high | Every analog switch is an LVT gate, each sized for its own node voltage. | ron_in, ron_ota rows (switches); dc at ss_cold | met: ron_in 169 ohm, ron_ota 401 ohm at ss_cold |
| R10 | The noise plan did not close at 125 C, and a plain in-band .noise reads the sampled white noise of the OTA about 14 times low in power. | medium | The noise script folds the OTA's output density above the band, weighted by the closed-loop response and swept to 10 GHz, by the oversampling ratio, and fails unless the weighted density has fallen 20 dB by the sweep's end. | noise and noise_margin rows; tests/test_noise.py | met: 8.73 to 12.88 uV (estimate) |
| R11 | Seventeen whole-modulator transients, and a model bench that reran the transistor DC deck at every corner, would not fit the CI time. | medium | Agreement is a bench of its own; each transient is timed at the slowest corner. | README benchmark line | agree is its own command bench, so the resonator fault reruns no dc deck; the README records each bench's time: CI took 47 minutes (aim 30, not met), the model bench 705-747 s and agree 603-829 s a corner under that load; with the block runs from the operating point (design notes 59-60) the model bench took 3m49s-5m26s a corner on a shared machine where it had taken 13m20s, and agree its dc deck's time plus 24 s; not yet timed in CI |
| R12 | A planted fault of OTA2 at a quarter bias moves neither SNDR nor agreement, since int2's errors are shaped by int1's gain. | low | The model's planted fault is the resonator left uncrossed (g to -g). | planted fault entry | met: tests/faults/resonator_uncrossed.patch, caught by spec:sndr (65.9-66.1 dB) |
| C1 | The settle bench judged the error against the end-of-p2 value, so a slow booster tail (0.8 mV, 60 ns) that is 0.45 mV out at 35 ns passed as 0.07 mV; a step that never moved also passed. | high | The final value comes from the same step with p2 stretched to 1 us; the normal p2 window is judged against it, and the bench fails unless the step is 0.4 V within 2.5 %. | settle and settle_step rows; tests/test_settle.py (slow tail, no step, half step) | fixed: settle_step 399.9 to 399.9 mV |
| C2 | Only the differential loops were probed. A booster or CM loop with little margin passes every row, since common ringing cancels in differential figures. | high | The loop bench also measures each booster loop and each CM loop, in both integrators and both phases, against 45 degrees. | pm_boost, pm_cm rows (loop) | fixed: pm_boost 58.3 to 59.5 deg, pm_cm 52.6 to 73.9 deg |

## Review of the first cut

| case | failing case | severity | fix | covered by | state |
|---|---|---|---|---|---|
| D1 | The loop and noise benches rebuilt int1 by hand (schematic ota, hand-placed capacitors, no wire loads, Cg's top plate on the summing node), so once drawn, pm_int1 and noise would not simulate the drawn core. | high | int1_core has ports for a loop break (the OTA's inputs and outputs apart from the Cf1 plates: osump, osumn, ooutp, ooutn), joined in spice/integrator1.sp; every int1 bench instantiates int1_core (loop, noise, ota_dc, core_dc; settle and dc through integrator1). int2's load in the loop bench is integrator2.sp's Cl2. | benches/loop.sp, noise.sp, ota_dc.sp, core_dc.sp; signoff's note on each run names the extracted cells | fixed: the sign-off run simulates int1_core extracted in every one of these benches (design notes 39-41) |
| D2 | dc.err_pct added (g/a1) mean(y2); +-150 mV is an exact 3/4 bit density, so two held inputs barely test the loop. | high | err_pct is the bit count corrected by the first integrator's change of state only (meas/dcest.py), the resonator's term printed apart; a DC transfer sweep over the stable range, `make dc-sweep`. | dc, dc_tt, dc_mismatch rows; tests/test_dcest.py; `make dc-sweep` (datasheet) | fixed: dc 0.059 to 0.093 % FS, dc_mismatch 0.229 to 0.554 % FS by the specification's definition; sweep results in the datasheet |
| D3 | ota_dc's CMFB was an ideal B-source servo in a binding row's bench. | medium | ota_dc measures the gain both with the clocked SC cmfb (slow differential ramp in closed loop, gain from the slope) and with the stand-in servo; the row ota_gain_cmfb bounds their difference. core_dc (int1_core alone, for the block's own sign-off) keeps the stand-in. | ota_gain_cmfb row (+-0.5 dB) | met: -0.26 to -0.02 dB |
| D4 | The loop's quantisation limit leaves little room: 22.1 uV of input noise at ff_hot gave 70.05-70.79 dB in a difference-equation run against the 70 dB row. | high | Cs1 and Cf1 doubled (about 4 and 10 pF a side), the OTA's input pair and folding devices resized at 240 uA a pair (design notes 27-38). | noise_margin row (15 uV, every corner); crossings | met: 8.73 to 12.88 uV at the four corners; crossings in the datasheet; the model's SNDR at -6 dBFS with that noise, the least of four seeded records, is 70.89-72.14 dB (row 70) |
| D5 | OTA offset about 1.2 mV sigma over the dc samples: one part in twenty would miss 1% FS. | high | Larger input pairs and longer folding sinks; 30 offset samples from core_dc. | ota_offset row (3 sigma of 30 samples <= 2.4 mV); dc_mismatch row | met: 3 sigma 1.60 mV; dc_mismatch 0.229 to 0.554 % FS |
| D6 | The start-up band was mostly ripple and glitches (a 22 mV spike each cycle at ff 1.9 V -40 C, no figure); with a late clock the common modes drifted to 1.76 V and took 27 cycles. | high | Common modes read 1 ns before each phase ends, ripple printed apart (meas/startup.py); tg_in's half-size dummies remove the plate step at its cause (design note 44); a continuous-time common-mode keeper in cmfb holds the common mode with the clock stopped (notes 45-48, 50); startup bench with a late clock and a late bias current; the bias reference has a clamp. | startup, startup_ff_cold, late_clock, late_bias, cm_error, plate_float rows; tests/test_startup.py | met: startup 1.85 to 3.60 us, at ff 1.9 V -40 C 2.35 us; late_clock 1.00 to 1.50 us (limit 1.6); late_bias 2.75 to 4.15 us; cm_error -3.01 to 1.85 mV. The keeper costs common-mode margin at ff 1.9 V -40 C: pm_cm_ff_cold 39.1 deg against 45, open in signoff/pending (design note 50) |
| D7 | The modulator benches ran the comparator at ngspice's default reltol. | low | One dc run at reltol 1e-5 at tt and ff_hot, recorded against the default. | the run below | recorded: the dc deck with `.option reltol=1e-5`, run once outside CI on the sign-off run's tt and ff_hot decks (extracted core, before design note 50's keeper change; the same netlist on both sides), against the default reltol: tt +149.805/-149.821 mV, err 0.06498 % FS by default and +149.810/-149.821 mV, 0.06328 % FS at 1e-5; ff_hot +149.833/-149.829 mV, 0.05695 % FS and +149.844/-149.855 mV, 0.0521 % FS. The difference (0.002-0.005 % FS) is at most a two-hundredth of the 1 % FS limit; the tighter run took 21-24 minutes a deck against about 4, so the benches keep the default |
| D8 | doc/ and docs/ both held review documents. | low | One docs/ folder; this file holds both reviews. | this file | fixed |
| X1 | Crossing ff 1.7 V 125 C: ota_gain 79.84 dB (p cascode at 0.224 V vds against 0.160 V vdsat at +0.5 V out). | high | The OTA's resizing gives the p cascode its drain (design notes 33-34). | ota_gain_ff_lowvdd row; crossings | met: 82.9 dB |
| X2 | Crossing ff 1.7 V -40 C: ota_dc's operating point failed near +-0.05 V out (numerical, voids the run). | medium | The bench's convergence mended at its cause (design note 27). | ota_gain_ff_cold_lowvdd row; crossings | met: 90.1 dB |
| X3 | Crossing ff 1.9 V -40 C: least non-overlap 1.11 ns (limit 1 ns). | medium | clkgen's RC non-overlap (design notes 42-43). | nonoverlap_ff_cold, delay_margin rows; crossings | met: 1.53 ns |
