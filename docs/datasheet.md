# caelum-shunt datasheet

caelum-shunt converts a differential shunt voltage of up to +-300 mV around 0.9 V into a single-bit
stream at 10 MHz. It is a second-order, fully differential switched-capacitor delta-sigma modulator
with a resonator that places the two noise-transfer zeros near 39 kHz. The sinc3/64 decimator, which
gives 16-bit words at 156.25 kHz, is not built yet, so its droop is not given here.

All figures are from the schematic in ngspice (leaf netlists from xschem, with junction areas and
estimated wire loads). Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C)
and ff_hot (1.9 V, 125 C), with the resistors and capacitors high at ss and low at ff. Each table
names the run that made it: "sign-off" is `signoff run signoff/caelum.toml` (folders under
build/signoff/caelum/spec/), and "bench" runs are `signoff sim signoff/caelum.toml BENCH --samples 0`
at each corner. No figure comes from a layout or from the model yet.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp, inn | analog in | shunt voltage, +-300 mV differential around 0.9 V, from a source of up to 100 ohm a leg |
| vrefp, vrefn | analog in | DAC references, 1.05 V and 0.75 V (full scale 300 mV differential) |
| ibias | current in | 10 uA into an NMOS diode |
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

## Performance

| parameter | tt | ss_cold | ss_hot | ff_hot | limit | run |
|---|---|---|---|---|---|---|
| +150 and -150 mV recovered, worst error (% FS) | 0.0051 | 0.0064 | 0.0005 | 0.011 | 1 | sign-off, dc |
| same, five mismatch samples at tt (% FS) | 0.11 to 0.76 | | | | 1 | sign-off, dc |
| supply power (mW) | 2.49 | 2.25 | 2.36 | 2.76 | 4.5 at tt | sign-off, dc |
| input-referred noise, 10 Hz to 78.125 kHz (uV rms, estimate) | 18.0 | 15.2 | 20.0 | 22.1 | 25 | sign-off, noise |
| start-up after the supply ramp (us) | 2.75 | 3.10 | 2.83 | 3.05 | 5 | sign-off, startup |

The supply power is the average over the dc run and counts everything on vdd. The references and
the input are the bench's, and their average currents are not measured yet. SNDR at -6 dBFS and
stability to -3 dBFS are judged on the model, which is not built yet.

The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis and its
devices are silent in a transient. It adds kT/C of the sampling capacitors, the OTA's in-band noise
and the OTA's noise above the band folded by the oversampling ratio.

| noise part (uV rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C | 11.4 | 9.4 | 12.3 | 14.1 |
| OTA in band | 6.3 | 5.4 | 7.1 | 7.6 |
| OTA folded | 12.4 | 10.6 | 14.0 | 15.3 |
| total | 18.0 | 15.2 | 20.0 | 22.1 |

## OTA and integrators (sign-off)

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| DC gain, least over +-0.5 V out (dB) | 87.8 | 83.3 | 83.1 | 83.1 | 80 |
| tail headroom of the input pairs (mV) | 419 | 243 | 430 | 624 | 100 |
| int1 phase margin, worst phase (deg) | 75.4 | 75.7 | 74.6 | 72.7 | 60 |
| int2 phase margin, worst phase (deg) | 85.1 | 85.8 | 85.7 | 83.6 | 60 |
| booster loops, least phase margin (deg) | 56.2 | 55.3 | 56.3 | 57.0 | 45 |
| CM loops, least phase margin (deg) | 90.2 | 89.1 | 89.4 | 89.2 | 45 |
| int1 settling, 0.05% of a 0.4 V step (ns) | 21.3 | 23.8 | 27.9 | 20.7 | 35 |

## Comparator (bench, comp)

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| decision time for 1 mV (ns) | 0.54 | 0.72 | 0.77 | 0.48 |
| differential kickback on 1.8 pF a side (mV) | 0.085 | 0.049 | 0.087 | 0.12 |
| common-mode kickback (mV) | 0.94 | 0.75 | 0.71 | 1.17 |
| supply current (uA) | 17.9 | 14.2 | 16.4 | 23.9 |

The untrimmed offset is 2.19 mV, one sigma over 20 mismatch samples at tt (sign-off, comp). In the
loop it is shaped like quantisation noise.

## Clocks, switches, bias and CMFB (bench)

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| least non-overlap (ns) | 1.49 | 1.86 | 2.04 | 1.35 | 1 to 3 |
| integrating phase high (ns) | 47.6 | 46.7 | 47.1 | 48.1 | 45 |
| input and DAC switch Ron, 0.7-1.1 V (ohm) | 92 | 169 | 128 | 74 | 200 |
| OTA-side switch Ron, 0.7-1.0 V (ohm) | 205 | 401 | 306 | 162 | 500 |
| clkgen supply current (uA) | 194 | 179 | 183 | 221 | |
| biasgen supply current (uA) | 102 | 97 | 101 | 108 | |
| vcmi, OTA input common mode (V) | 0.978 | 0.843 | 0.957 | 1.130 | |
| output CM error after the CMFB settles (mV) | -0.4 | -3.2 | -0.6 | 2.4 | +-5 |

The non-overlap, phase width, Ron and clkgen current rows are from the sign-off run (clocks and
switches), the biasgen current, vcmi and CM error from the bias and cmfb benches. The CM error and
biasgen's restart are rows of the project's own (cm_error, bias_restart); biasgen returns to within
0.01% of its currents after its cascode gate is held off and released.

## Curves

The whole modulator at tt, through start-up and on +150 mV then -150 mV (sign-off, dc at tt):

![dc run at tt](dc_tt.png)

Loop gains of both integrators in both phases (sign-off, loop at tt):

![loop gains at tt](loop_tt.png)

Input-referred OTA noise density of the first integrator (sign-off, noise at tt):

![noise at tt](noise_tt.png)

The plots are written by `python3 docs/plots.py` from the sign-off run's folders.
