# Quvana

Quvana fits the unified virtual-source (VS) transistor model of the reference paper, "Compact Modeling of Oxide-Semiconductor, 2D Material, Carbon Nanotube, and Cryogenic Transistors with Experiment Verification", to the BSIM-CMG cards of the ASAP7 kit. It then proves the fit where it matters to a library: the fitted cards drive the kit's own cell netlists, Quvana writes NLDM Liberty from those runs, and OpenSTA, Yosys and `signoff` judge the Liberty against fresh BSIM-CMG runs of the same netlists and against the kit's tables.

## How it works

| stage | what it does | writes |
|---|---|---|
| sweep | BSIM-CMG Id-Vg, Id-Vd, half-supply, reversed and C-V sweeps of each of the 18 kit cards and of its intrinsic copy in ngspice at -40, 0, 25, 75, 100 and 125 C, with the channel, GIDL, GISL and gate currents read apart | `build/sweeps/PROCESS/CARD.npz`, `CARD.intrinsic.npz` |
| fit | the VS model in NumPy, fitted with lmfit in stages, each with an evaluation budget by count, over five temperatures with 75 C unseen | `models/asap7/PROCESS/CARD.json` (committed) |
| cards | ngspice model cards under the kit's model names | `build/models/asap7/7nm_PROCESS_vs.pm` |
| compile | the Verilog-A twin of the NumPy model, by OpenVAF for a generic CPU | `build/osdi/quvana_vs.osdi` |
| characterise | the kit's `.sp` cell netlists with the VS cards, driven by the kit header's driver waveform on the refined index grid | `build/lib/CORNER/CELL.lib` |
| merge | one library per flavour and corner, with a header built from values read in the kit's Liberty | `build/lib/quvana_asap7_FLAVOUR_CORNER.lib` |
| ring | a 17-stage fanout-of-3 ring oscillator of `INVx1_ASAP7_75t_R` at each corner, VS cards against BSIM-CMG | `build/ring/CORNER.json` |
| verify | own checks, then `signoff` | `build/signoff/asap7_ci/report.json` |

The NumPy model (`quvana/model/vs.py`) and the Verilog-A module (`va/quvana_vs.va`) evaluate the same equations with the same fixed Newton counts, and both read the one parameter table in `quvana/model/parameters.py`: make writes the module's parameter declarations from it into `va/quvana_vs_parameters.vams` before OpenVAF runs. The model follows eqs. 1 to 12 of the reference paper, with the guarded form of eq. 9b, the virtual source placed at the lower-potential end of the channel, series resistance, overlap and junction charge, GIDL and GISL, and gate and edge tunnelling. The length terms of eqs. 3 and 4 stay at their long-channel values, because every kit device has L = 20 nm.

The kit has 18 cards, nmos and pmos of rvt, lvt and slvt in each of the TT, FF and SS files. A cell's suffix picks its cards (`_R` rvt, `_L` lvt, `_SL` slvt) and its corner picks the file, through one function, `quvana.kit.asap7.card`. The VS card file `build/models/asap7/7nm_PROCESS_vs.pm` uses the kit's model names, so a kit netlist runs against it by including it in place of the kit's file.

Each fitted parameter keeps the meaning of its name, because you change it to ask what a cell does. The kit cards hold their series resistance inside BSIM-CMG, so the fit sweeps each card twice, as given and as an intrinsic copy with `rdsw`, `rdswmin` and `lrdsw` at zero. The intrinsic parameters are fitted to the copy with rs = rd = 0, rs is then fitted alone to the card inside the range of external resistance that matches it, and a joint refinement fits both sweeps with the intrinsic parameters shared. Each card is fitted at -40, 0, 25, 100 and 125 C with the temperature laws of eq. 12 of the reference paper, and every point at 75 C is unseen. The sweeps reach VDD + 0.45 V on the gate, and the points past 0.8 V enter the fit at a quarter weight. Channel-current residuals leave out currents below 1e-14 A, because BSIM-CMG's own channel current stops following the gate near 1e-15 A. Two half-supply curves, Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2, pass through the I_eff points and are never fitted. A fitted card must keep BSIM-CMG's signs of g_m and g_ds and pass the device gate, or the fit does not write it. `doc/device_fit.rst` gives the errors on each sweep and each unseen set, the resistance against its measured range, the parameters near a bound, and how I_on answers a lower thermal velocity, a lower saturation velocity, a 30 mV threshold shift and the loss of the series resistance, beside BSIM-CMG's answer.

## Set-up and normal use

You need a Debian machine with ngspice 45, OpenVAF, OpenSTA (`sta`), Yosys and `signoff` on the PATH, and the ASAP7 kit in `$PDK_ROOT/asap7` with OpenROAD-flow-scripts in `$FLOW_HOME`. Two commands do all the rest on a fresh clone.

```
make lib      # fits the kit's cards, characterises the configured cells and writes the merged Liberty
make check    # runs the tests, the refit, the device gate, the own checks and signoff
```

Both create a virtual environment in `.venv` and install the project into it from `pyproject.toml`, which pins numpy, scipy, lmfit, jinja2, matplotlib, sympy and pytest to exact versions, so that a package release cannot move the refit. All of them come from PyPI. CI runs `bash .ci/run`, which also installs `make`, `patch` and Python's `venv` from Debian where they are missing, stops with a message where Python is older than 3.11 or a tool is missing, and then calls `make check`.

`signoff` is the project's sign-off and a tool that the project needs. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every part of the first release not yet built, a row each with its reason. `make check` prints that list before it runs signoff.

The configured kit, cells and corners are those of `signoff/asap7_ci.toml`, and of its included limits file, whose corners have a `lib`. Make builds a cell at a corner whose `lib` lists the merged library of the cell's flavour, such as `build/lib/quvana_asap7_SL_ss.lib`, so a cell whose cards are not fitted at a corner stays out of that corner. `CONFIG=FILE` picks another configuration. Make stops with a message, before it builds anything, when the configuration cannot be read, is empty, names a kit that Quvana does not know, lists no cell or builds no corner. You can narrow a build with `make liberty CELLS=INVx8_ASAP7_75t_R CORNERS=tt`, which is also how each planted fault rebuilds.

| target | does |
|---|---|
| `make fit` | refits all 18 kit cards, runs the ring oscillator at each corner, rewrites `models/asap7/` and `doc/device_fit.rst`, and holds every card to the device gate |
| `make liberty` | characterises from the committed fitted cards, without refitting |
| `make grids` | refines the index grids with the VS cards and rewrites `models/asap7/grids/` |
| `make device-gate` | sweeps all 18 kit cards, evaluates every committed card on its unseen points, and holds every other card to its row in `signoff/pending` |
| `make own-checks` | model agreement, the ring oscillator, leakage and input capacitance against BSIM-CMG, full-cycle energy, the threshold what-if |
| `make signoff` | `signoff run signoff/asap7_ci.toml` |

A run of ngspice uses one thread, and each worker has its own run folder under `build/run/`. `JOBS=N` sets the number of workers for the characteriser, the fit and signoff, and it defaults to the cores that the process may run on. Results are cached in `build/cache/` under a hash of the deck, of every file it includes or loads, of the ngspice version and of the rules that accept a run. A run fails on any error line, on a failed operating point (a singular matrix, a failed gmin or source stepping, or ngspice's fallback to a transient operating point), on a failed `.measure`, on a missing value and on a signal, which its message names. A failed run is never cached.

The VS cards write `build/lib/CORNER/CELL.lib`. `python -m quvana.char CELL --corner tt --kind bsimcmg` writes under `build/lib/bsimcmg/CORNER/` instead, and the first line of each cell file names the model that made it. Merge takes exactly the configured cells of a flavour, made with the VS cards, and fails on a missing one.

Every command stops with one line that names the file and the fault, and leaves no half-written file. Where `HOME` is empty or cannot be written, make gives the tools `build/home` instead. The fit keeps its dates, core counts and timings in `build/fit/PROCESS/CARD.run.json`, so the committed cards and `doc/device_fit.rst` change only when a result does.

## What-if

You ask what a threshold shift or a lower thermal velocity does to a cell by characterising it with shifted cards.

```
.venv/bin/python -m quvana.char AOI222xp33_ASAP7_75t_R --corner tt --dvt-n 0.03 --dvt-p 0.03
.venv/bin/python -m quvana.char INVx8_ASAP7_75t_R --corner tt --vth-scale 0.9
```

`--dvt-n` and `--dvt-p` raise the threshold of the n and the p cards by that many volts, each in its own device's terms, so a positive offset makes either device slower. `--vth-scale` scales the thermal velocity, which also sets the low-field mobility through eq. 12c. The shifted cards go to `build/models/asap7/whatif/SHIFT/` and the Liberty to `build/lib/whatif/SHIFT/CORNER/CELL.lib`, where SHIFT names the change, such as `dvtn+30mV_dvtp+30mV`, so a shifted library never overwrites the nominal one. With `--kind bsimcmg` the kit's cards are shifted instead. Their `phig` moves until the V_T extracted from their own curves moves by the offset, and `u0` and `vsat` scale together.

`make own-checks` runs the +30 mV case on every configured cell. `python -m quvana.fit.threshold` holds the change of I_on and of the current at V_gs = VDD/2 of each card within a fifth of BSIM-CMG's change. `python -m quvana.char.whatif` holds each delay change at a grid point and between grid points within a fifth of BSIM-CMG's change or 0.5 ps, and prints the thermal-velocity scale of 0.9 beside BSIM-CMG with `u0` and `vsat` scaled by 0.9 as a figure.

## Results

Every figure in this section comes from one run of `bash .ci/run` on a clean clone of commit c4db012, pinned to two cores with `taskset -c 0,1`, with CI=true and an empty HOME, started at 00:42 UTC on 2026-12-20. Its `make check` took 405 s. The device figures, with the split of seen and unseen points, are in `doc/device_fit.rst`, which `make fit` writes.

### signoff

The run ended `SIGNOFF OPEN asap7_ci`. The only open items are `ff/present` and `ss/present`, because INVx8_ASAP7_75t_R is built at tt alone until the FF and SS cards are fitted. The table gives signoff's arcs items for INVx8_ASAP7_75t_R at tt, where ngspice runs BSIM-CMG on the kit netlist.

| item | slew (ps) | load (fF) | Liberty | ngspice | error |
|---|---|---|---|---|---|
| delay A-Y fall | 40 | 368.6 | 171.4 ps | 178.2 ps | -3.8% |
| slew A-Y fall | 40 | 368.6 | 346.1 ps | 349.6 ps | -1.0% |
| delay A-Y fall, between points | 15 | 57.6 | 31.94 ps | 32.93 ps | -3.0% |
| slew A-Y fall, between points | 15 | 57.6 | 55.39 ps | 55.78 ps | -0.7% |
| delay A-Y rise | 5 | 92.16 | 51.54 ps | 52.55 ps | -1.9% |
| slew A-Y rise | 5 | 92.16 | 112.4 ps | 111.7 ps | +0.6% |
| delay A-Y rise, between points | 30 | 230.4 | 132.2 ps | 134.5 ps | -1.7% |
| slew A-Y rise, between points | 30 | 230.4 | 278.5 ps | 276.1 ps | +0.9% |
| leakage (!A&Y) | | | 309.2 pW | 283.0 pW | +9.3% |
| leakage (A&!Y) | | | 316.4 pW | 311.8 pW | +1.5% |
| capacitance A | | | 4.554 fF | 4.522 to 4.532 fF | +0.5% |
| energy rise plus fall | 5 | 5.76 | 1.136 fJ | 1.12 fJ | +1.4% |

Against the kit's own tables at tt, the median error of the delays and slews is 2.64% over 520 entries, where the bound for plain netlists is 25%. signoff's leakage sums every source, the input's gate current among them, while Quvana's leakage is the VDD supply alone. That is why the (A&!Y) state reads 1.5% high here and 5.1% high in Quvana's own check below.

### Own checks

| check | bound | worst figure |
|---|---|---|
| NumPy against the compiled module, n and p at -40, 25 and 125 C, V_ds of both signs | 1e-6 relative or 1e-18 A, 1e-24 C | 0.0245 of the bound, 2.45e-20 A of ids at V_ds = 0 |
| leakage of each INVx8_R state against BSIM-CMG | 20% | 9.13% in (!A * Y) |
| input capacitance of A, both edges, against BSIM-CMG | 5% | 0.34% |
| rise plus fall energy plus C·VDD² against a BSIM-CMG full cycle | 5% | 0.16% at 5 ps and 5.76 fF |
| refit of nmos_rvt and pmos_rvt against the committed cards | 1% a parameter | 0 of 39 parameters differ in each |
| device gate, median channel-current error in strong inversion on each unseen set of each committed card, up to 0.8 V on the gate and the drain | 5% | 4.47%, nmos_rvt on the 17 reversed points |
| safe operation, signs of g_m and g_ds against BSIM-CMG on each committed card | every compared interval | 0 of 1431 (n) and 1439 (p) differ |

### Refined grid

The committed grid of INVx8_ASAP7_75t_R at tt, `models/asap7/grids/tt/INVx8_ASAP7_75t_R.json`, holds 10 slews by 13 loads, 3 slews and 6 loads more than the kit's. The run of `make grids` that wrote it, with the VS cards of commit c4db012, finished at 00:36 UTC on 2026-12-20, took 367 transients, and its worst midpoint lies 0.295 ps from the interpolated value against the 0.4 ps limit. The file records these figures.

### Model speed

On one INVx8_ASAP7_75t_R arc at tt, with a slew of 320 ps and a load of 368.64 fF, the VS module takes 0.66 of BSIM-CMG's wall time, the median of 20 runs of each in turn. The module of commit 127546d, whose Newton loop still evaluated the exponentials that n_q = 1 repeats and C_tr = 0 zeroes, took 0.77 in the same session. `python -m quvana.char.speed INVx8_ASAP7_75t_R --corner tt` wrote the two decks, which differ only in their card and module lines, and `farm-bench -n 20 --pin 6 --vs 'ngspice -b bsimcmg.sp' -- ngspice -b vs.sp` timed them at 01:32 UTC on 2026-12-20 on one core, with a load average of 0.46.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project before it rebuilds `INVx8_ASAP7_75t_R` at tt.

| fault | patch | caught by |
|---|---|---|
| inverted transmission | T = L/(λ + L) in both implementations | `arcs:INVx8_ASAP7_75t_R/tt/delay/A-Y/rise` |
| DIBL sign | the η term of eq. 3 raises V_T in both | `arcs:INVx8_ASAP7_75t_R/tt/leakage/(A&!Y)` |
| C_ins scale | C_ins read 1000 times too large in both | `arcs:INVx8_ASAP7_75t_R/tt/delay/A-Y/fall` |

## Layout

| path | holds |
|---|---|
| `quvana/model/` | parameter table, NumPy model, temperature laws, card writer, Verilog-A declarations, agreement check |
| `va/` | Verilog-A module and its parameter declarations (generated from the table, committed) |
| `quvana/decks/` | SPICE deck templates |
| `quvana/spice.py` | ngspice runner and cache |
| `quvana/fit/` | sweeps, card copies, series resistance, split, staged fit, unseen-point errors, safe operation, what-if response, threshold matching, device gate, benchmark |
| `quvana/kit/` | ASAP7 corners, cards, netlists, Liberty headers |
| `quvana/char/` | measurements, functions, waveform, grids, what-if, speed decks, own checks |
| `quvana/liberty/` | writer and merge |
| `quvana/report/` | device fit report |
| `quvana/config.py`, `quvana/cli.py` | configuration reading for make, one-line command failures |
| `models/asap7/` | fitted cards and refined grids (generated, committed) |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (outside files) and `faults/` (planted faults) |
| `doc/` | device fit report and the design review table |
| `mk/` | make rules for the OpenVAF compile and the grid refinement |
| `.ci/` | the CI script |
