# caelum-shunt

caelum-shunt is the load-current telemetry channel of a SKY130 power-management chip: a second-order,
single-bit, fully differential switched-capacitor delta-sigma modulator clocked at 10 MHz. It converts
a shunt voltage of up to +-300 mV around a 0.9 V common mode, driven through a 100 ohm source, into a
bit stream; a sinc3 decimator by 64 (a later part, not built yet) turns it into a 16-bit word at
156.25 kHz over a 78.125 kHz band. Full scale is vrefp - vrefn = 300 mV differential.

```
 inp --100R--+      integrator1 (int1_core drawn)                 integrator2
 inn --100R--+-> tg_in(p1d)--Cs1 4p--tg_ota(p2)--+--[ota]--+--> tg_small(p1d)--Cs2 0.25p--[ota, half bias]--+--> y2
                 tg_in(dacp/dacn)                 +--Cf1 10p-+     tg_small(dacp/dacn)  +--Cf2 1p--+ Cl2 0.8p  |
   vrefp/vrefn --^                                 cmfb      |     ^ vrefp/vrefn          cmfb               |
                                                 Cg 25f <----+-- samples y2 crossed over in p1, dumps in p2 <-+
 clk (10 MHz) -> clkgen: p1 p1d p2 p2d (+bars), strobe, dacp/dacn       comparator + RS latch <-- y2
 ibias (10 uA from vdd) -> biasgen: ota bias currents, vcmi (replica), vcm (divider)       |
                                                                                            +--> bit
```

Both integrators are delaying, non-inverting SC integrators that share their sampling capacitor between
input and DAC (a1 = Cs1/Cf1 = 0.4, a2 = Cs2/Cf2 = 0.25). A switched Cg of about 25 fF feeds -g y2 back
into the first integrator (g = Cg/Cf1 = 2.5e-3), which moves the two NTF zeros from DC to about 39 kHz.
The OTA is a complementary folded cascode with LVT input pairs and gain-boosted cascodes; the second
integrator runs the same cell at half its bias current. Each integrator's CMFB is switched-capacitor,
with a weak continuous-time keeper that holds the output common mode while the clock is stopped.
Cs1 is 4 pF a side, twice the specification's "about 2 pF", so that kT/C and the folded OTA noise
leave the SNDR row its margin (docs/review.md, D4).

The first integrator's core (int1_core: its OTA with Cs1, Cf1 and Cg in a common-centroid MIM array
with a dummy ring) is drawn in Magic by `layout/int1_core.tcl`; its extracted netlist (capacitance
only) is what every modulator bench simulates, in both integrators for the OTA.

![int1_core as drawn](docs/layout.png)

## Results

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| OTA DC gain over +-0.5 V out, clocked cmfb | >= 80 dB | 89.9 | 86.5 | 85.4 | 85.6 | ota_dc, extracted |
| both input pairs on (tail headroom) | >= 100 mV | 403 | 222 | 404 | 614 | ota_dc, extracted |
| int1 phase margin, worst phase | >= 60 deg | 66.1 | 68.1 | 66.8 | 64.2 | loop, extracted |
| int2 phase margin, worst phase | >= 60 deg | 81.2 | 81.9 | 82.0 | 80.7 | loop, extracted OTA |
| gain-booster loops, least phase margin | >= 45 deg | 58.3 | 59.5 | 58.3 | 59.2 | loop, extracted |
| CM loops, least phase margin | >= 45 deg | 56.2 | 69.6 | 73.9 | 52.6 | loop, extracted |
| int1 settling to 0.05% of 0.4 V | <= 35 ns | 28.1 | 30.7 | 33.3 | 25.6 | settle, extracted |
| input noise, 10 Hz-78.125 kHz (estimate) | <= 25 uV (15 own) | 10.46 | 8.73 | 11.66 | 12.88 | noise, extracted |
| start-up to both CMs within 20 mV | <= 5 us | 2.35 | 3.60 | 2.65 | 1.85 | startup, extracted |
| +-150 mV recovered, worst error | <= 1 % FS | 0.070 | 0.093 | 0.073 | 0.059 | dc, extracted |
| supply power | <= 4.5 mW at tt | 3.83 | 3.42 | 3.62 | 4.25 | dc, extracted |
| same, 5 mismatch samples at tt | <= 1 % FS | 0.229-0.554 | | | | dc, extracted |
| comparator offset, sigma of 20 samples | reported | 2.19 mV | | | | comp, schematic |
| SNDR at -6 dBFS, stability to -3 dBFS, model agreement | on the model | not built yet | | | | |

Each figure is from `signoff run signoff/caelum.toml` (run of 2026-12-23, 18:39-19:22 UTC; the ota_dc rows moved by at most 0.04 dB with the bench's later floor-conductance change, design notes entry 51), whose run folders are under
`build/signoff/caelum/spec/BENCH/CORNER`, at its four corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C),
ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the resistors and capacitors high at ss and low at
ff. "Extracted" rows simulate int1_core and the OTA from the drawn layout, extracted by Magic
(capacitance only); the other cells (clkgen, switches, cmfb, comparator, biasgen, int2's capacitors)
are their schematics with junction areas and estimated wire loads. Nothing here is from the model,
which is not built yet. The crossings of the specification's ranges (`make crossings`) and the DC
transfer sweep (`make dc-sweep`) are recorded in the datasheet.

Run times. `.ci/run` on a clean clone (a sibling folder, empty HOME), on this design: 55 minutes on 8 cores,
with two other sweeps (`make crossings`, `make dc-sweep`) sharing the cores for most of it; its
`signoff run signoff/caelum.toml` spec group took 3083 s of that, and `signoff/int1_core.toml` (DRC, LVS,
extraction, core_gain and the layout fault) under 2 minutes. The CI run before it, on the same machine
without other load, took 1444 s. The 30-minute aim was not shown on this design: CI was not
rerun alone. Drawing and extracting int1_core (`make layout extracted`) takes about 8 s; Magic's
extraction inside the sign-off about 7 s. The dc deck on the extracted core took 975 s at ss_hot and
995 s at tt in that CI run, one thread each, with up to 16 runs on 8 cores (4.0 minutes at tt alone,
design notes entry 41).

Block figures, the crossings, the DC sweep and the project's own rows are in the datasheet
([docs/datasheet.md](docs/datasheet.md)); the review cases and their state in
[docs/review.md](docs/review.md); each design failure met, with its cause and fix, in
[docs/design-notes.md](docs/design-notes.md). What is not met or not built yet is in `signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make` (`make run`) | builds the netlists and the drawn core, and runs the whole modulator on transistors at tt on +150 mV and -150 mV, printing the recovered inputs and the supply power |
| `make test` | builds everything from source, runs the measurement scripts' tests, runs `signoff run` on each configuration in `signoff/` (the modulator, and int1_core alone with DRC, LVS and its gain), and prints `signoff/pending` |
| `make build` | only the xschem netlists of the leaf cells (`build/xschem/`) |
| `make layout` | draws int1_core and its OTA into `build/layout/int1_core.gds` (Magic, one script) |
| `make extracted` | extracts them (`signoff extract`) and merges each transistor's parallel fingers (`build/merged/`), the netlists the benches simulate |
| `make layout-plot` | renews `docs/layout.png` from the GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make crossings` | each block's bench at the eight crossings of `crossings/crossings.toml`, outside CI (`build/crossings/spec/table.md`) |
| `make dc-sweep` | the dc deck at six levels of each sign up to -3 dBFS at tt, ss_hot and ff_hot, outside CI (`build/dc_sweep/spec/table.md`) |
| `python3 docs/plots.py` | renews the datasheet's curves from the sign-off run's folders |

Tools needed, all on PATH: xschem, ngspice, Magic, GNU make and patch, Python 3 with numpy, pytest and
matplotlib (`requirements.txt`; matplotlib only for `docs/plots.py`), and `signoff`, the project's
sign-off command, with the SKY130 kit under `$PDK_ROOT` (sky130A). `signoff run` ends with its
verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list (`signoff/pending`). `.ci/run` installs make and patch with apt where they are missing and
the Python packages with pip, then calls `make test`.

## Repository

| path | contents |
|---|---|
| `design/` | leaf cells as xschem schematics and symbols: ota, int1_core, cmfb, tg_in, tg_ota, tg_small, clkgen, comparator, biasgen |
| `spice/` | the levels above, in hand-written SPICE: integrator1, integrator2, caelum_mod |
| `layout/` | the Magic script that draws int1_core, and the finger-merging script for its extracted netlist |
| `benches/` | ngspice decks, one a bench |
| `meas/` | measurement scripts run after the decks: DC estimate, settling, phase margin, noise folding, start-up |
| `tests/` | tests of the scripts (`tests/cases/` holds inputs written here), and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the copied locked limits and the pending list |
| `crossings/` | the crossing corners that `make crossings` adds to the sign-off configuration |
| `docs/` | the datasheet, the review cases, the design notes, and the scripts that draw the plots |
