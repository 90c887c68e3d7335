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

The NumPy model (`quvana/model/vs.py`) and the Verilog-A module (`va/quvana_vs.va`) evaluate the same equations with the same fixed Newton counts, and both read the one parameter table in `quvana/model/parameters.py`: make writes the module's parameter declarations from it into `va/quvana_vs_parameters.vams` before OpenVAF runs. The model follows eqs. 1 to 12 of the reference paper, with the guarded form of eq. 9b, the virtual source placed at the lower-potential end of the channel, overlap and junction charge, GIDL and GISL, and gate and edge tunnelling. Three elements follow the kit's BSIM-CMG. The series resistance divides the channel current by 1 + G_ch·(rs + rd), as `rdsmod = 0` does, with G_ch the channel conductance in the VS charges. A low-charge mobility term (`ud`, `ucs`) lowers the mobility near threshold, and `ptwg` with `ptwgt` lowers the saturation velocity with the channel charge, more so below 25 C. Each card holds the fin height and thickness, the oxide and the length offsets of the kit card it fits, so C_ins is 3.9·ε0/`eot` and the transmission factor of eq. 5 takes BSIM-CMG's I-V length L + `xl` - 2·`lint`. The length terms of eqs. 3 and 4 stay at their long-channel values, because every kit device has L = 20 nm.

The kit has 18 cards, nmos and pmos of rvt, lvt and slvt in each of the TT, FF and SS files. A cell's suffix picks its cards (`_R` rvt, `_L` lvt, `_SL` slvt) and its corner picks the file, through one function, `quvana.kit.asap7.card`. The VS card file `build/models/asap7/7nm_PROCESS_vs.pm` uses the kit's model names, so a kit netlist runs against it by including it in place of the kit's file.

Each fitted parameter keeps the meaning of its name, because you change it to ask what a cell does. The kit cards hold their series resistance inside BSIM-CMG, so the fit sweeps each card twice, as given and as an intrinsic copy with `rdsw`, `rdswmin` and `lrdsw` at zero. The intrinsic parameters are fitted to the copy with rs = rd = 0, rs is then fitted alone to the card from the card's own resistance a side, and a joint refinement fits both sweeps with the intrinsic parameters shared. The joint refinement fits the card's Id-Vg curves at high V_ds from threshold up to VDD once more, at twice the weight, because every cell switches there on the card's own resistance, and the intrinsic copy pulls the shared parameters away from it. The joint refinement stops on the parameter step alone, so that a refit lands on the same card. A multiplier (`ud`, `ptwg`) or a lone term (`nd`, `theta`, `thetasat`, `thetabt`, `cdsb`) that ends within 1% of its range from zero is fixed there with what acts through it, and the refinement runs again. `ua` is fixed only when it ends on zero, because at 0.6% of its range its term still moves the n cards' current by 13%. `beta2t` is not fitted, because no sweep set determines it. The fit then takes the Jacobian of the joint refinement and records each free variable's standard error and strongest correlation in the card. Each card is fitted at -40, 0, 25, 100 and 125 C with the temperature laws of eq. 12 of the reference paper, and every point at 75 C is unseen. The sweeps reach VDD + 0.45 V on the gate, and the points past 0.8 V enter the fit at a quarter weight. Channel-current residuals leave out currents below 1e-14 A, because BSIM-CMG's own channel current stops following the gate near 1e-15 A. Two half-supply curves, Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2, pass through the I_eff points and are never fitted. A fitted card must keep BSIM-CMG's signs of g_m and g_ds and pass the device gate, or the fit does not write it. The fit holds the sense of every step of BSIM-CMG's current, rising or falling, so the n cards follow its falling current above V_gs = 1.09 V at -40 and 0 C. The device gate counts points whose gate and drain are each within 0.8 V of the lower-potential terminal. `doc/device_fit.rst` gives one row a card with its worst unseen median, I_on, I_off, V_T, DIBL, C-V and resistance errors and its widest standard error, the histograms, the parameters fixed or near a bound, and how I_on answers a lower thermal velocity, a lower saturation velocity, a 30 mV threshold shift and the loss of the series resistance, beside BSIM-CMG's answer. The same command writes the tables by temperature, stage and parameter, with the measured evaluation times, to `build/reports/device_fit/`.

## Set-up and normal use

You need a Debian machine with ngspice 45, OpenVAF, OpenSTA (`sta`), Yosys and `signoff` on the PATH, and the ASAP7 kit in `$PDK_ROOT/asap7` with OpenROAD-flow-scripts in `$FLOW_HOME`. Two commands do all the rest on a fresh clone.

```
make lib      # fits the kit's cards, characterises the configured cells and writes the merged Liberty
make check    # runs the tests, the refit, the device gate, the own checks and signoff
```

Both create a virtual environment in `.venv` and install the project into it from `pyproject.toml`, which pins numpy, scipy, lmfit, jinja2, matplotlib, sympy and pytest to exact versions, so that a package release cannot move the refit. All of them come from PyPI. CI runs `bash .ci/run`, which also installs `make`, `patch` and Python's `venv` from Debian where they are missing, stops with a message where Python is older than 3.11 or a tool is missing, and then calls `make check`.

`signoff` is the project's sign-off and a tool that the project needs. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every part of the first release not yet built, a row each with its reason. `make check` prints that list before it runs signoff.

The configured kit, cells and corners are those of `signoff/asap7_ci.toml`, and of its included limits file, whose corners have a `lib`. Make builds a cell at a corner whose `lib` lists the merged library of the cell's flavour, such as `build/lib/quvana_asap7_SL_ss.lib`, so a cell whose cards are not fitted at a corner stays out of that corner. `CONFIG=FILE` picks another configuration. Make stops with a message, before it builds anything, when the configuration cannot be read, is empty, names a kit that Quvana does not know, lists no cell or builds no corner. You can narrow a build with `make liberty CELLS=INVx8_ASAP7_75t_R CORNERS=tt`, which is also how each planted fault rebuilds. Make also stops when `CELLS` or `CORNERS` names a cell or corner that the configuration does not hold, or one that takes part in no build, such as a cell at a corner whose cards are not fitted. A failed `make liberty` leaves none of the merged libraries it would have written, and a failed `make cards` leaves no card file from an earlier fit.

| target | does |
|---|---|
| `make fit` | refits all 18 kit cards, runs the ring oscillator at each corner, rewrites `models/asap7/`, `doc/device_fit.rst` and `build/reports/device_fit/`, and holds every card to the device gate |
| `make liberty` | characterises from the committed fitted cards, without refitting |
| `make grids` | refines the index grids with the VS cards and rewrites `models/asap7/grids/` |
| `make device-gate` | sweeps all 18 kit cards, evaluates every committed card on its unseen points, and holds every other card to its row in `signoff/pending` |
| `make own-checks` | model agreement, the ring oscillator, leakage and input capacitance against BSIM-CMG, full-cycle energy, the threshold what-if, the cell playback |
| `make signoff` | `signoff run signoff/asap7_ci.toml` |

The cell playback in `make own-checks` looks at more of a table than signoff's two points. Each row of `signoff/playback.toml` names a timing table of a built cell and some of its slew rows. `python -m quvana.char.playback` runs BSIM-CMG on the kit netlist, driven by the library's driver waveform, at every load and load midpoint of those rows and of the midpoints between them. Each Liberty value must lie within 5% or 2 ps of BSIM-CMG's, whichever is larger, and a miss fails `make check`. The rows hold `cell_fall` of INVx8_ASAP7_75t_SL at tt and ss on its 240 and 320 ps rows.

A run of ngspice uses one thread, and each worker has its own run folder under `build/run/`. `JOBS=N` sets the number of workers for the characteriser, the fit and signoff, and it defaults to the cores that the process may run on. Results are cached in `build/cache/` under a hash of the deck, of every file it includes or loads, of the ngspice version and of the rules that accept a run. A run fails on any error line, on a failed operating point (a singular matrix, a failed gmin or source stepping, or ngspice's fallback to a transient operating point), on a failed `.measure`, on a missing value and on a signal, which its message names. A failed run is never cached. Each cache entry holds its values with a SHA-256 of them and of its key. An entry that fails that check or cannot be read is renamed to `KEY.json.bad`, a line names it, and the deck runs again. A command that gets SIGTERM or SIGINT stops its ngspice runs, removes any file it was writing, prints one line such as `char: stopped by SIGTERM` and exits with 128 plus the signal number.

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

The cards and `doc/device_fit.rst` come from `make fit JOBS=8`, started at 21:15 UTC on 2026-12-20 on eight cores, on the code of the commit that holds them. The other figures come from one run of `bash .ci/run` on a clean clone of commit 10b6fe2, pinned to two cores with `taskset -c 0,1`, with CI=true, an empty HOME and `shared/` beside it, started at 21:53 UTC. It took 22 minutes, of which `make check` took 1290 s.

### Fitted cards

Fifteen of the kit's 18 cards pass the device gate and are committed. The other three are not written, and each stands in `signoff/pending` with its figures. The table gives the worst median of the four unseen sets in strong inversion, and the safe-operation comparison, as the fit printed them.

| card | written | worst unseen set | median | sign of g_m and g_ds |
|---|---|---|---|---|
| TT/nmos_rvt | yes | reversed | 1.45% | agrees on 8626 intervals |
| TT/pmos_rvt | yes | curves | 2.89% | agrees on 8702 intervals |
| TT/nmos_lvt | no | reversed | 1.76% | differs on 1 of 8828 |
| TT/pmos_lvt | yes | curves | 3.21% | agrees on 8880 intervals |
| TT/nmos_slvt | yes | reversed | 1.73% | agrees on 8999 intervals |
| TT/pmos_slvt | yes | curves | 3.09% | agrees on 9063 intervals |
| FF/nmos_rvt | yes | reversed | 3.26% | agrees on 9861 intervals |
| FF/pmos_rvt | yes | curves | 4.25% | agrees on 9937 intervals |
| FF/nmos_lvt | no | reversed | 3.34% | differs on 4 of 10055 |
| FF/pmos_lvt | yes | curves | 3.77% | agrees on 10115 intervals |
| FF/nmos_slvt | no | reversed | 4.06% | differs on 4 of 10226 |
| FF/pmos_slvt | yes | curves | 3.25% | agrees on 10299 intervals |
| SS/nmos_rvt | yes | reversed | 1.22% | agrees on 6924 intervals |
| SS/pmos_rvt | yes | curves | 2.23% | agrees on 7006 intervals |
| SS/nmos_lvt | yes | reversed | 1.48% | agrees on 7087 intervals |
| SS/pmos_lvt | yes | curves | 2.62% | agrees on 7149 intervals |
| SS/nmos_slvt | yes | reversed | 1.62% | agrees on 7236 intervals |
| SS/pmos_slvt | yes | curves | 2.70% | agrees on 7294 intervals |

Every differing interval lies at -40 C above V_gs = 1.09 V, where BSIM-CMG's current falls with the gate and the VS current still rises. FF/nmos_slvt is among them, so no SL cell can be built at ff, and the CI configuration builds no cell there.

Each card's Jacobian gives the standard error of every free variable. Every card has 8 to 12 whose standard error passes 1% of the variable's range, widest `beta1` on the p cards and `pigcd` or `ud` on the n cards, and no pair correlates past 0.99. The fit writes such a card, and `quvana:fit:standard-errors` stands in `signoff/pending` for it.

### signoff

The run ended `SIGNOFF OPEN asap7_ci`. The open items are `ff/present`, because no cell is built at ff, and the inverted-transmission fault, which no item catches. The table gives signoff's arcs items, where ngspice runs BSIM-CMG on the kit netlist. Each error is the Liberty value against ngspice.

| item | INVx8_R at tt | INVx8_R at ss | INVx8_SL at tt | INVx8_SL at ss |
|---|---|---|---|---|
| delay A-Y fall | -0.2% (177.8 against 178.2 ps) | +0.1% (52.07 against 52.01 ps) | -0.1% (132.3 against 132.5 ps) | -0.4% (177.7 against 178.5 ps) |
| slew A-Y fall | -1.4% (344.6 against 349.6 ps) | -0.9% (57.17 against 57.72 ps) | -1.8% (277.2 against 282.3 ps) | -1.9% (369.5 against 376.4 ps) |
| delay A-Y fall, between points | -0.1% (32.9 against 32.93 ps) | +0.0% (223.6 against 223.6 ps) | +10.8% (10.95 against 9.88 ps) | +0.1% (101.4 against 101.3 ps) |
| slew A-Y fall, between points | -1.2% (55.1 against 55.78 ps) | -0.4% (263.7 against 264.9 ps) | -0.5% (59.5 against 59.79 ps) | -1.4% (173.7 against 176.2 ps) |
| delay A-Y rise | -1.8% (51.6 against 52.55 ps) | -1.1% (103.7 against 104.8 ps) | -1.8% (91.98 against 93.63 ps) | -1.0% (61.6 against 62.23 ps) |
| slew A-Y rise | -1.9% (109.6 against 111.7 ps) | -2.2% (176.4 against 180.4 ps) | -1.1% (175.4 against 177.4 ps) | -1.5% (107.4 against 109 ps) |
| delay A-Y rise, between points | -1.7% (132.3 against 134.5 ps) | -1.5% (33.05 against 33.56 ps) | -1.6% (10.17 against 10.34 ps) | -2.9% (95.5 against 98.34 ps) |
| slew A-Y rise, between points | -1.7% (271.6 against 276.2 ps) | -1.1% (38.71 against 39.16 ps) | -1.2% (17.49 against 17.7 ps) | -2.2% (215.5 against 220.3 ps) |
| leakage (!A&Y) | 287.9 against 283 pW | 2181 against 2146 pW | 2.403e+04 against 2.307e+04 pW | 1.113e+05 against 1.086e+05 pW |
| leakage (A&!Y) | 315.8 against 311.8 pW | 6361 against 6452 pW | 3.208e+04 against 3.226e+04 pW | 2.569e+05 against 2.621e+05 pW |
| capacitance A | 4.583 against 4.522 to 4.532 fF | 4.255 against 4.198 to 4.204 fF | 4.963 against 4.889 to 4.901 fF | 4.585 against 4.505 to 4.515 fF |
| energy rise plus fall at 5 ps, 5.76 fF | 1.142 against 1.12 fJ | 0.9367 against 0.9162 fJ | 1.159 against 1.136 fJ | 0.8976 against 0.8998 fJ |

Against the kit's own tables, the median error of the delays and slews is 1.95% over 960 entries at tt and 2.96% over 960 entries at ss, where the bound for plain netlists is 25%. Three of the four planted faults were caught in 100 s. signoff's leakage sums every source, the input's gate current among them, while Quvana's leakage is the VDD supply alone.

### Ring oscillator

| corner | VS period | BSIM-CMG period | error |
|---|---|---|---|
| tt, 0.7 V, 25 C | 495.37 ps | 498.09 ps | -0.54% |
| ss, 0.63 V, 100 C | 759.87 ps | 761.29 ps | -0.19% |
| ff, 0.77 V, 0 C | 358.16 ps | 356.65 ps | +0.42% |

`make fit` runs the ring at all three corners, and `make check` at tt and ss, where the CI configuration builds cells. The ff row comes from `make fit`.

### Own checks

| check | bound | worst figure |
|---|---|---|
| NumPy against the compiled module, n and p at -40, 25 and 125 C, V_ds of both signs | 1e-6 relative or 1e-18 A, 1e-24 C | 0.0105 of the bound, on ids |
| refit of nmos_rvt and pmos_rvt at TT against the committed cards, and of pmos_rvt on NumPy's AVX2 kernels | 1% a parameter | 0 of 41 parameters differ in each |
| refit from currents scaled by 1 + 1e-12 | 1% a parameter | 0 of 41 differ on nmos_rvt and on pmos_rvt |
| device gate over the 18 kit cards | 5% median on each unseen set, or a pending row and no built cell | 15 committed cards pass, 3 pending with no cell built on them |
| ring oscillator period | 5% | -0.54% at tt |
| leakage of each state against BSIM-CMG | 20% | 4.88%, INVx8_R at tt in (A * !Y) |
| input capacitance of A, the charge of a whole input edge over VDD, both edges, against BSIM-CMG | 5% | 1.37%, INVx8_SL at ss |
| rise plus fall energy plus C·VDD² against a BSIM-CMG full cycle | 5% | 0.22%, INVx8_SL at tt |
| I_on and the current at V_gs = VDD/2 under +30 mV, nmos_rvt and pmos_rvt at TT | a fifth of BSIM-CMG's change | I_on of pmos_rvt, -9.80% against -9.46% |
| delay change under +30 mV on both devices, two points a build | a fifth of BSIM-CMG's change or 0.5 ps | INVx8_SL at tt, fall at 30 ps and 230.4 fF, +4.92 against +4.71 ps |
| Liberty `cell_fall` of INVx8_SL at tt and ss on the playback rows against BSIM-CMG | 5% or 2 ps, whichever is larger | +1.37 ps at 320 ps and 5.76 fF, INVx8_SL at tt, 0.68 of the bound |

### Refined grids

`make grids JOBS=8` refined each built cell's grid with the committed VS cards at 21:33 UTC on 2026-12-20. Each file in `models/asap7/grids/` records its figures.

| cell and corner | grid | transients | worst midpoint against 0.4 ps |
|---|---|---|---|
| INVx8_ASAP7_75t_R at tt | 10 x 13 | 367 | 0.283 ps |
| INVx8_ASAP7_75t_SL at tt | 10 x 11 | 309 | 0.357 ps |
| INVx8_ASAP7_75t_R at ss | 10 x 12 | 338 | 0.316 ps |
| INVx8_ASAP7_75t_SL at ss | 10 x 12 | 338 | 0.280 ps |

### Model speed

On one INVx8_ASAP7_75t_R arc at tt, with a slew of 320 ps and a load of 368.64 fF, the VS module with the committed cards takes 0.61 of BSIM-CMG's CPU time, the median of 20 runs of each in turn. `.venv/bin/python -m quvana.char.speed INVx8_ASAP7_75t_R --corner tt` writes the two decks, which differ only in their card and module lines, and prints the `farm-bench -n 20` line that times them on the last core the process may use. `farm-bench -n 20 --pin 7 --timeout 600 --vs 'ngspice -b bsimcmg.sp' -- ngspice -b vs.sp` timed them at 21:43 UTC on 2026-12-20 on one core, while the tests ran on others. The pairs ranged from 0.53 to 0.91. The ratio holds for a single arc. Multi-stage netlists have run many times slower with the VS module than with BSIM-CMG.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project before it rebuilds one cell at one corner.

| fault | patch | rebuilds | caught by |
|---|---|---|---|
| inverted transmission | T = L/(λ + L) in both implementations | INVx8_ASAP7_75t_R at tt | not caught: the fall delay moves by +1.9% and the rise delay by -0.9%, inside signoff's 5% |
| DIBL sign | the η term of eq. 3 raises V_T in both | INVx8_ASAP7_75t_R at tt | `arcs:INVx8_ASAP7_75t_R/tt/leakage/(A&!Y)` |
| wrong flavour | the card function answers rvt for SL | INVx8_ASAP7_75t_SL at tt | `arcs:INVx8_ASAP7_75t_SL/tt/delay/A-Y/fall` |
| C_ins scale | C_ins read 1000 times too large in both | INVx8_ASAP7_75t_R at tt | `arcs:INVx8_ASAP7_75t_R/tt/delay/A-Y/fall` |

The characteriser binds every device of a kit netlist to the models that the card function names, so the wrong-flavour fault reaches the deck. The inverted transmission stands in `signoff/pending` as a listed miss. TT/nmos_rvt's fitted λ of 41.7 nm against its I-V length of 25 nm takes T from 0.63 to 0.37 on the n device, yet the delays move by less than 2%.

## Layout

| path | holds |
|---|---|
| `quvana/model/` | parameter table, NumPy model, temperature laws, card writer, Verilog-A declarations, agreement check |
| `va/` | Verilog-A module and its parameter declarations (generated from the table, committed) |
| `quvana/decks/` | SPICE deck templates |
| `quvana/spice.py` | ngspice runner and cache |
| `quvana/fit/` | sweeps, card copies with their geometry and resistance, split, staged fit, Jacobian check, unseen-point errors, safe operation, what-if response, threshold matching, device gate, benchmark |
| `quvana/kit/` | ASAP7 corners, cards, netlists, Liberty headers |
| `quvana/char/` | measurements, functions, waveform, grids, what-if, speed decks, ring oscillator, own checks |
| `quvana/liberty/` | writer and merge |
| `quvana/report/` | device fit report and its histograms |
| `quvana/config.py`, `quvana/cli.py` | configuration reading for make, one-line command failures |
| `models/asap7/` | fitted cards and refined grids (generated, committed) |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted faults) |
| `doc/` | device fit report with its figures in `doc/device_fit/`, and the design review table |
| `mk/` | make rules for the OpenVAF compile and the grid refinement |
| `.ci/` | the CI script |
