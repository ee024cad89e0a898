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
| OTA DC gain over +-0.5 V out, clocked cmfb | >= 80 dB | 89.9 | 86.5 | 85.4 | 85.6 | ota_dc, extracted |
| both input pairs on (tail headroom) | >= 100 mV | 403 | 222 | 404 | 614 | ota_dc, extracted |
| int1 phase margin, worst phase | >= 60 deg | 66.1 | 68.1 | 66.8 | 64.2 | loop, extracted |
| int2 phase margin, worst phase | >= 60 deg | 81.2 | 81.9 | 82.0 | 80.7 | loop, extracted OTA |
| gain-booster loops, least phase margin | >= 45 deg | 58.3 | 59.5 | 58.3 | 59.2 | loop, extracted |
| CM loops, least phase margin | >= 45 deg | 56.2 | 69.6 | 73.9 | 52.6 | loop, extracted |
| int1 settling to 0.05% of 0.4 V | <= 35 ns | 28.1 | 30.5 | 33.4 | 25.7 | settle from its operating point, extracted (model runs) |
| input noise, 10 Hz-78.125 kHz (estimate) | <= 25 uV (15 own) | 10.46 | 8.73 | 11.66 | 12.88 | noise, extracted |
| start-up to both CMs within 20 mV | <= 5 us | 2.35 | 3.60 | 2.65 | 1.85 | startup, extracted |
| +-150 mV recovered, worst error | <= 1 % FS | 0.070 | 0.093 | 0.073 | 0.059 | dc, extracted |
| supply power | <= 4.5 mW at tt | 3.83 | 3.42 | 3.62 | 4.25 | dc, extracted |
| same, 5 mismatch samples at tt | <= 1 % FS | 0.229-0.554 | | | | dc, extracted |
| comparator offset, sigma of 20 samples | reported | 2.19 mV | | | | comp, schematic |
| SNDR at -6 dBFS over 78.125 kHz, least of four noise seeds | >= 70 dB | 71.88 | 72.14 | 70.89 | 71.56 | model, parameters from extracted block runs |
| largest integrator state at -3 dBFS | <= 0.5 V | 0.373 | 0.373 | 0.368 | 0.375 | model |
| model against transistors, +-150 mV recovered | <= 1 % FS | 0.025 | 0.049 | 0.106 | 0.019 | agree: model and dc, extracted (ss_cold, ff_hot: CI run, earlier block runs) |
| decimator bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | | decim, RTL in Icarus |
| decimator setup, hold slack (slow and fast, 5% derate) | >= 0 ns | 78.99, 0.155 | | | | flow, routed sky130hd |
| decimator routing, antenna and unrouted violations | 0 | 0 | | | | flow |
| CM loops at ff 1.9 V -40 C (pm_cm_ff_cold, pending) | >= 45 deg | | | | 39.1 | loop, extracted: not met |

The transistor rows are from `signoff run signoff/caelum.toml` (run of 2026-12-23, 18:39-19:22 UTC; the ota_dc rows moved by at most 0.04 dB with the bench's later floor-conductance change, design notes entry 51, and the noise rows by at most 0.02 uV with the noise bench's, entry 57); the model, agree, decim and flow rows, and pm_cm_ff_cold, from the same command inside `.ci/run` on a clean clone (2026-12-24, 00:30-01:17 UTC, commit c0660db); an earlier `.ci/run` (2026-12-23, 22:45-23:41 UTC, commit 9cd4496) gave the same worst and extreme transistor figures (its table, compared row by row). Run folders are under
`build/signoff/caelum/spec/BENCH/CORNER`, at its four corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C),
ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the resistors and capacitors high at ss and low at
ff. "Extracted" rows simulate int1_core and the OTA from the drawn layout, extracted by Magic
(capacitance only); the other cells (clkgen, switches, cmfb, comparator, biasgen, int2's capacitors)
are their schematics with junction areas and estimated wire loads. The model rows come from the
real-number model, whose parameters the model bench measures on those netlists at the same corner.
The SNDR tone is 8.09 kHz (bin 53 of 2^16 points); one record's SNDR carries about +-0.5 dB of its
own (datasheet), so the row takes the least of four records with fixed noise seeds (their spread is
0.4-1.8 dB a corner). The model rows are from `signoff sim signoff/caelum.toml model --corner C -j 1`
at each corner (2026-12-24, 06:05-06:22 UTC, block runs from the operating point). FoM = SNDR + 10 log10(78.125 kHz / 3.83 mW) is 145.0 dB at tt. The crossings of the specification's ranges (`make crossings`), the DC transfer sweep
(`make dc-sweep`) and the model's SNDR against level and frequency (`make model-sweep`) are recorded
in the datasheet.

Run times. `.ci/run` on a clean clone (a sibling folder, empty HOME), commit c0660db: 46m42s on 8
cores, with nothing else running. Its `signoff run signoff/caelum.toml` spec group took 2182 s and
its faults 503 s; `signoff/int1_core.toml` (DRC, LVS, extraction, core_gain and the layout fault)
under 2 minutes. Since int1_core was split into its two leaves, with two layout faults, `signoff run
signoff/int1_core.toml` alone took 187 to 262 s in three runs on 2026-12-24 (05:11-05:34 UTC, not
inside `.ci/run`, on 8 cores shared with other work). The 30-minute aim is not met: the model bench (block runs of three threads, then
the model) took 705-747 s a corner and the agree bench 603-829 s, with up to 20 runs on the 8
cores, and the resonator fault runs the model bench again at the four corners. Since then the
model's block runs start from their operating point with short records, and int2 has a run of its
own (design notes 59-60): on a machine shared with 7-9 other runs, `time signoff sim
signoff/caelum.toml model --corner C -j 1` went from 13m20s to 3m49s at tt and from 13m22s to
3m54s at ss_hot (5m26s at ss_cold, 4m35s at ff_hot), and the agree bench took 20m16s at tt and
18m58s at ss_hot, 22-24 s more than its dc deck (19m52s and 18m35s there), whose blocks now end
minutes before it;
the same commands have not been timed on an idle machine or in `.ci/run` yet. The model's five
2^16-point records (four noise seeds and the -3 dBFS tone) take about 3 s each in Icarus, three at
a time. The flow bench took 163 s in
that run (127 s alone, 2 cores) and the decim bench 6 s. The dc deck took 277-304 s a corner.
Drawing and extracting int1_core and its two leaves (`make layout extracted`) takes about 18 s.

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
