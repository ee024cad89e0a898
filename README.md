# caelum-shunt

caelum-shunt is the load-current telemetry channel of a SKY130 power-management chip: a second-order,
single-bit, fully differential switched-capacitor delta-sigma modulator clocked at 10 MHz. It converts
a shunt voltage of up to +-300 mV around a 0.9 V common mode, driven through a 100 ohm source, into a
bit stream; a sinc3 decimator by 64 (a later part) turns it into a 16-bit word at 156.25 kHz over a
78.125 kHz band. Full scale is vrefp - vrefn = 300 mV differential.

```
 inp --100R--+      integrator1                               integrator2
 inn --100R--+-> tg_in(p1d)--Cs1 2p--tg_ota(p2)--+--[ota]--+--> tg_small(p1d)--Cs2 0.25p--[ota, half bias]--+--> y2
                 tg_in(dacp/dacn)                 +--Cf1 5p-+     tg_small(dacp/dacn)  +--Cf2 1p--+ Cl2 0.8p  |
   vrefp/vrefn --^                                 cmfb     |     ^ vrefp/vrefn          cmfb               |
                                                 Cg 12f <---+-- samples y2 crossed over in p1, dumps in p2 <-+
 clk (10 MHz) -> clkgen: p1 p1d p2 p2d (+bars), strobe, dacp/dacn       comparator + RS latch <-- y2
 ibias (10 uA) -> biasgen: ota bias currents, vcmi (replica), vcm (divider)       |
                                                                                  +--> bit
```

Both integrators are delaying, non-inverting SC integrators that share their sampling capacitor between
input and DAC (a1 = Cs1/Cf1 = 0.4, a2 = Cs2/Cf2 = 0.25). A switched Cg of about 12 fF feeds -g y2 back
into the first integrator (g = Cg/Cf1 = 2.4e-3), which moves the two NTF zeros from DC to about 39 kHz.
The OTA is a complementary folded cascode with LVT input pairs and gain-boosted cascodes; the second
integrator runs the same cell at half its bias current.

## Results

Every figure below is from the schematic (leaf netlists from xschem, with junction areas and
estimated wire loads), simulated in ngspice by `signoff run signoff/caelum.toml` at its four corners:
tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the
resistors and capacitors high at ss and low at ff. The run's folders are under
`build/signoff/caelum/spec/BENCH/CORNER`. Nothing here is from a layout or from the model yet.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| OTA DC gain over +-0.5 V out | >= 80 dB | 87.8 | 83.3 | 83.1 | 83.1 | ota_dc |
| both input pairs on (tail headroom) | >= 100 mV | 419 | 243 | 430 | 624 | ota_dc |
| int1 phase margin, worst phase | >= 60 deg | 75.4 | 75.7 | 74.6 | 72.7 | loop |
| int2 phase margin, worst phase | >= 60 deg | 85.1 | 85.8 | 85.7 | 83.6 | loop |
| gain-booster loops, least phase margin | >= 45 deg | 56.2 | 55.3 | 56.3 | 57.0 | loop |
| CM loops, least phase margin | >= 45 deg | 90.2 | 89.1 | 89.4 | 89.2 | loop |
| int1 settling to 0.05% of 0.4 V | <= 35 ns | 21.3 | 23.8 | 27.9 | 20.7 | settle |
| input noise, 10 Hz-78.125 kHz (estimate) | <= 25 uV | 18.0 | 15.2 | 20.0 | 22.1 | noise |
| start-up to both CMs within 20 mV | <= 5 us | 2.75 | 3.10 | 2.83 | 3.05 | startup |
| +-150 mV recovered, worst error | <= 1 % FS | 0.0051 | 0.0064 | 0.0005 | 0.011 | dc |
| same, 5 mismatch samples at tt | <= 1 % FS | 0.11-0.76 | | | | dc |
| supply power | <= 4.5 mW at tt | 2.49 | 2.25 | 2.36 | 2.76 | dc |
| comparator offset, sigma of 20 samples | reported | 2.19 mV | | | | comp |
| SNDR at -6 dBFS, stability to -3 dBFS | on the model | not built yet | | | | |

The dc deck (the whole modulator through start-up, then 144 cycles at +150 mV and 144 at -150 mV)
took 290 s at ss_hot on one thread, in the sign-off run of `.ci/run` on a clean clone, with eight
runs sharing eight cores (budget 8 minutes). That whole CI run, from the netlists through the
script tests, `signoff run` and its planted fault, took 655 s on 8 cores (aim 30 minutes).

Block figures of the same run, and the project's own rows, are in the datasheet
([docs/datasheet.md](docs/datasheet.md)); what is not met or not built yet is in `signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make` (`make run`) | builds the netlists and runs the whole modulator on transistors at the typical corner on +150 mV and -150 mV, printing the recovered inputs and the supply power |
| `make test` | builds everything from source, runs the measurement scripts' tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make build` | only the xschem netlists of the leaf cells (`build/xschem/`) |

Tools needed, all on PATH: xschem, ngspice, Python 3 with numpy, pytest and matplotlib (`requirements.txt`; matplotlib only for `docs/plots.py`), GNU
make, and `signoff`, the sign-off command, with the SKY130 kit under `$PDK_ROOT` (sky130A). `signoff
run` ends with its verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list (`signoff/pending`). `.ci/run` installs make and patch with apt where
they are missing and the Python packages with pip, then calls `make test`.

## Repository

| path | contents |
|---|---|
| `design/` | leaf cells as xschem schematics and symbols: ota, int1_core, cmfb, tg_in, tg_ota, tg_small, clkgen, comparator, biasgen |
| `spice/` | the levels above, in hand-written SPICE: integrator1, integrator2, caelum_mod |
| `benches/` | ngspice decks, one a bench |
| `meas/` | measurement scripts run after the decks: DC estimate, settling, phase margin, noise folding |
| `tests/` | tests of the scripts (`tests/cases/` holds inputs written here), and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the copied locked limits and the pending list |
| `doc/`, `docs/` | the design review, the review table, design notes and the datasheet |
