# caelum-shunt datasheet

caelum-shunt converts a differential shunt voltage of up to +-300 mV around 0.9 V into a single-bit
stream at 10 MHz. It is a second-order, fully differential switched-capacitor delta-sigma modulator
with a resonator that places the two noise-transfer zeros near 39 kHz. The sinc3/64 decimator
caelum_sinc3 gives signed 16-bit words at 156.25 kHz. The SNDR, the stability to -3 dBFS and the
agreement with the transistors are judged on a real-number model of the loop, whose parameters come
from block runs on transistors at each corner.

Where each figure comes from. The README's results table holds the latest sign-off figures, from
`.ci/run` on a clean clone (2026-12-24 15:01-15:45 UTC, commit fdc3fa4, SIGNOFF PASS: drawn leaves,
split-tail keeper, phase-line loads). The block tables below are from the runs named with them,
most of them before those changes; where they differ from the README, the README's figure is the
newer.

Where each figure comes from:

- "sign-off" is `signoff run signoff/caelum.toml` (run of 2026-12-23, 18:39-19:22 UTC, on this commit's circuits; run folders under
  `build/signoff/caelum/spec/BENCH/CORNER`) at its four corners: tt (1.8 V, 27 C), ss_cold (1.7 V,
  -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), resistors and capacitors high at ss and low
  at ff.
- "crossings" is `make crossings` (2026-12-24, 16:00-16:47 UTC, commit 106eff8, whole; `build/crossings/spec/`), the same benches at the eight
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
| int1 settling to 0.05% of a 0.4 V step (ns) | 28.1 | 30.5 | 33.4 | 25.7 | <= 35 | 1.6 | extracted, settle deck from its operating point (design notes "The model and agree benches took 705-829 s a corner, over half of the sign-off's 47-55 minutes" and "A 0.5 us settle from the operating point was too short at ss_hot"; the model bench's settle runs) |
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

## Loop model (sign-off, model and agree)

The model's parameters and rows and the agreement in this section are from `.ci/run` on a clean
clone (2026-12-24, 15:01-15:45 UTC, commit fdc3fa4, SIGNOFF PASS; run folders
`build/signoff/caelum/spec/model/CORNER` and `agree/CORNER`), the first whole run with the OTA
transfer swept from its balanced point (design notes, "model_ota's operating points still failed at
ss_cold"). The reference and input currents and the decimator section are from the earlier `.ci/run`
on a clean clone (2026-12-24, 00:30-01:17 UTC, commit c0660db; `build/signoff/caelum/spec/dc`,
`decim` and `flow`), and the SNDR sweeps from `make model-sweep` (below).

The model (`model/caelum_model.sv`, real numbers in Icarus) runs the loop's difference equations one
clock at a time: y1 += a1 (u - d FS) - g y2 and y2 += a2 (y1 - d FS), with d the comparator's
decision on y2. Each integrator leaks by its coefficients over the OTA's DC gain at its present
output, settles each step by slewing and then exponentially within the integrating phase, and clips
only at the OTA's measured saturation. The comparator has its offset and hysteresis, and the input
carries seeded white noise whose in-band rms is the noise bench's estimate at that corner. Every
parameter comes from block runs on transistors at the same corner, made by the model bench through
the sign-off's header and netlist (int1_core and the OTA extracted, the other cells schematic):

| parameter | tt | ss_cold | ss_hot | ff_hot | block run |
|---|---|---|---|---|---|
| a1 | 0.40012 | 0.40005 | 0.40084 | 0.40074 | model_coef: regression of int1's change of state |
| g (+ is the designed -g y2) | 2.521e-03 | 2.618e-03 | 2.621e-03 | 2.428e-03 | model_coef, y2 driven +-0.3 V |
| a2 | 0.25012 | 0.25010 | 0.24991 | 0.24982 | model_int2: int2 with the comparator |
| full scale, int1's DAC over a1 (mV) | 299.86 | 299.91 | 299.30 | 299.37 | model_coef |
| OTA gain at 0 V, int1 / int2 (dB) | 90.8 / 92.0 | 87.5 / 90.4 | 88.2 / 89.6 | 86.4 / 86.1 | model_ota_gain, each level started from model_ota's sweep |
| saturation of y1, low / high (V) | -1.263 / 1.263 | -1.253 / 1.253 | -1.173 / 1.173 | -1.229 / 1.229 | model_ota, target +-1.3 V |
| saturation of y2, low / high (V) | -1.295 / 1.295 | -1.283 / 1.283 | -1.233 / 1.233 | -1.278 / 1.278 | model_ota |
| int1 time constant (ns) / slew (V/us) | 3.14 / 67 | 3.22 / 56 | 2.54 / 54 | 2.78 / 75 | settle, 0.4 V step |
| int2 time constant (ns) / slew (V/us) | 4.35 / 17 | 4.00 / 17 | 5.22 / 14 | 4.96 / 15 | model_int2, steps up to 0.1 V |
| integrating time (ns) | 47.4 | 46.4 | 46.8 | 47.8 | settle |
| comparator offset / hysteresis (mV) | 0.046 / 0.183 | 0.052 / 0.184 | 0.050 / 0.184 | 0.045 / 0.183 | comp, no mismatch |
| input noise in band (uV rms, estimate) | 10.33 | 8.62 | 11.46 | 12.71 | noise |

The int2 slew is the largest slope seen in steps of up to 0.1 V, a lower bound of the true slew rate,
so the model slews int2 no faster than the circuit. The saturation is the least and largest output of
the dc sweep, where the OTA's gain has fallen to 22-120 (int2's at +-1.29 V is still 120 at tt at the
sweep's end, so its clip is the sweep's reach; y2 stays inside +-0.15 V at -3 dBFS). The OTA transfer is taken with a servo on the
cm control in place of the clocked cmfb (at dc the cmfb is only capacitors on the outputs); the
ota_dc bench compares the two over +-0.5 V.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | least margin |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 8.09 kHz (bin 53 of 2^16), to 78.125 kHz (dB), least of four seeds | 71.97 | 71.84 | 72.19 | 71.61 | >= 70 (76 stretch) | 1.61 |
| same, seeds 1 / 2 / 3 / 4 (dB) | 72.64 / 71.97 / 72.32 / 72.47 | 72.66 / 72.46 / 72.35 / 71.84 | 72.26 / 72.36 / 72.19 / 72.49 | 72.30 / 71.61 / 72.25 / 71.67 | | |
| largest integrator state at -3 dBFS (V) | 0.371 | 0.375 | 0.385 | 0.375 | <= 0.5 | 0.115 |
| of which y2 (V) | 0.143 | 0.144 | 0.156 | 0.147 | | |
| model against transistors, +-150 mV recovered (% FS) | 0.021 | 0.071 | 0.123 | 0.097 | <= 1 | 0.877 |
| FoM = SNDR + 10 log10(78.125 kHz / power) (dB), power from the dc run | 145.0 | | | | | |

The SNDR is taken over 2^16 points after 2048 settling cycles, with a Hann window, the tone's bin
+-3 as signal and bins 0-2 left out. The row takes the least of four records that differ only in the
model's noise seed (1-4 for the sign-off's seed 1), each printed as model.sndr_seedN_db, since one
record's SNDR carries about +-0.5 dB of its own. The agreement runs the dc deck on transistors and the model on
the same inputs (16 warm-up and 128 held cycles at +150 mV, then at -150 mV), and recovers both by
the specification's definition:

| recovered (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| +150 mV, transistors / model | 149.803 / 149.866 | 149.643 / 149.839 | 149.793 / 150.162 | 149.854 / 150.146 |
| -150 mV, transistors / model | -149.806 / -149.864 | -149.607 / -149.818 | -149.801 / -150.141 | -149.846 / -150.108 |

The model's spectrum at -6 dBFS, tt:

![spectrum at -6 dBFS, tt](spectrum_tt.png)

### SNDR against level and frequency, and overload (make model-sweep)

`make model-sweep` (2026-12-23, 23:43-23:54 UTC, commit 739ce1c; `build/model_sweep/spec/model_sweep/CORNER`)
runs the model bench's block runs at each corner and then the model on longer sets of records, each
2^16 points after 2048 settling cycles. These are model figures on parameters from extracted block
runs. One record's SNDR carries about +-0.5 dB of its own: before the noise bench's floor
conductance (design note "The noise bench's operating point failed at ff -40 C") moved the noise estimate at tt by 0.05%, the same -6 dBFS tone there
gave 72.28 dB (`.ci/run` of 2026-12-23, 22:45 UTC) against 71.53 dB now, the loop's whole trajectory
following the small change.

| level (dBFS) | -60 | -50 | -40 | -30 | -20 | -12 | -9 | -6 | -4 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR, tt (dB) | 21.6 | 29.9 | 39.2 | 49.3 | 59.3 | 66.5 | 69.7 | 71.5 | 74.2 | 74.6 | 72.6 | 68.9 | 44.8 |
| SNDR, ss_cold (dB) | 21.0 | 29.5 | 38.7 | 48.6 | 59.6 | 66.0 | 69.2 | 72.5 | 74.0 | 74.1 | 72.9 | 68.6 | 44.9 |
| SNDR, ss_hot (dB) | 22.0 | 29.6 | 38.9 | 49.4 | 59.2 | 66.7 | 69.9 | 71.9 | 73.9 | 73.8 | 72.8 | 68.5 | 45.4 |
| SNDR, ff_hot (dB) | 20.7 | 28.6 | 39.4 | 49.2 | 57.1 | 66.5 | 68.8 | 72.6 | 73.1 | 74.0 | 73.2 | 69.2 | 44.4 |
| largest state, tt (V) | 0.168 | 0.179 | 0.181 | 0.186 | 0.208 | 0.253 | 0.285 | 0.317 | 0.356 | 0.374 | 0.396 | 0.413 | 1.294 |

![SNDR against level](sndr_level.png)

SNDR at -6 dBFS against the tone's frequency (odd bins of 2^16 points, the last one's +-3 bins
inside the band):

| tone (kHz) | 1.98 | 8.09 | 16.33 | 24.87 | 33.11 | 41.35 | 50.51 | 58.44 | 66.07 | 74.31 |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR, tt (dB) | 72.5 | 71.5 | 72.2 | 70.9 | 72.3 | 72.2 | 72.7 | 73.1 | 72.3 | 73.3 |
| SNDR, ss_cold (dB) | 72.6 | 72.5 | 72.6 | 72.1 | 72.5 | 73.0 | 73.8 | 73.1 | 72.7 | 72.9 |
| SNDR, ss_hot (dB) | 72.1 | 71.9 | 71.4 | 71.4 | 72.6 | 72.0 | 72.3 | 72.6 | 72.9 | 72.3 |
| SNDR, ff_hot (dB) | 71.8 | 72.6 | 71.6 | 71.7 | 72.5 | 71.8 | 72.5 | 72.0 | 72.6 | 71.5 |

Overload: 4096 cycles of a 0 dBFS tone or of a 1.2 FS DC input between two -6 dBFS records. The
states clip at the OTA's saturation during the overload; the 0 dBFS tone leaves both states inside
+-0.5 V at the cycle it ends.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 dBFS tone: largest state during it (V) | 1.294 | 1.283 | 1.233 | 1.278 |
| 0 dBFS tone: cycles after it until both states stay inside +-0.5 V | 0 | 0 | 0 | 0 |
| 0 dBFS tone: SNDR of the -6 dBFS record after it (dB) | 72.7 | 71.9 | 71.7 | 70.9 |
| 1.2 FS DC: largest state (V) | 1.294 | 1.283 | 1.233 | 1.278 |
| 1.2 FS DC: cycles after it until both states stay inside +-0.5 V | 33 | 35 | 32 | 34 |
| 1.2 FS DC: SNDR of the -6 dBFS record after it (dB) | 71.5 | 73.4 | 71.5 | 72.0 |


## Reference and input currents (sign-off, dc)

Average currents over the +150 mV segment's 128 held cycles of the dc run (positive out of the
source into the pin), for sizing the reference buffers and the shunt's filter:

| current (uA) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vrefp | 9.15 | 9.49 | 9.25 | 8.84 |
| vrefn | -9.11 | -9.29 | -9.31 | -8.98 |
| inp | 0.007 | -0.069 | 0.051 | 0.095 |
| inn | -0.051 | -0.122 | 0.014 | 0.066 |

The references' currents are mostly the DAC's charge, Cs1 (2 x 4 pF) and Cs2 switched between the
references each cycle. The input pins draw only tens of nA on average, while the sampling
capacitors' charge flows in pulses at 10 MHz through the source's 100 ohm.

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
| int1 settling, 0.05% of a 0.4 V step (ns) | 28.1 | 30.5 | 33.4 | 25.7 | 35 |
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
capacitors low; ff_cold_phigh and ff_hot_phigh: ff at 1.9 V with them high). Run of 2026-12-24,
16:00-16:47 UTC, commit 106eff8 (split-tail keeper, drawn leaves, phase-line loads, one 1e12 ohm
floor; `build/crossings/spec/`, int1_core's leaves and the OTA extracted, every other cell
schematic), whole, with the rows' own variants at each crossing. The limits are the rows' own; "no
figure" means the bench ran and gave none.

| figure | limit | ff_hot_lv | ff_cold | ff_cold_lv | ss_cold_hv | ss_cold_plow | ss_hot_plow | ff_cold_phigh | ff_hot_phigh | least margin |
|---|---|---|---|---|---|---|---|---|---|---|
| OTA DC gain, clocked cmfb (dB) | >= 80 | 82.9 | 92.1 | 90.0 | 90.1 | 86.1 | 85.4 | 92.1 | 85.6 | 2.9 |
| clocked cmfb less stand-in (dB) | +-0.5 | -0.24 | -0.08 | -0.07 | -0.02 | -0.39 | -0.31 | -0.06 | -0.07 | 0.11 |
| tail headroom (mV) | >= 100 | 518 | 427 | 331 | 317 | 224 | 406 | 425 | 611 | 124 |
| pm_int1 (deg) | >= 60 | 65.0 | 66.8 | 66.0 | 70.7 | 66.1 | 64.7 | 70.3 | 69.0 | 4.7 |
| pm_int2 (deg) | >= 60 | 80.6 | 80.8 | 80.6 | 82.3 | 81.2 | 81.1 | 81.7 | 81.6 | 20.6 |
| pm_boost (deg) | >= 45 | 59.2 | 57.8 | 57.8 | 59.2 | 59.6 | 58.4 | 57.7 | 59.0 | 12.7 |
| pm_cm (deg) | >= 45 | 57.2 | 51.3 | 54.7 | 62.6 | 54.9 | 71.4 | 62.4 | 65.0 | 6.3 |
| settling (ns) | <= 35 | 26.1 | 24.9 | 25.8 | 30.9 | 28.1 | 28.1 | 28.1 | 26.1 | 4.2 |
| noise (uV, estimate) | <= 15 | 12.72 | no figure | 9.55 | 8.58 | 9.52 | 12.64 | no figure | 11.49 | 2.28 |
| start-up (us) | <= 5 | 2.15 | 2.00 | 2.45 | 2.40 | 2.85 | 2.75 | 2.05 | 1.85 | 2.15 |
| late clock (us) | <= 1.6 | 1.10 | 1.20 | 1.25 | 1.40 | 1.35 | 1.25 | 1.30 | 1.15 | 0.20 |
| late bias (us) | <= 5 | 2.85 | 2.35 | 2.75 | 2.85 | 3.25 | 3.15 | 2.35 | 2.15 | 1.75 |
| dc error (% FS) | <= 1 | 0.057 | 0.090 | 0.054 | 0.136 | 0.067 | 0.070 | 0.053 | 0.093 | 0.864 |
| supply power (mW) |  | 3.71 | 4.06 | 3.50 | 4.02 | 3.44 | 3.64 | 4.05 | 4.25 |  |
| least non-overlap (ns) | >= 1 | 1.54 | 1.53 | 1.66 | 2.07 | 2.04 | 1.74 | 1.89 | 1.87 | 0.53 |
| largest non-overlap (ns) | <= 3 | 1.76 | 1.66 | 1.81 | 2.21 | 2.22 | 1.99 | 2.02 | 2.04 | 0.78 |
| delay margin (ns) | >= 0 | 0.86 | 1.06 | 1.00 | 1.49 | 1.25 | 0.96 | 1.42 | 1.34 | 0.86 |
| p2 high (ns) | >= 45 | 47.6 | 47.8 | 47.4 | 47.1 | 46.8 | 47.2 | 47.4 | 47.4 | 1.8 |
| Ron input/DAC (ohm) | <= 200 | 93 | 62 | 89 | 98 | 169 | 128 | 62 | 74 | 31 |
| Ron OTA side (ohm) | <= 500 | 219 | 124 | 214 | 194 | 401 | 306 | 124 | 162 | 99 |
| plate CM step (mV) | <= 30 | 3.3 | 8.1 | 2.5 | 18.8 | 6.4 | 2.2 | 8.0 | 3.9 | 11.2 |
| bias restart (%) | <= 1 | 0.0044 | 0.0004 | 0.0004 | 0.0003 | 0.0002 | 0.0041 | 0.0003 | 0.0053 | 0.9947 |
| cm_error (mV) | +-5 | 1.35 | -1.54 | -1.16 | -2.59 | -3.06 | 1.73 | -1.56 | 1.81 | 1.94 |
| comparator decision, 1 mV (ns) |  | 0.61 | 0.39 | 0.53 | 0.53 | 0.72 | 0.77 | 0.38 | 0.48 |  |

What the crossings found, and where each case stands:

- Every row with a figure is met at every crossing, pm_cm among them: 51.3 deg at ff 1.9 V -40 C
  and 54.7 deg at ff 1.7 V -40 C with the split-tail keeper (39.1 and 41.7 deg before it), and
  cmfb at ss_cold_plow, which had no operating point before, gives -3.06 mV.
- noise at ff_cold and ff_cold_phigh (ff, 1.9 V, -40 C): the noise bench's operating point fails
  at the common 1e12 ohm floor (ff_cold: gmin and source stepping failed and the transient fallback
  had not ended when the bench's 30 minutes ran out; ff_cold_phigh: "Transient op failed, timestep
  too small"). With a 1 Gohm floor on that bench alone they gave 9.65 and 8.71 uV before (design
  note "The noise bench's operating point failed at ff -40 C"); ff_cold_lv, the same process and
  temperature at 1.7 V, gives 9.55 uV now. No figure; listed in `signoff/pending`.
- The cases of the first cut's crossings, X1-X3 (doc/design_review.rst), are rows of their own and
  met: ota_gain at ff 1.7 V 125 C 82.9 dB, non-overlap at ff 1.9 V -40 C 1.53 ns, start-up at ff
  1.9 V -40 C 2.00 us.

## DC transfer (make dc-sweep)

`make dc-sweep` runs the dc deck (start-up, then each level held for 16 warm-up and 128 counted
cycles at + and then at -) at six levels up to -3 dBFS, at tt, ss_hot and ff_hot: run of 2026-12-23, 23:59-00:22 UTC, commit
739ce1c, all 18 runs (`build/dc_sweep/spec/`, int1_core extracted). The worst error is 0.111 % FS
(tt, 212 mV); it follows the resonator's DC term, which the deck prints apart (resonator_pct, -0.115 % FS at tt, 212 mV). The error is the specification's (bit count
corrected by the first integrator's change of state), the worse of the two signs; it is not a CI
row, and the 1 % FS of the dc rows is shown for scale only.

| held input (mV) | dBFS | tt: recovered +/- (mV), error (% FS) | ss_hot: recovered +/- (mV), error (% FS) | ff_hot: recovered +/- (mV), error (% FS) |
|---|---|---|---|---|
| 7.1 | -32.5 | +7.089 / -7.063, 0.012 | +7.112 / -7.102, 0.004 | +7.075 / -7.082, 0.008 |
| 23.3 | -22.2 | +23.247 / -23.242, 0.019 | +23.274 / -23.265, 0.012 | +23.282 / -23.288, 0.006 |
| 61.9 | -13.7 | +61.813 / -61.831, 0.029 | +61.825 / -61.806, 0.031 | +61.824 / -61.838, 0.025 |
| 123.7 | -7.7 | +123.566 / -123.572, 0.045 | +123.549 / -123.547, 0.051 | +123.566 / -123.573, 0.045 |
| 187.3 | -4.1 | +187.095 / -187.041, 0.086 | +187.019 / -187.004, 0.099 | +187.058 / -187.049, 0.084 |
| 212.1 | -3.0 | +211.818 / -211.766, 0.111 | +211.775 / -211.803, 0.108 | +211.821 / -211.816, 0.095 |

## Decimator (sign-off, decim and flow)

caelum_sinc3 turns the bit stream into a signed 16-bit code at 156.25 kHz, with valid high for one
clock when a new code is registered. Three 20-bit integrators run at the bit rate and three combs at
the word rate. The code is the sum shifted right by 3 and saturated, so +150 mV (bit density 3/4)
reads 16384 and all ones saturates to 32767. The figures below come from the decim bench
(`python3 -m meas.decim`: the RTL in Icarus, fed by the model at its nominal parameters, checked word
for word against a golden sinc3 written apart in Python, and its impulse run over all 64 phases).

| pin | direction | description |
|---|---|---|
| clk | in | the modulator's 10 MHz clock |
| rst_n | in | asynchronous reset, low active |
| bit_in | in | the modulator's bit (1 = +FS) |
| code[15:0] | out | two's complement, +-32767 full scale |
| valid | out | high for one clock with each new code, every 64 clocks |

| parameter | value | unit |
|---|---|---|
| droop at 78.125 kHz (RTL impulse run; formula -11.76) | -11.765 | dB |
| group delay, bit sampled to code registered | 97.5 | clocks |
| first code after reset release | 64 | clocks |
| first code with a full window | the 4th (clock 256) | |
| output bits unknown after reset (reset test) | 0 | |
| failed checks of the self-checking bench | 0 | |

Frequency response of the filter (the golden model's; the RTL's impulse run agrees within 0.004 dB
to 146 kHz):

| f (kHz) | 0 | 9.766 | 19.531 | 29.297 | 39.062 | 48.828 | 58.594 | 68.359 | 78.125 | 97.656 | 117.188 | 136.719 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 0.000 | -0.168 | -0.673 | -1.524 | -2.736 | -4.328 | -6.332 | -8.791 | -11.765 | -19.641 | -31.358 | -51.371 |

![sinc3 response](sinc3_response.png)

Mean code over 64 words, the model at its nominal parameters (decim):

| input (mV) | +250 | +150 | +75 | 0 | -75 | -150 | -250 |
|---|---|---|---|---|---|---|---|
| code | 27248.3 | 16362.3 | 8181.9 | -0.5 | -8182.6 | -16362.6 | -27248.3 |
| ideal | 27306.7 | 16384 | 8192 | 0 | -8192 | -16384 | -27306.7 |

The codes sit about 0.07% of full scale low, which is the modulator's resonator term (g / a1) mean(y2)
carried by the bit stream, not an error of the decimator.

The decimator is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (`python3 -m
flow.run`, the flow bench), with timing repaired and reported at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners and a 5% derate on cell and net delays, against the 100 ns clock.
On the routed layout with its extracted parasitics:

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast (ns) | 78.992 | >= 0 |
| worst hold slack, slow and fast (ns) | 0.155 | >= 0 |
| routing DRC, antenna and unrouted nets | 0 | 0 |

Setup is worst at the slow corner (78.992 ns; fast 86.652 ns) and hold
at the fast corner (0.155 ns; slow 0.715 ns). The block holds 1177 standard cells
(143 flip-flops, tap cells included, fill left out) with 10326 um^2 of cell area in a
22640 um^2 core.

![caelum_sinc3 routed](sinc3_layout.png)

## Layout

int1_core, its OTA with Cs1 (8 units a side), Cf1 (20 a side) and Cg in a 9 x 10 common-centroid
array of 15.6 um cap_mim_m3_1 units with a ring of 32 dummies, is drawn by `layout/int1_core.tcl`
(`make layout`) as two leaves placed at one origin by their parent: `ota` (235.3 x 210.3 um,
49,493 um^2, with its output load units) and `int1_array` (357.2 x 236.7 um, 84,545 um^2: the
capacitors, their buses and every wire that joins them to the OTA's pins, up to landing pads on
those pins), in `int1_core` (493.6 x 236.7 um, 116,839 um^2). The array's column buses are 2.4 um m4
(at most 3.4 ohm, 4.0 ohm at the kit's high-end sheet resistance) and its collected lines 3.0 um m3
(at most 4.0 ohm, 4.8), by the hand calculation of the design note "The array's column buses were about
54 ohm in series with Cf1". `signoff run signoff/int1_core.toml` runs Magic and
KLayout DRC, LVS of the three cells against their schematics (int1_core's is spice/int1_core.sp)
and the core's own gain (core_gain) on the extracted netlist: SIGNOFF PASS on 2026-12-24
(05:30-05:34 UTC, 239 s): zero DRC errors, LVS matched (ota 68 devices and 10 ports, int1_array 90
and 11, int1_core 158 and 16), core_gain 85.63 dB at ff_hot, 86.41 at ss_cold, 85.67 at ss_hot and
89.94 at tt (extracted), and both planted layout faults caught by LVS: a Cf1 unit drawn as a dummy
(int1_array), and the OTA's output joins swapped (int1_core).

Every wire of the four joins between the array and the OTA lies in `int1_array`, and the parent
draws none, so the two leaves placed side by side are the parent. The modulator's sign-off
(signoff/caelum.toml) lists the two leaves and simulates each extracted; its decks include the
parent's level, `spice/int1_core.sp`. The loop bench breaks int1's loop at the boundary between the
leaves, between the OTA's outputs and the array's outp and outn, and the noise bench puts its noise
source there in series with the OTA's n-side input. Extracting the two leaves apart gives 6,606 fF
of wiring against 6,361 fF for the parent; on the four joined nets they agree within 1.5%, and the
rest is on vss.

![int1_core layout](layout.png)

## Curves

The whole modulator at tt, through start-up and on +150 mV then -150 mV (sign-off, dc at tt):

![dc run at tt](dc_tt.png)

Loop gains of both integrators in both phases (sign-off, loop at tt):

![loop gains at tt](loop_tt.png)

Input-referred OTA noise density of the first integrator (sign-off, noise at tt):

![noise at tt](noise_tt.png)

The model's spectrum at -6 dBFS and its SNDR against input level are in the loop model section.

The plots are written by `python3 doc/plots.py` from the sign-off run's folders, and the layout plot
by `make layout-plot`.
