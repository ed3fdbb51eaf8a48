# hullpath

hullpath sizes the row decoder of an SRAM and proves its pick on hand-drawn layout. A Tcl tool reads a memory size, a word width and a kit file, simulates the worst-case decode path of every legal array shape and buffer sizing in ngspice, and picks the candidate of least energy that meets the specification in its path model. Magic Tcl scripts draw the leaf cells and tile them into the decoder, and the project's sign-off command judges the layout in DRC, LVS and the specification table after extraction. The flow runs on SKY130 at 1.8 V and on SG13G2 at 1.2 V.

## 1. Commands

Two commands do all the set-up on a fresh machine. Both first run `make deps`, which installs the Debian packages that are missing (as root, and only those) and stops with one line when a tool that comes with the machine is absent.

| command | does |
|---|---|
| `make` | builds every layout from source and runs sign-off on SKY130 |
| `make test` | builds every layout and runs the tcltest suites, ending in a line `N passed, N failed, N skipped` |

The parts can also be run alone with `make deps`, `make layout KIT=sky130` and `make signoff KIT=sky130`. `make memory KIT=sky130` runs one transient of the extracted inv16 and prints its peak memory. `make benches KIT=sky130` extracts the four word-line drivers and the four 3-to-8 predecoders and runs `benches/sky130/wldrv.tcl` and `benches/sky130/predec.tcl` on them at the specification's corners, and `make crossings KIT=sky130` runs the same benches at the corner crossings, which CI leaves out. `make logic KIT=sky130` drives each extracted 3-to-8 predecoder through its eight address codes and the extracted decoder `rowdec6` through its 64 addresses at the typical corner, and fails unless exactly the addressed output stands at or above 0.9 VDD and every other at or below 0.1 VDD. `make test` and these four targets share one extraction, so they may run in one parallel make. Every target may be run with `-j`. `make parallel KIT=sky130` moves the serial build aside, builds the layout again with eight jobs and compares the two builds cell by cell, ignoring Magic's timestamps, and CI runs it after the serial layout. Built files go to `build/` and are never committed.

`make test` runs `tclsh tests/all.tcl`, which also takes the names of suites to run alone. The suites write their files under `build/tests`, and each removes what it writes there. The band cases of `tests/stage.test` read the drivers that `make test` extracts into `build/extracted` before the suites run. The runner lists that folder before and after each suite, and a suite that adds a file and leaves it fails the run with one line naming the suite, the count and the first five paths. A file that was in the folder before a suite started is not counted against that suite.

The sizing tool is `bin/hullpath`, run from the project's root with `PDK_ROOT` set. Its commands are listed below, and `bin/hullpath --help` prints their usage.

| command | does |
|---|---|
| `bin/hullpath shapes --bits 16384 --word 32 --kit sky130` | lists the legal array shapes (r, c) of the memory with their wire lengths |
| `bin/hullpath sweep --bits 16384 --word 32 --kit sky130` | simulates the worst-case path of every candidate (r, c, n, k) at tt, ss and ff and writes the candidate table and the hull plot |
| `bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130` | screens every candidate of one shape at the specification's worst conditions and writes the design file of the pick |
| `bin/hullpath predict --kit sky130 --design designs/rowdec6_sky130.tcl --process ss --vdd 1.6 --temp -40` | simulates the path of a design at one process, supply and temperature and prints `delay_ns`, `rise_ps` and `energy_pj` |

The sweep takes `--corners`, `--jobs` and `--out` as well. The worker count of `--jobs` is capped by the cores and by the memory per run that the kit file gives. It runs each ngspice deck in its own folder under `build/runs/KIT-BITS-WORD/runs/` and writes `candidates.csv` and `candidates.json` beside them. A table is written under a temporary name and renamed when complete, so a sweep that stops leaves the last good table. Each row gives the delay, word-line rise, energy per access and its non-switching part at each corner, the leakage at the fast corner, 125 C and the high supply, whether the candidate lies on the hull, and a status of `ok`, `too_slow` or `error` with its reason. The hull is the set of candidates that no other candidate beats in both energy at tt and delay at ss, and `hull.png` plots every candidate in those two figures with the hull joined. The sweep exits non-zero when any row is an error.

The pick screens delay and rise at ss at the low supply and at both temperature ends, energy at tt at the high supply and at both ends, and leakage at ff, 125 C and the high supply. Each figure must stay under its limit in the locked limits file less the margin `pick_margin_pct` of the kit file. The pick is the passing candidate of least energy, with delay breaking a tie, and the pick fails and names the closest candidate when none passes. It writes `screens.csv` and `screens.json` under `build/runs/pick-KIT-BITS-WORD-rR_cC/` and the design file `designs/rowdecR_KIT.tcl`, whose first lines name the command that made it. The design files of the drawn array are committed. Predict refuses a design whose shape is not the drawn array of the kit file or whose devices differ from the kit's, so that its figures and the extracted benches carry the same load.

Each command checks its inputs before the first deck is written. The kit file gives the range of supply and temperature in which its models are used, 1.6 to 1.95 V and -40 to 125 C on SKY130. Predict refuses a condition outside that range, and the pick refuses a limits row that reaches outside it. A kit file is refused when its low supply lies above its high supply, when its cold end lies above its hot end or at absolute zero, and when its nominal supply or temperature, at which the sweep runs, lies outside the range. The model file must be a regular file under `$PDK_ROOT` that holds the section which the kit file's `corner_sections` names for each corner, and the decks name it by its absolute path. Since ngspice 45 ends the path of a `.lib` line at the first white space, quoted or not, a model file or included netlist whose absolute path holds white space is refused as well. The limits file is read with Python's `tomllib`, and a bound that is not a finite number, a maximum below its minimum, and a maximum of zero or less on a row without a negative minimum are refused. The out folder, the design path, ngspice, setpriv and gnuplot are checked as well.

Each table, plot and design file that a command writes must be absent or a regular file that can be written, both under its own name and under the name with `.partial` added that it is first written to, and a folder or any other file in its place is refused before the first run. A sweep or pick holds its out folder, and predict its run folder, through the lock file `hullpath.lock` while it runs, and a second run into a held folder is refused. A pick also holds its design file, from before its first run until the file is in place, through a lock file beside it whose name is the design file's with `.lock` added, so that a second pick of the same design file is refused. A lock left by a process that has ended is taken over. When every candidate is an error, the last good tables and plot are kept and the command exits non-zero. The sweep removes the old `hull.png` before gnuplot runs, so that a plot that fails leaves no plot beside the new tables. Each ngspice run is started through `setpriv --pdeathsig KILL`, so that the kernel ends the runs of a sweep or pick that is stopped by a signal. The tables of both commands name the model file and PDK folder in their JSON.

## 2. Tools

The project needs the tools in the table below. `make deps` installs Tcl with tcllib, Python 3 and gnuplot, and the other tools come with the machine.

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | the tool and its tests |
| Python 3.11 or later | its standard `tomllib` reads the limits files for the pick |
| gnuplot | the hull plot of the sweep |
| setpriv of util-linux | starts each ngspice run so that it ends with the tool |
| `signoff` | the project's sign-off, which checks DRC, LVS, extraction, the lock and the specification table |
| Magic, netgen, ngspice 45, KLayout | drawing, extraction, LVS and simulation, run by the layout scripts and by `signoff` |
| SKY130 and SG13G2 under `$PDK_ROOT` | the process kits, `sky130A` and `ihp-sg13g2` |

## 3. Sign-off

`signoff run signoff/rowdec6_sky130.toml` judges the SKY130 decoder and its cells against the locked specification in `signoff/rowdec6_sky130.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the decoder that is not built yet. The locked limits files are equal copies of the project's lock and are never edited. The configuration adds two rows of the project's own, the bitcell's read noise margin and write trip, which `benches/sky130/bitcell.tcl` measures on the extracted bitcell tile at its own sf and fs points and split supplies, as `reports/bitcell-sky130.md` describes.

## 4. Repository

The folders follow the flow, with a subfolder per kit wherever cells, layout or benches differ.

| folder | holds |
|---|---|
| `bin/` | `hullpath`, the sizing tool's command |
| `tcl/hullpath/` | the Tcl package, one file per concern |
| `kits/` | one kit file per kit: devices, channel length per role, bitcell pitch, drawn array, pick margin |
| `designs/` | design files of the drawn arrays, each made by `hullpath pick` |
| `cells/KIT/` | SPICE schematics of the leaf cells and tiles, written apart from the layout, and the scripts that type out the regular ones |
| `layout/KIT/` | Magic Tcl, one script per leaf cell and per abutment tile, and one for the word-line drivers of every chain value |
| `benches/KIT/` | ngspice decks and command benches run on extracted cells |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites, with inputs written here in `tests/cases/`, known misses in `tests/misses` and allowed skips in `tests/skips` |
| `doc/` | the project's record of the design review |
| `reports/` | short measured reports, each naming its command and commit |

CI runs `.ci/run`, which installs, builds every layout from source, runs `make test`, runs the word-line driver and predecoder benches and the logic checks of the predecoders and the decoder, runs sign-off, prints the pending list and fails when sign-off fails.
