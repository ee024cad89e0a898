# caelum-shunt datasheet

caelum-shunt converts a differential shunt voltage of up to +-300 mV around 0.9 V into a single-bit
stream at 10 MHz. It is a second-order, fully differential switched-capacitor delta-sigma modulator
with a resonator that places the two noise-transfer zeros near 39 kHz. The sinc3/64 decimator, which
gives 16-bit words at 156.25 kHz, is not built yet, so its droop is not given here; nor are the SNDR,
the stability to -3 dBFS and the model's agreement, which are judged on the behavioural model (not
built yet; `signoff/pending`).

Where each figure comes from:

- "sign-off" is `signoff run signoff/caelum.toml` (run of 2026-12-23, 18:39-19:22 UTC, on this commit's circuits; run folders under
  `build/signoff/caelum/spec/BENCH/CORNER`) at its four corners: tt (1.8 V, 27 C), ss_cold (1.7 V,
  -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), resistors and capacitors high at ss and low
  at ff.
- "crossings" is `make crossings` (2026-12-23, 19:00-20:24 UTC, stopped before its last cmfb run (ss_cold_plow), the comparator runs and the rows' own low-supply variants, for CI time; `build/crossings/spec/`), the same benches at the eight
  crossings of `crossings/crossings.toml`.
- "dc sweep" is `make dc-sweep` (2026-12-23, 19:46-20:24 UTC, stopped after the eight levels shown, for CI time; `build/dc_sweep/spec/`).
- "extracted": int1_core and its OTA are simulated from the drawn layout, extracted by Magic
  (capacitance only, parallel fingers merged), in int1 and, for the OTA, in int2. Every other cell
  (clkgen, the switches, cmfb, comparator, biasgen, int2's capacitors) is its schematic, netlisted
  by xschem with junction areas and estimated wire loads. Benches of a block alone (clocks,
  switches, bias, cmfb, comp) are schematic.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp, inn | analog in | shunt voltage, +-300 mV differential around 0.9 V, from a source of up to 100 ohm a leg |
| vrefp, vrefn | analog in | DAC references, 1.05 V and 0.75 V (full scale 300 mV differential) |
| ibias | current in | 10 uA into an NMOS diode in biasgen; the benches source it from vdd, with a clamp diode to vdd standing for the source's compliance. biasgen draws its own currents (about 0.1 mA) from vdd |
| clk | digital in | 10 MHz, 50% duty |
| bit | digital out | bit stream, new value after each rising edge of clk, drives one sky130_fd_sc_hd flop |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 125 | C |
| input common mode | | 0.9 | | V |
| differential input | -300 | | 300 | mV |
| clock | | 10 | | MHz |
| bias current | | 10 | | uA |

## Performance (sign-off)

| parameter | tt | ss_cold | ss_hot | ff_hot | limit | least margin | from |
|---|---|---|---|---|---|---|---|
| OTA DC gain, least over +-0.5 V out (dB) | 89.9 | 86.5 | 85.4 | 85.6 | >= 80 | 5.4 | extracted |
| same, with the clocked cmfb less with the stand-in servo (dB) | -0.03 | -0.02 | -0.26 | -0.04 | +-0.5 | 0.24 | extracted |
| both input pairs on: least tail headroom (mV) | 403 | 222 | 404 | 614 | >= 100 | 122 | extracted |
| int1 phase margin, worst phase (deg) | 66.1 | 68.1 | 66.8 | 64.2 | >= 60 | 4.2 | extracted |
| int2 phase margin, worst phase (deg) | 81.2 | 81.9 | 82.0 | 80.7 | >= 60 | 20.7 | extracted OTA, int2 schematic |
| gain-booster loops, least phase margin (deg) | 58.3 | 59.5 | 58.3 | 59.2 | >= 45 | 13.3 | extracted |
| CM loops, least phase margin (deg) | 56.2 | 69.6 | 73.9 | 52.6 | >= 45 | 7.6 | extracted |
| int1 settling to 0.05% of a 0.4 V step (ns) | 28.1 | 30.7 | 33.3 | 25.6 | <= 35 | 1.7 | extracted |
| input noise, 10 Hz-78.125 kHz (uV rms, estimate; rows 25 and 15) | 10.46 | 8.73 | 11.66 | 12.88 | <= 15 | 2.12 | extracted |
| start-up after the supply ramp (us) | 2.35 | 3.60 | 2.65 | 1.85 | <= 5 | 1.40 | extracted |
| start-up, clock held low 10 us: from its first edge (us) | 1.25 | 1.50 | 1.30 | 1.00 | <= 1.6 | 0.10 | extracted |
| start-up, bias current arriving at 5 us (us) | 3.15 | 4.15 | 3.05 | 2.75 | <= 5 | 0.85 | extracted |
| +-150 mV recovered, worst error (% FS) | 0.070 | 0.093 | 0.073 | 0.059 | <= 1 | 0.907 | extracted |
| supply power over the dc run (mW; row at tt) | 3.83 | 3.42 | 3.62 | 4.25 | <= 4.5 | 0.25 | extracted |

The supply power is the average over the dc run and counts everything on vdd, the 10 uA bias
reference included (the benches source it from vdd); its row is at tt only. The DC error is the
specification's: the bit count corrected by the first integrator's change of state. The resonator
adds its own DC term, which the decimated code carries as well and which is inside err_pct:
-0.074 (tt), 0.094 (ss_cold),
0.073 (ss_hot), 0.065 % FS (ff_hot). With device
mismatch (five fixed seeds at tt) the worst error is 0.229 to 0.554 % FS (limit 1).

| +-150 mV recovered (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| +150 mV | 149.814 | 149.720 | 149.781 | 149.823 |
| -150 mV | -149.789 | -149.752 | -149.790 | -149.846 |

The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis and its
devices are silent in a transient. It adds kT/C of the sampling capacitors, the OTA's in-band noise
and the OTA's noise above the band folded by the oversampling ratio. Its rows are 25 uV (the
specification's) and 15 uV (noise_margin, so that the SNDR at -6 dBFS keeps its margin over the
loop's quantisation noise).

| noise part (uV rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C | 7.91 | 6.58 | 8.61 | 9.69 |
| OTA in band | 3.75 | 3.21 | 4.33 | 4.55 |
| OTA folded | 5.72 | 4.75 | 6.56 | 7.16 |
| total | 10.46 | 8.73 | 11.66 | 12.88 |

OTA input offset (core_dc, int1_core alone, 30 mismatch samples at tt, extracted): 3 sigma
1.60 mV (row 2.4 mV), samples -1.29 to 0.87 mV.

## Start-up and recovery (sign-off, startup)

Both integrators' output common modes are read 1 ns before each phase ends, where the next stage
samples them, and must stay within 20 mV of vcm. Three runs: the supply ramped in 1 us with the
clock running (time from the ramp's end); the clock held low for 10 us after the supply is up (time
from its first edge; the output common modes are held meanwhile by the CMFB's continuous-time
keeper); the bias current arriving at 5 us (time from its arrival).

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| start-up after the supply ramp (us) | 2.35 | 3.60 | 2.65 | 1.85 | 5 |
| common-mode error at the end of the run (mV) | 1.20 | 2.87 | 1.14 | 2.90 | |
| common-mode ripple over the last 0.5 us, peak to peak (mV) | 12.9 | 14.0 | 6.3 | 9.7 | |
| clock held low: common mode at the end of the hold (mV) | 2.55 | 2.32 | 29.19 | 7.39 | |
| clock held low: recovery from its first edge (us) | 1.25 | 1.50 | 1.30 | 1.00 | 1.6 |
| bias arriving at 5 us: recovery from its arrival (us) | 3.15 | 4.15 | 3.05 | 2.75 | 5 |

The ripple is mostly switching transients between the sampling instants; the 20 mV band applies at
the instants. At ff 1.9 V -40 C (row startup_ff_cold) start-up takes 2.35 us.
In use, allow 5 us after the supply ramp or the bias current's arrival, and 1.6 us (16 clock
cycles) after a late clock starts, before taking the bit stream.

## OTA and integrators (sign-off)

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| DC gain with the stand-in cm servo (dB) | 89.9 | 86.5 | 85.7 | 85.6 | |
| DC gain with the clocked cmfb, least over +-0.5 V (dB) | 89.9 | 86.5 | 85.4 | 85.6 | 80 (95 stretch) |
| int1 phase margin in p1 / p2 (deg) | 66.1 / 90.7 | 68.1 / 90.7 | 66.8 / 92.4 | 64.2 / 86.4 | 60 |
| int2 phase margin in p1 / p2 (deg) | 81.2 / 82.7 | 81.9 / 83.7 | 82.0 / 83.4 | 80.7 / 82.0 | 60 |
| int1 CM loop phase margin in p1 / p2 (deg) | 81.5 / 56.2 | 90.8 / 69.6 | 87.9 / 73.9 | 77.5 / 52.6 | 45 |
| int2 CM loop phase margin in p1 / p2 (deg) | 82.7 / 66.3 | 84.2 / 70.4 | 87.0 / 81.0 | 81.4 / 65.3 | 45 |
| int1 closed-loop bandwidth in the noise bench (MHz) | 65.6 | 57.3 | 46.3 | 66.4 | |
| Cs1 as extracted, a side (pF) | 4.14 | 4.64 | 4.63 | 3.66 | |
| int1 settling, 0.05% of a 0.4 V step (ns) | 28.1 | 30.7 | 33.3 | 25.6 | 35 |
| settling step (mV) | 399.9 | 399.9 | 399.9 | 399.9 | 390-410 |

## Comparator

The untrimmed offset is -1.95 mV in sample 1 and 2.19 mV one sigma
over 20 mismatch samples at tt (sign-off, comp; schematic). In the loop it is shaped like
quantisation noise. At tt its decision time for a 1 mV input is 0.52 to 0.56 ns
over those samples, its supply current 17.8 to 17.9 uA, its differential
kickback on 1.8 pF a side 0.085 to 0.091 mV and its common-mode kickback
0.93 to 0.95 mV.

## Clocks, switches, bias and CMFB (sign-off, schematic)

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| least non-overlap (ns) | 1.80 | 2.42 | 2.04 | 1.53 | >= 1 |
| largest non-overlap (ns) | 1.97 | 2.60 | 2.30 | 1.70 | <= 3 |
| delay margin: non-overlap less the delayed phases' delay (ns) | 1.18 | 1.63 | 1.26 | 0.99 | >= 0 |
| integrating phase high (ns) | 47.3 | 46.5 | 46.9 | 47.8 | >= 45 |
| clkgen supply current (uA) | 69 | 56 | 66 | 98 | |
| input and DAC switch Ron, 0.7-1.1 V (ohm) | 92 | 169 | 128 | 74 | <= 200 |
| OTA-side switch Ron, 0.7-1.0 V (ohm) | 205 | 401 | 306 | 162 | <= 500 |
| CM step left on floating sampling plates (mV) | 2.76 | 6.34 | 2.16 | 4.00 | <= 30 |
| input switch leakage (pA) | 0.0406 | 0.3 | 429 | 429 | |
| biasgen supply current (uA) | 102 | 97 | 101 | 108 | |
| vcmi, OTA input common mode (V) | 0.978 | 0.843 | 0.957 | 1.130 | |
| biasgen restart: deviation after its cascode gate is released (%) | 0.0012 | 0.0002 | 0.0051 | 0.0041 | <= 1 |
| output CM error at the sampling instants, after the CMFB settles (mV) | -1.25 | -3.01 | 1.46 | 1.85 | +-5 |
| output CM held with the clock stopped (mV) | 0.88 | 0.24 | 2.09 | 2.25 | |

## Power by block (sign-off, tt)

The modulator draws 3.83 mW at tt over the dc run (limit 4.5 mW). Of this, the
blocks measured alone on their benches draw: biasgen 102 uA, clkgen
69 uA, the comparator about 18 uA (comp bench); the rest, about
3.5 mW, is the two OTAs (int2's at half bias) with their boosters
and CMFBs, the switches' drive and the 10 uA bias reference; it is not split further by a run.

## Crossings (make crossings)

`make crossings` runs each block's bench at the eight crossings of `crossings/crossings.toml`: fast
and hot at low supply (ff_hot_lv: ff, 1.7 V, 125 C), fast and cold (ff_cold: ff, 1.9 V, -40 C;
ff_cold_lv: ff, 1.7 V, -40 C), slow and cold at high supply (ss_cold_hv: ss, 1.9 V, -40 C), and
passives against transistors (ss_cold_plow and ss_hot_plow: ss at 1.7 V with resistors and
capacitors low; ff_cold_phigh and ff_hot_phigh: ff at 1.9 V with them high). Run of
2026-12-23, 19:00-20:24 UTC, stopped before its last cmfb run (ss_cold_plow), the comparator runs and the rows' own low-supply variants, for CI time (`build/crossings/spec/`, int1_core and its OTA extracted, every other cell schematic),
on this design. The limits are the rows' own; "no figure" means the bench ran and gave none, "not run" that the run was stopped before it.
The dc run at ff_cold_phigh ended after its operating point with no transient and no error in its log; its cause is not found yet.

| figure | limit | ff_hot_lv | ff_cold | ff_cold_lv | ss_cold_hv | ss_cold_plow | ss_hot_plow | ff_cold_phigh | ff_hot_phigh | least margin |
|---|---|---|---|---|---|---|---|---|---|---|
| OTA DC gain, clocked cmfb (dB) | >= 80 | 82.9 | 92.1 | 90.1 | 90.1 | 86.5 | 85.4 | 92.1 | 85.6 | 2.9 |
| tail headroom (mV) | >= 100 | 518 | 427 | 331 | 317 | 224 | 406 | 425 | 611 | 124 |
| pm_int1 (deg) | >= 60 | 63.8 | 65.5 | 64.8 | 69.5 | 64.8 | 63.4 | 69.2 | 67.9 | 3.4 |
| pm_int2 (deg) | >= 60 | 80.5 | 80.7 | 80.5 | 82.2 | 81.0 | 81.0 | 81.7 | 81.5 | 20.5 |
| pm_boost (deg) | >= 45 | 59.3 | 57.8 | 57.8 | 59.2 | 59.6 | 58.4 | 57.7 | 59.1 | 12.7 |
| pm_cm (deg) | >= 45 | 54.5 | 39.1 | 41.7 | 58.9 | 62.1 | 66.7 | 47.9 | 61.4 | -5.9 |
| settling (ns) | <= 35 | 26.1 | 24.6 | 25.5 | 30.2 | 27.7 | 28.1 | 27.7 | 25.9 | 4.8 |
| noise (uV, estimate) | <= 15 | 12.89 | no figure | no figure | 8.72 | 9.68 | 12.92 | no figure | 11.62 | 2.08 |
| start-up (us) | <= 5 | 2.10 | 2.35 | 2.45 | 3.45 | 3.60 | 2.65 | 2.40 | 1.85 | 1.40 |
| late clock (us) | <= 1.6 | 1.05 | 1.05 | 1.10 | 1.40 | 1.35 | 1.15 | 1.20 | 1.10 | 0.20 |
| late bias (us) | <= 5 | 2.80 | 2.90 | 2.95 | 4.00 | 4.15 | 3.15 | 2.90 | 2.45 | 0.85 |
| dc error (% FS) | <= 1 | 0.057 | 0.059 | 0.056 | 0.091 | 0.076 | 0.060 | no figure | 0.102 | 0.898 |
| supply power (mW) |  | 3.70 | 4.05 | 3.49 | 4.00 | 3.43 | 3.63 | no figure | 4.23 |  |
| least non-overlap (ns) | >= 1 | 1.53 | 1.53 | 1.66 | 2.07 | 2.04 | 1.74 | 1.89 | 1.87 | 0.53 |
| largest non-overlap (ns) | <= 3 | 1.76 | 1.66 | 1.81 | 2.21 | 2.22 | 1.99 | 2.02 | 2.04 | 0.78 |
| delay margin (ns) | >= 0 | 0.86 | 1.06 | 1.00 | 1.49 | 1.25 | 0.96 | 1.42 | 1.34 | 0.86 |
| p2 high (ns) | >= 45 | 47.6 | 47.8 | 47.4 | 47.1 | 46.8 | 47.2 | 47.4 | 47.4 | 1.8 |
| Ron input/DAC (ohm) | <= 200 | 93 | 62 | 89 | 98 | 169 | 128 | 62 | 74 | 31 |
| Ron OTA side (ohm) | <= 500 | 219 | 124 | 214 | 194 | 401 | 306 | 124 | 162 | 99 |
| plate CM step (mV) | <= 30 | 3.3 | 8.1 | 2.5 | 18.8 | 6.4 | 2.2 | 8.0 | 3.9 | 11.2 |
| bias restart (%) | <= 1 | 0.0044 | 0.0004 | 0.0004 | 0.0003 | 0.0002 | 0.0041 | 0.0003 | 0.0053 | 0.9947 |
| cm_error (mV) | +-5 | 1.41 | -1.56 | -1.11 | -2.18 | not run | 1.68 | -1.49 | 1.82 | 2.82 |
| comparator decision, 1 mV (ns) |  | not run | not run | not run | not run | not run | not run | not run | not run |  |

What the crossings found, and where each case stands:

- pm_cm at ff 1.9 V -40 C, 39.1 deg, and at ff 1.7 V -40 C,
  41.7 deg (row 45): int1's common-mode loop in p2, where the CMFB
  keeper's zero sits near the loop's crossover at cold (design note 50). Kept as the row
  pm_cm_ff_cold (ff_hot at -40 C) and listed in `signoff/pending`, with the ff 1.7 V case.
- noise at ff_cold, ff_cold_lv and ff_cold_phigh: the noise bench's operating point fails
  ("Transient op failed"), so it gives no figure there; listed in `signoff/pending`. At the other
  five crossings the estimate is at most 12.92 uV (ss_hot_plow).
- ota_dc at ff_cold_lv: in this run (before design note 51's bench change) one stand-in operating
  point failed; after the change, `signoff sim signoff/caelum.toml ota_dc` at ff_hot with 1.7 V and
  -40 C (the same corner) gives 90.0 dB with the
  clocked cmfb and -0.04 dB against the
  stand-in (row ota_gain_ff_cold_lowvdd).
- The cases of the first cut's crossings, X1-X3 (docs/review.md), are rows of their own and met:
  ota_gain at ff 1.7 V 125 C 82.9 dB, non-overlap at ff 1.9 V
  -40 C 1.53 ns, start-up at ff 1.9 V -40 C
  2.35 us.

## DC transfer (make dc-sweep)

`make dc-sweep` runs the dc deck (start-up, then each level held for 16 warm-up and 128 counted
cycles at + and then at -) at six levels up to -3 dBFS, at tt, ss_hot and ff_hot: run of 2026-12-23, 19:46-20:24 UTC, stopped after the eight levels shown, for CI time
(`build/dc_sweep/spec/`, int1_core extracted). The error is the specification's (bit count
corrected by the first integrator's change of state), the worse of the two signs; it is not a CI
row, and the 1 % FS of the dc rows is shown for scale only.

| held input (mV) | dBFS | tt: recovered +/- (mV), error (% FS) | ss_hot: recovered +/- (mV), error (% FS) | ff_hot: recovered +/- (mV), error (% FS) |
|---|---|---|---|---|
| 7.1 | -32.5 | +7.089 / -7.063, 0.012 | +7.112 / -7.102, 0.004 | not run |
| 23.3 | -22.2 | +23.247 / -23.242, 0.019 | +23.274 / -23.265, 0.012 | not run |
| 61.9 | -13.7 | +61.813 / -61.831, 0.029 | not run | not run |
| 123.7 | -7.7 | +123.566 / -123.572, 0.045 | not run | not run |
| 187.3 | -4.1 | +187.095 / -187.041, 0.086 | not run | not run |
| 212.1 | -3.0 | +211.818 / -211.766, 0.111 | not run | not run |

## Layout

int1_core, its OTA with Cs1 (8 units a side), Cf1 (20 a side) and Cg in a 9 x 10 common-centroid
array of 15.6 um cap_mim_m3_1 units with a dummy ring, is drawn by `layout/int1_core.tcl`
(`make layout`): 433.9 x 210.3 um (91,246 um^2), the OTA 235.3 x 210.3 um. `signoff run
signoff/int1_core.toml` runs Magic DRC, LVS against the schematic and the core's own gain
(core_gain) on the extracted netlist: SIGNOFF PASS in the `.ci/run` of 2026-12-23 (zero DRC
errors, LVS match for both cells, core_gain 85.6 dB at ff_hot, 85.6-89.9 dB over the four corners,
and the planted layout fault caught by LVS).

![int1_core layout](layout.png)

## Curves

The whole modulator at tt, through start-up and on +150 mV then -150 mV (sign-off, dc at tt):

![dc run at tt](dc_tt.png)

Loop gains of both integrators in both phases (sign-off, loop at tt):

![loop gains at tt](loop_tt.png)

Input-referred OTA noise density of the first integrator (sign-off, noise at tt):

![noise at tt](noise_tt.png)

The plots are written by `python3 docs/plots.py` from the sign-off run's folders, and the layout plot
by `make layout-plot`.
