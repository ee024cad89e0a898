Design review
=============

The review of the plan came before any circuit existed and worked from the specification and the
plan alone. Each case below was worked through by hand or with a difference-equation run, and the
plan was fixed where it held. A second round read the plan against the specification again (cases
C1 and C2); each of its cases was then run on the schematic, as the state in the review table says.
The state of each case in the current design is kept in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed Cg from y2 into int1 passes g times the change of y2, not g times y2, so the resonator
       does nothing (SQNR 69.4 dB). Switched with the wrong sense it gives +g (66.4 dB).
     - high
     - Cg samples y2 in p1 and is dumped into int1 in p2, crossed over for -g. g and its sign are
       measured on transistors and fed to the model.
     - model bench; planted resonator fault
   * - R2
     - The DC window opened 16 cycles after t = 0, before the CM loop and start-up had settled. One
       cycle lost to saturation costs 1.2 % of full scale.
     - high
     - The dc bench settles for 5 us from the supply ramp, then runs 16 warm-up and 128 held cycles
       at each input.
     - dc rows; startup row
   * - R3
     - int2 runs the same OTA at half current with a higher feedback factor, so its phase margin is
       about 13 degrees below int1's; in p1 int1 has a feedback factor of 0.86 and less margin.
     - high
     - Cl2 of about 0.8 pF a side at int2's output; the loop bench measures both integrators in both
       phases, and the row takes the worst.
     - loop.pm1_deg, loop.pm2_deg
   * - R4
     - The model clipped at the edge of the +-0.5 V sweep, so the stability row could never fail.
     - medium
     - The model takes the OTA's transfer over +-1.2 V and clips only where it saturates.
     - model bench
   * - R5
     - The settle bench read only from 35 ns on, so settling at 5 ns and at 34.9 ns gave one figure.
     - medium
     - The bench scans from the rise of p2 to its end.
     - settle row; settling script tests
   * - R6
     - 50 um^2 input devices give about 1.3 mV of offset sigma, so one of five mismatch samples fails
       the 3 mV DC limit with a probability of about one in three.
     - high
     - NMOS input devices of at least 100 um^2, PMOS of at least 150 um^2, gm weighted to the NMOS
       pair, long current sources.
     - dc_mismatch row; ota_dc offset
   * - R7
     - The settling budget used a typical gm at ss_hot, where gm falls to 0.75-0.8 of typical and the
       MIM is 11.5 % high.
     - high
     - gm_eff of at least 1.4 mS at ss_hot with the capacitors high, at least 150 uA in each output
       branch.
     - settle row at ss_hot
   * - R8
     - With the OTA inputs at 0.9 V the PMOS tail has 0-60 mV at ss_cold.
     - high
     - The OTA input common mode vcmi of about 0.8 V comes from a replica in biasgen that tracks Vgs.
     - ota_dc.tail_headroom_mv
   * - R9
     - Standard-Vt transmission gates are open at 0.9 V at ss_cold and 1.7 V.
     - high
     - Every analog switch is an LVT gate, each sized for its own node voltage.
     - switches bench at ss_cold; dc row at ss_cold
   * - R10
     - The noise plan did not close at 125 C, and a plain in-band .noise reads the sampled white noise
       of the OTA about 14 times low in power.
     - medium
     - The noise script folds the OTA's output density above the band, weighted by the closed-loop
       response and swept to 10 GHz, by the oversampling ratio, and fails unless the weighted density
       has fallen 20 dB by the sweep's end; plan 16 uV at 125 C.
     - noise row; noise script tests
   * - R11
     - Seventeen whole-modulator transients, and a model bench that reran the transistor DC deck at
       every corner, would not fit the CI time.
     - medium
     - Agreement is a bench of its own; each transient is timed at the slowest corner.
     - README benchmark
   * - R12
     - A planted fault of OTA2 at a quarter bias moves neither SNDR nor agreement, since int2's errors
       are shaped by int1's gain.
     - low
     - The model's planted fault is the resonator left uncrossed (g to -g).
     - planted fault entry
   * - C1
     - The settle bench judged the error against the end-of-p2 value, so a slow booster tail (0.8 mV,
       60 ns) that is 0.45 mV out at 35 ns passed as 0.07 mV; a step that never moved also passed.
     - high
     - The final value comes from the same step with p2 stretched to 1 us; the normal p2 window is
       judged against it, and the bench fails unless the step is 0.4 V within 2.5 %.
     - settle row; settling script tests (slow tail, no step, half step)
   * - C2
     - Only the differential loops were probed. A booster or CM loop with little margin passes every
       row, since common ringing cancels in differential figures.
     - high
     - The loop bench also measures each booster loop and each CM loop, in both integrators and both
       phases, against 45 degrees.
     - loop.pm_boost_deg, loop.pm_cm_deg
