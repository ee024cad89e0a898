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
with a weak continuous-time keeper that holds the output common mode while the clock is stopped
(split tails with 1 Mohm between each pair's sources, which lowers its gain near balance at no
headroom cost at balance).
Cs1 is 4 pF a side, twice the specification's "about 2 pF", so that kT/C and the folded OTA noise
leave the SNDR row its margin (docs/review.md, D4).

The decimator runs three 20-bit integrators at the bit rate and three combs at the word rate. Its
code is the sum shifted right by 3 and saturated, so +150 mV (bit density 3/4) reads 16384 and all
ones saturates to 32767; its droop at 78.125 kHz is -11.76 dB. Its bit input is named `bit_in`,
because `bit` is a SystemVerilog keyword.

A real-number SystemVerilog model of the loop (`model/caelum_model.sv`, run in Icarus) carries
each corner's figures into the SNDR and stability rows. The model bench simulates the blocks at that
corner through the sign-off's own header and netlist (the OTAs' transfer over +-1.3 V, the
coefficients a1, g and a2 from a short run of both integrators, settling, the comparator and the
noise estimate), writes every parameter with the run it came from, and runs the model; nothing is
typed in. The agree bench runs the same blocks and the transistor dc deck side by side.

The first integrator's core (int1_core: its OTA with Cs1, Cf1 and Cg in a common-centroid MIM array
with a dummy ring) is drawn in Magic by `layout/int1_core.tcl`; its extracted netlist (capacitance
only) is what every modulator bench simulates, in both integrators for the OTA.

![int1_core as drawn](docs/layout.png)

## Results

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| OTA DC gain over +-0.5 V out, clocked cmfb | >= 80 dB | 89.9 | 86.1 | 85.4 | 85.6 | ota_dc, extracted |
| both input pairs on (tail headroom) | >= 100 mV | 403 | 222 | 404 | 614 | ota_dc, extracted |
| int1 phase margin, worst phase | >= 60 deg | 66.1 | 68.1 | 66.8 | 64.2 | loop, extracted |
| int2 phase margin, worst phase | >= 60 deg | 81.2 | 81.9 | 82.0 | 80.7 | loop, extracted OTA |
| gain-booster loops, least phase margin | >= 45 deg | 58.3 | 59.5 | 58.3 | 59.2 | loop, extracted |
| CM loops, least phase margin | >= 45 deg | 61.6 | 65.2 | 78.8 | 55.4 | loop, extracted |
| int1 settling to 0.05% of 0.4 V | <= 35 ns | 28.1 | 30.7 | 33.3 | 25.6 | settle, extracted |
| input noise, 10 Hz-78.125 kHz (estimate) | <= 25 uV (15 own) | 10.46 | 8.73 | 11.66 | 12.88 | noise, extracted |
| start-up to both CMs within 20 mV | <= 5 us | 2.30 | 2.85 | 2.90 | 1.95 | startup, extracted |
| +-150 mV recovered, worst error | <= 1 % FS | 0.070 | 0.093 | 0.073 | 0.059 | dc, extracted |
| supply power | <= 4.5 mW at tt | 3.83 | 3.42 | 3.62 | 4.25 | dc, extracted |
| same, 5 mismatch samples at tt | <= 1 % FS | 0.229-0.554 | | | | dc, extracted |
| comparator offset, sigma of 20 samples | reported | 2.19 mV | | | | comp, schematic |
| SNDR at -6 dBFS over 78.125 kHz | >= 70 dB | 71.53 | 72.49 | 71.92 | 72.56 | model, parameters from extracted block runs |
| largest integrator state at -3 dBFS | <= 0.5 V | 0.374 | 0.373 | 0.373 | 0.380 | model |
| model against transistors, +-150 mV recovered | <= 1 % FS | 0.026 | 0.049 | 0.021 | 0.019 | agree: model and dc, extracted |
| decimator bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | | decim, RTL in Icarus |
| decimator setup, hold slack (slow and fast, 5% derate) | >= 0 ns | 78.99, 0.155 | | | | flow, routed sky130hd |
| decimator routing, antenna and unrouted violations | 0 | 0 | | | | flow |
| CM loops at ff 1.9 V -40 C (pm_cm_ff_cold) | >= 45 deg | | | | 51.5 | loop, extracted |
| CM kick, sampled undershoot (cm_kick) | <= 23 % | 13.3 | 9.6 | 10.2 | 12.6 | kick, extracted |

The ota_dc, loop, startup and kick rows are from `signoff sim` runs of the split-tail keeper (design notes entry 59; 2026-12-24, folders build/k_fin, build/k_fin_od and build/k_kick2; pm_cm_ff_cold from the crossing ff_cold, build/k_xloop); the other transistor rows are from `signoff run signoff/caelum.toml` (run of 2026-12-23, 18:39-19:22 UTC, on the keeper before it; the ota_dc rows moved by at most 0.04 dB with the bench's later floor-conductance change, design notes entry 51, and the noise rows by at most 0.02 uV with the noise bench's, entry 57); the model, agree, decim and flow rows, and pm_cm_ff_cold, from the same command inside `.ci/run` on a clean clone (2026-12-24, 00:30-01:17 UTC, commit c0660db); an earlier `.ci/run` (2026-12-23, 22:45-23:41 UTC, commit 9cd4496) gave the same worst and extreme transistor figures (its table, compared row by row). Run folders are under
`build/signoff/caelum/spec/BENCH/CORNER`, at its four corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C),
ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the resistors and capacitors high at ss and low at
ff. "Extracted" rows simulate int1_core and the OTA from the drawn layout, extracted by Magic
(capacitance only); the other cells (clkgen, switches, cmfb, comparator, biasgen, int2's capacitors)
are their schematics with junction areas and estimated wire loads. The model rows come from the
real-number model, whose parameters the model bench measures on those netlists at the same corner.
The SNDR tone is 8.09 kHz (bin 53 of 2^16 points); one record's SNDR carries about +-0.5 dB of its
own (datasheet). FoM = SNDR + 10 log10(78.125 kHz / 3.83 mW) is 144.6 dB at tt. The crossings of the specification's ranges (`make crossings`), the DC transfer sweep
(`make dc-sweep`) and the model's SNDR against level and frequency (`make model-sweep`) are recorded
in the datasheet.

Run times. `.ci/run` on a clean clone (a sibling folder, empty HOME), commit c0660db: 46m42s on 8
cores, with nothing else running. Its `signoff run signoff/caelum.toml` spec group took 2182 s and
its faults 503 s; `signoff/int1_core.toml` (DRC, LVS, extraction, core_gain and the layout fault)
under 2 minutes. The 30-minute aim is not met: the model bench (block runs of three threads, then
the model) took 705-747 s a corner and the agree bench 603-829 s, with up to 20 runs on the 8
cores, and the resonator fault runs the model bench again at the four corners. The model bench
alone at tt takes 4.6-5.8 minutes (model_coef, 11.5 us of both integrators, is its longest block
run; the model's two 2^16-point records take about 3 s each in Icarus). The flow bench took 163 s in
that run (127 s alone, 2 cores) and the decim bench 6 s. The dc deck took 277-304 s a corner.
Drawing and extracting int1_core (`make layout extracted`) takes about 8 s.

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
| `make model` | builds the loop model's Icarus testbench (`build/model/caelum_tb`); run it with `vvp build/model/caelum_tb +params=P +input=I +out=O` |
| `make model-sweep` | the model at the four corners, each with its own block runs: SNDR against level and tone frequency, and recovery from overload, outside CI (`build/model_sweep/spec/table.md`) |
| `make decim` | the decimator's self-checking bench and reset test (`python3 -m meas.decim`) |
| `make flow` | the decimator through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate (`python3 -m flow.run`, 2 cores) |
| `make decim-plot`, `make sinc3-layout-plot` | renew `docs/sinc3_response.png` and `docs/sinc3_layout.png` |
| `python3 docs/plots.py` | renews the datasheet's curves from the sign-off run's folders (and the SNDR-against-level plot from `make model-sweep`) |

Tools needed, all on PATH: xschem, ngspice, Magic, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (and KLayout, which the flow calls), GNU make and patch,
Python 3 with numpy, pytest and matplotlib (`requirements.txt`; matplotlib only for the plots), and
`signoff`, the project's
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
| `meas/` | measurement scripts run after the decks (DC estimate, settling, phase margin, noise folding, start-up), the model and agree benches with their block-run readers, the SNDR script, and the decimator's golden sinc3, droop and bench |
| `model/` | the real-number SystemVerilog model of the modulator, its Icarus testbench, and the nominal parameters of the ideal loop (the decimator bench's stimulus and the model tests; never the model bench) |
| `rtl/` | the decimator caelum_sinc3 and its self-checking Icarus testbench |
| `flow/` | the decimator's OpenROAD flow: configuration, constraints, the final-report hook and the script that runs it and reads its reports |
| `sweeps/` | the model's longer records, which `make model-sweep` runs outside CI |
| `tests/` | tests of the scripts (`tests/cases/` holds inputs written here), and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the copied locked limits and the pending list |
| `crossings/` | the crossing corners that `make crossings` adds to the sign-off configuration |
| `docs/` | the datasheet, the review cases, the design notes, and the scripts that draw the plots |
