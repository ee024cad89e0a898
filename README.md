# caelum-shunt

caelum-shunt is the load-current telemetry channel of a SKY130 power-management chip: a second-order,
single-bit, fully differential switched-capacitor delta-sigma modulator clocked at 10 MHz. It converts
a shunt voltage of up to +-300 mV around a 0.9 V common mode, driven through a 100 ohm source, into a
bit stream; a sinc3 decimator by 64 (`caelum_sinc3`, SystemVerilog on sky130_fd_sc_hd) turns it into
a 16-bit word at 156.25 kHz over a 78.125 kHz band. Full scale is vrefp - vrefn = 300 mV differential.

```
 inp --100R--+      integrator1 (int1_core drawn)                 integrator2
 inn --100R--+-> tg_in(p1d)--Cs1 4p--tg_ota(p2)--+--[ota]--+--> tg_small(p1d)--Cs2 0.25p--[ota, half bias]--+--> y2
                 tg_in(dacp/dacn)                 +--Cf1 10p-+     tg_small(dacp/dacn)  +--Cf2 1p--+ Cl2 0.8p  |
   vrefp/vrefn --^                                 cmfb      |     ^ vrefp/vrefn          cmfb               |
                                                 Cg 25f <----+-- samples y2 crossed over in p1, dumps in p2 <-+
 clk (10 MHz) -> clkgen: p1 p1d p2 p2d (+bars), strobe, dacp/dacn       comparator + RS latch <-- y2
 ibias (10 uA from vdd) -> biasgen: ota bias currents, vcmi (replica), vcm (divider)       |
                                                                                            +--> bit
 bit --> caelum_sinc3 (sinc3 / 64, sky130_fd_sc_hd) --> code[15:0], valid at 156.25 kHz
```

Both integrators are delaying, non-inverting SC integrators that share their sampling capacitor between
input and DAC (a1 = Cs1/Cf1 = 0.4, a2 = Cs2/Cf2 = 0.25). A switched Cg of about 25 fF feeds -g y2 back
into the first integrator (g = Cg/Cf1 = 2.5e-3), which moves the two NTF zeros from DC to about 39 kHz.
The OTA is a complementary folded cascode with LVT input pairs and gain-boosted cascodes; the second
integrator runs the same cell at half its bias current. Each integrator's CMFB is switched-capacitor,
with a weak continuous-time keeper that holds the output common mode while the clock is stopped.
Cs1 is 4 pF a side, twice the specification's "about 2 pF", so that kT/C and the folded OTA noise
leave the SNDR row its margin (the review case "Quantisation limit and noise margin" in doc/design_review.rst).

The decimator runs three 20-bit integrators at the bit rate and three combs at the word rate. Its
code is the sum shifted right by 3 and saturated, so +150 mV (bit density 3/4) reads 16384 and all
ones saturates to 32767; its droop at 78.125 kHz is -11.76 dB. Its bit input is named `bit_in`,
because `bit` is a SystemVerilog keyword.

A real-number SystemVerilog model of the loop (`model/caelum_model.sv`, run in Icarus) carries
each corner's figures into the SNDR and stability rows. The model bench simulates the blocks at that
corner through the sign-off's own header and netlist (the OTAs' transfer over +-1.3 V, the
coefficients a1 and g from a short run of int1 with its load and a2 from one of int2 with the
comparator, both started from their operating point, settling, the comparator and the noise
estimate), writes every parameter with the run it came from, and runs the model; nothing is typed
in. The SNDR row is the least of four records with fixed noise seeds (1-4), each printed. The agree
bench runs the same blocks and the transistor dc deck side by side, three runs at a time.

The first integrator's core (int1_core: its OTA with Cs1, Cf1 and Cg in a common-centroid MIM array
with a dummy ring) is drawn in Magic by `layout/int1_core.tcl` as one placeable cell of two drawn
leaves: `ota`, and `int1_array`, which holds the capacitors and every wire that joins them to the
OTA's pins. The parent `int1_core` (`spice/int1_core.sp`) places the two so that the array's join
pads lie on the OTA's pins, and LVS of the parent checks the joins' polarity. The modulator's benches
simulate the two leaves extracted (capacitance only), the OTA in both integrators. The loop and
noise benches break the loop at the boundary between the leaves: the loop bench between the OTA's
outputs and the array's outp and outn, the noise bench in series with the OTA's n-side input. Drawn
areas: ota 49,493 um^2, int1_array 84,545 um^2, int1_core 116,839 um^2.

![int1_core as drawn](doc/layout.png)

## Results

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| OTA DC gain over +-0.5 V out, clocked cmfb | >= 80 dB | 89.9 | 86.2 | 85.4 | 85.6 | ota_dc, extracted |
| both input pairs on (tail headroom) | >= 100 mV | 403 | 222 | 404 | 614 | ota_dc, extracted |
| int1 phase margin, worst phase | >= 60 deg | 67.3 | 69.3 | 68.0 | 65.5 | loop, extracted leaves |
| int2 phase margin, worst phase | >= 60 deg | 81.3 | 82.0 | 82.0 | 80.8 | loop, extracted OTA |
| gain-booster loops, least phase margin | >= 45 deg | 58.3 | 59.5 | 58.3 | 59.2 | loop, extracted |
| CM loops, least phase margin | >= 45 deg | 61.4 | 65.2 | 78.6 | 55.2 | loop, extracted |
| CM kick, sampled undershoot | <= 23 % | 12.7 | 9.7 | 10.2 | 13.0 | kick, extracted |
| int1 settling to 0.05% of 0.4 V | <= 35 ns | 28.4 | 30.7 | 34.1 | 25.8 | settle, extracted |
| input noise, 10 Hz-78.125 kHz (estimate) | <= 25 uV (15 own) | 10.33 | 8.62 | 11.46 | 12.70 | noise, extracted |
| start-up to both CMs within 20 mV | <= 5 us | 2.30 | 2.85 | 2.85 | 1.95 | startup, extracted |
| start-up, clock held low 10 us | <= 1.6 us | 1.30 | 1.50 | 1.35 | 1.05 | startup, extracted |
| start-up, bias arriving at 5 us | <= 5 us | 2.85 | 3.25 | 3.25 | 2.55 | startup, extracted |
| +-150 mV recovered, worst error | <= 1 % FS | 0.067 | 0.102 | 0.067 | 0.055 | dc, extracted |
| same, 5 mismatch samples at tt | <= 1 % FS | 0.080-0.451 | | | | dc, extracted |
| supply power | <= 4.5 mW at tt | 3.85 | | | | dc, extracted |
| SNDR at -6 dBFS, least of four noise seeds | >= 70 dB | 71.97 | 71.84 | 72.19 | 71.61 | model, parameters from extracted block runs |
| largest integrator state at -3 dBFS | <= 0.5 V | 0.371 | 0.375 | 0.385 | 0.375 | model |
| model against transistors, +-150 mV recovered | <= 1 % FS | 0.021 | 0.071 | 0.123 | 0.097 | agree: model and dc, extracted |
| CM loops at ff 1.9 V -40 C (pm_cm_ff_cold) | >= 45 deg | | | | 51.3 | loop, extracted |
| start-up at ff 1.9 V -40 C (startup_ff_cold) | <= 5 us | | | | 2.00 | startup, extracted |
| comparator offset, sigma of 20 samples | reported | 2.19 mV | | | | comp, schematic |
| decimator bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | | decim, RTL in Icarus |

Every figure above is from `make test` inside `.ci/run` on a clean clone (a sibling folder, empty
HOME), 2026-12-24 15:01-15:45 UTC, commit fdc3fa4, which ended SIGNOFF PASS for both
configurations; run folders are under `build/signoff/caelum/spec/BENCH/CORNER` at tt (1.8 V, 27 C),
ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), resistors and capacitors
high at ss and low at ff. "Extracted" rows simulate the OTA and int1_array from the drawn layout
(Magic, capacitance only, fingers merged); clkgen, the switches, cmfb, comparator, biasgen and
int2's capacitors are their schematics with junction areas and estimated wire loads. The model rows
come from the real-number model, whose parameters the model bench measures on those netlists at the
same corner; the SNDR tone is 8.09 kHz (bin 53 of 2^16 points) and the row is the least of four
records with fixed noise seeds. The spec group gave 43 of 43 items, the faults 3 of 3 (the
resonator fault reruns the model at the four corners), and `signoff run signoff/int1_core.toml`
(DRC, LVS, extraction, core_gain and its two layout faults) passed in the same run. FoM = SNDR +
10 log10(78.125 kHz / 3.85 mW) is 145.0 dB at tt. The crossings (`make crossings`), the DC transfer
sweep (`make dc-sweep`) and the model's SNDR against level and frequency (`make model-sweep`) are
in the datasheet; `make crossings` (2026-12-24 16:00-16:47 UTC, commit 106eff8) meets every row
with a figure at the eight crossings, and the noise bench has no operating point at ff 1.9 V -40 C
(signoff/pending).

Run times. `.ci/run` took 43m39s on 8 cores, over the 30-minute aim (signoff/pending): the tests
17 s on four workers, drawing and extracting int1_core and its leaves about 10 s, the modulator's
spec group 2198 s, its faults 305 s, and int1_core's configuration about 150 s (DRC 38 s, LVS 9 s,
extraction 9 s, spec 74 s, faults 13 s). In the spec group, the runs' own lengths add up to 14,201 s:
the nine dc decks 367-460 s each (3,651 s), agree 551-716 s a corner (2,567 s; its transistor dc
deck runs beside its block runs), startup 266-545 s (1,619 s), the model bench 259-316 s a corner,
the 20 comparator samples 1,092 s in all, cmfb 990 s, switches 735 s, ota_dc 633 s, clocks 467 s,
loop 370 s, kick 353 s and the flow 261 s. The previous whole run, `.ci/run` of commit d496fcf on
the same day on a slower machine, took 6023 s and failed (model_ota's operating points at ss_cold,
mended since). A second `.ci/run` on a clean clone at commit 5d24865 (documents only since fdc3fa4;
2026-12-24 17:09-17:55 UTC) gave the same figures and SIGNOFF PASS in 45m48s (spec group 2379 s,
faults 242 s).

Block figures, the crossings, the DC sweep and the project's own rows are in the datasheet
([doc/datasheet.md](doc/datasheet.md)); the review cases and their state in
[doc/design_review.rst](doc/design_review.rst); each design failure met, with its cause and fix, in
[doc/design-notes.md](doc/design-notes.md). What is not met or not built yet is in `signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make` (`make run`) | builds the netlists and the drawn core, and runs the whole modulator on transistors at tt on +150 mV and -150 mV, printing the recovered inputs and the supply power |
| `make test` | builds everything from source, runs the measurement scripts' tests, runs `signoff run` on each configuration in `signoff/` (the modulator, and int1_core alone with DRC, LVS and its gain), and prints `signoff/pending` |
| `make build` | only the xschem netlists of the leaf cells (`build/xschem/`) |
| `make layout` | draws ota, int1_array and their parent int1_core into `build/layout/int1_core.gds` (Magic, one script) |
| `make extracted` | extracts them (`signoff extract`) and merges each transistor's parallel fingers (`build/merged/`), the netlists the benches simulate |
| `make layout-plot` | renews `doc/layout.png` from the GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make crossings` | each block's bench at the eight crossings of `crossings/crossings.toml`, outside CI (`build/crossings/spec/table.md`) |
| `make dc-sweep` | the dc deck at six levels of each sign up to -3 dBFS at tt, ss_hot and ff_hot, outside CI (`build/dc_sweep/spec/table.md`) |
| `make model` | builds the loop model's Icarus testbench (`build/model/caelum_tb`); run it with `vvp build/model/caelum_tb +params=P +input=I +out=O` |
| `make model-sweep` | the model at the four corners, each with its own block runs: SNDR against level and tone frequency, and recovery from overload, outside CI (`build/model_sweep/spec/table.md`) |
| `make decim` | the decimator's self-checking bench and reset test (`python3 -m meas.decim`) |
| `make flow` | the decimator through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate (`python3 -m flow.run`, 2 cores) |
| `make decim-plot`, `make sinc3-layout-plot` | renew `doc/sinc3_response.png` and `doc/sinc3_layout.png` |
| `python3 doc/plots.py` | renews the datasheet's curves from the sign-off run's folders (and the SNDR-against-level plot from `make model-sweep`) |

Tools needed, all on PATH: xschem, ngspice, Magic, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (and KLayout, which the flow calls), GNU make and patch,
Python 3 with numpy, pytest, pytest-xdist (the tests run on four workers) and matplotlib (`requirements.txt`; matplotlib only for the plots), and
`signoff`, the project's
sign-off command, with the SKY130 kit under `$PDK_ROOT` (sky130A). `signoff run` ends with its
verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list (`signoff/pending`). `.ci/run` installs make and patch with apt where they are missing and
the Python packages with pip, then calls `make test`.

## Repository

| path | contents |
|---|---|
| `design/` | leaf cells as xschem schematics and symbols: ota, int1_array, cmfb, tg_in, tg_ota, tg_small, clkgen, comparator, biasgen |
| `spice/` | the levels above, in hand-written SPICE: int1_core, integrator1, integrator2, caelum_mod |
| `layout/` | the Magic script that draws int1_core and its leaves, its drawing procs (draw.tcl), the finger-merging script for its extracted netlists, and the dummy count check (dummies.py) |
| `benches/` | ngspice decks, one a bench |
| `meas/` | measurement scripts run after the decks (DC estimate, settling, phase margin, noise folding, start-up), the model and agree benches with their block-run readers, the SNDR script, and the decimator's golden sinc3, droop and bench |
| `model/` | the real-number SystemVerilog model of the modulator, its Icarus testbench, and the nominal parameters of the ideal loop (the decimator bench's stimulus and the model tests; never the model bench) |
| `rtl/` | the decimator caelum_sinc3 and its self-checking Icarus testbench |
| `flow/` | the decimator's OpenROAD flow: configuration, constraints, the final-report hook and the script that runs it and reads its reports |
| `sweeps/` | the model's longer records, which `make model-sweep` runs outside CI |
| `tests/` | tests of the scripts (`tests/cases/` holds inputs written here), and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the copied locked limits and the pending list |
| `crossings/` | the crossing corners that `make crossings` adds to the sign-off configuration |
| `doc/` | the datasheet, the review table (`design_review.rst`), the design notes, and the scripts that draw the plots |
