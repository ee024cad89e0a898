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

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make` (`make run`) | builds the netlists and runs the whole modulator on transistors at the typical corner on +150 mV and -150 mV, printing the recovered inputs and the supply power |
| `make test` | builds everything from source, runs the measurement scripts' tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make build` | only the xschem netlists of the leaf cells (`build/xschem/`) |

Tools needed, all on PATH: xschem, ngspice, Python 3 with numpy and pytest (`requirements.txt`), GNU
make, and `signoff`, the sign-off command, with the SKY130 kit under `$PDK_ROOT` (sky130A). `signoff
run` ends with its verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list (`signoff/pending`). `.ci/run` installs the Python packages and
calls `make test`.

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
