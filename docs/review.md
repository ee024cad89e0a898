# Review table

Each case of the design review (doc/design_review.rst) against the test or run that now covers it,
and its state. Figures come from the schematic in the sign-off run
(`signoff run signoff/caelum.toml`, run folders under build/signoff/caelum/), unless a row says
otherwise. Nothing is drawn yet.

| case | covered by | state |
|---|---|---|
| R1 | the resonator as built: Cg (12 fF, in int1_core) samples y2 crossed over in p1 and is dumped into int1 in p2 (spice/integrator1.sp); the dc rows run through it | built; the model bench that measures g and its sign, and the planted resonator fault, wait for the model (pending: model, fault_resonator) |
| R2 | dc bench: 5 us after the supply ramp, then 16 warm-up and 128 held cycles at each input; startup row | met: dc 0.0005-0.011% FS at the four corners; startup 2.75-3.10 us |
| R3 | int2 with Cl2 0.8 pF a side; loop bench, both integrators in both phases, worst taken | met: pm_int2 83.6-85.8 deg, pm_int1 72.7-75.7 deg over the four corners |
| R4 | the model's OTA transfer over +-1.2 V | waits for the model (pending: model, caelum:spec:stable) |
| R5 | settle bench scans from the rise of p2 (meas/settle.py; tests in tests/test_settle.py) | met: 20.7-27.9 ns over the four corners |
| R6 | NMOS pair 100 um^2 or more, PMOS 150 um^2 or more; dc_mismatch row, 5 fixed seeds at tt | met: 0.11-0.76% FS over samples 1-5 (sample 1 worst) |
| R7 | gm and capacitors at ss_hot with the MIM high; settle row at ss_hot | met: 27.9 ns at ss_hot |
| R8 | vcmi from the biasgen replica; ota_dc.tail_headroom_mv (pairs_on) | met: 243 mV at ss_cold (vcmi 0.843 V there) |
| R9 | every analog switch an LVT gate; switches bench (ron_in, ron_ota rows) and dc at ss_cold | met: ron_in 169 ohm, ron_ota 401 ohm at ss_cold; dc at ss_cold 0.0064% FS |
| R10 | noise bench and meas/noise.py (folded OTA noise weighted by the closed loop, swept to 10 GHz; tests in tests/test_noise.py) | met: 15.2-22.1 uV, worst at ff_hot (20.0 at ss_hot) |
| R11 | the dc deck's run time at ss_hot, one thread (README benchmark) | met: 290 s at ss_hot, one thread, with eight runs sharing eight cores (CI run) |
| R12 | the model's planted fault (resonator uncrossed) | waits for the model (pending: fault_resonator) |
| C1 | settle bench: final value from the same step with p2 stretched to 1 us; settle_step row (390-410 mV); tests for a slow tail, no step and a half step | fixed: settle_step 399.7-402.0 mV and settle 20.7-27.9 ns over the four corners |
| C2 | loop bench: the four booster loops and both CM loops of each integrator, in both phases, at every corner; pm_boost and pm_cm rows (45 deg) | fixed: pm_boost 55.3-57.0 deg, pm_cm 89.1-90.2 deg over the four corners |

Not covered yet: the comparator's decisions in the modulator benches run at ngspice's default
reltol, which moves a latch threshold by about 1 mV (comp bench, docs/design-notes.md entry 10).
In a second-order loop such an error is shaped like the comparator's own offset and is not
expected to move the dc rows, but this was not simulated.
