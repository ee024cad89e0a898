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

@RESULTS@

Each figure is from `signoff run signoff/caelum.toml` (@RUNDATE@), whose run folders are under
`build/signoff/caelum/spec/BENCH/CORNER`, at its four corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C),
ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the resistors and capacitors high at ss and low at
ff. "Extracted" rows simulate int1_core and the OTA from the drawn layout, extracted by Magic
(capacitance only); the other cells (clkgen, switches, cmfb, comparator, biasgen, int2's capacitors)
are their schematics with junction areas and estimated wire loads. Nothing here is from the model,
which is not built yet. The crossings of the specification's ranges (`make crossings`) and the DC
transfer sweep (`make dc-sweep`) are recorded in the datasheet.

@BENCHMARK@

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
