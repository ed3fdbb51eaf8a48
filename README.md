# hullpath

hullpath sizes the row decoder of an SRAM and proves its pick on hand-drawn layout. A Tcl tool reads a memory size, a word width and a kit file, simulates the worst-case decode path of every legal array shape and buffer sizing in ngspice, and picks the candidate of least energy that meets the specification. Magic Tcl scripts draw the leaf cells and tile them into the decoder, and the project's sign-off command judges the layout in DRC, LVS and the specification table after extraction. The flow runs on SKY130 at 1.8 V and on SG13G2 at 1.2 V.

## 1. Commands

Two commands do all the set-up on a fresh machine. Both first run `make deps`, which installs the Debian packages that are missing (as root, and only those) and stops with one line when a tool that comes with the machine is absent.

| command | does |
|---|---|
| `make` | builds every layout from source and runs sign-off on SKY130 |
| `make test` | builds every layout and runs the tcltest suites, ending in a line `N passed, N failed` |

The parts can also be run alone with `make deps`, `make layout KIT=sky130` and `make signoff KIT=sky130`. `make memory KIT=sky130` runs one transient of the extracted inv16 and prints its peak memory. Built files go to `build/` and are never committed.

The sizing tool is `bin/hullpath`, run from the project's root with `PDK_ROOT` set. Its commands are listed below.

| command | does |
|---|---|
| `bin/hullpath shapes --bits 16384 --word 32 --kit sky130` | lists the legal array shapes (r, c) of the memory with their wire lengths |
| `bin/hullpath sweep --bits 16384 --word 32 --kit sky130` | simulates the worst-case path of every candidate (r, c, n, k) at tt, ss and ff and writes the candidate table |

The sweep takes `--corners`, `--jobs` and `--out` as well. It runs each ngspice deck in its own folder under `build/runs/KIT-BITS-WORD/runs/` and writes `candidates.csv` and `candidates.json` beside them. A table is written under a temporary name and renamed when complete, so a sweep that stops leaves the last good table. Each row gives the delay, word-line rise, energy per access and its non-switching part at each corner, the leakage at the fast corner, 125 C and the high supply, and a status of `ok`, `too_slow` or `error` with its reason. The sweep exits non-zero when any row is an error.

## 2. Tools

The project needs the tools in the table below. Only the first group is installed by `make deps`.

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | the tool and its tests |
| `signoff` | the project's sign-off, which checks DRC, LVS, extraction, the lock and the specification table |
| Magic, netgen, ngspice 45, KLayout | drawing, extraction, LVS and simulation, run by the layout scripts and by `signoff` |
| SKY130 and SG13G2 under `$PDK_ROOT` | the process kits, `sky130A` and `ihp-sg13g2` |

## 3. Sign-off

`signoff run signoff/rowdec6_sky130.toml` judges the SKY130 decoder and its cells against the locked specification in `signoff/rowdec6_sky130.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the decoder that is not built yet. The locked limits files are equal copies of the project's lock and are never edited.

## 4. Repository

The folders follow the flow, with a subfolder per kit wherever cells, layout or benches differ.

| folder | holds |
|---|---|
| `bin/` | `hullpath`, the sizing tool's command |
| `tcl/hullpath/` | the Tcl package, one file per concern |
| `kits/` | one kit file per kit: devices, channel length per role, bitcell pitch |
| `cells/KIT/` | SPICE schematics of the leaf cells, written apart from the layout |
| `layout/KIT/` | Magic Tcl, one script per leaf cell |
| `benches/KIT/` | ngspice decks run on extracted cells |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites, with inputs written here in `tests/cases/` and known misses in `tests/misses` |
| `doc/` | the project's record of the design review |
| `reports/` | short measured reports, each naming its command and commit |

CI runs `.ci/run`, which installs, builds every layout from source, runs `make test`, runs sign-off, prints the pending list and fails when sign-off fails.
