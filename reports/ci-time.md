# CI time on SKY130

## 1. Run

The times below come from two runs of `bash .ci/run` on fresh clones, each with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH, PDK_ROOT and CI. The machine has 8 cores and 23 GiB. The first run was of commit b58698d under `taskset -c 0,1`, so that `nproc`, the worker count of the sweep, the pick and both benches, and `signoff run -j` all saw 2 cores, and its parts took 879 s together. That is 14.7 minutes of the 27 minutes that SKY130 may take on two cores. The second was of commit 18f464f, which differs from b58698d only in the reason of one pending row. It used all 8 cores with no other simulation on the machine, and its parts took 453 s together.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it.

| part | command | 8 cores | 2 cores |
|---|---|---|---|
| deps | `make deps` | 0 s | 0 s |
| clean | `make clean` | 0 s | 0 s |
| layout | `make layout KIT=sky130`, 29 cells drawn, each but the bare bitcell checked in Magic, and 15 schematics typed out | 28 s | 27 s |
| parallel | `make parallel KIT=sky130`, the same cells drawn again with eight jobs and compared with the serial build | 5 s | 18 s |
| test | `make test`, inv16, the four drivers and the four predecoders extracted, then 1107 tests | 213 s | 466 s |
| memory | `make memory KIT=sky130` | 3 s | 3 s |
| benches | `make benches KIT=sky130`, 36 ngspice runs on the drivers and 36 on the predecoders that the test part extracted | 75 s | 214 s |
| logic | `make logic KIT=sky130`, one ngspice run of the eight address codes on each extracted predecoder | 30 s | 23 s |
| signoff | `make signoff KIT=sky130` | 99 s | 128 s |

## 3. Simulation runs of the tests

The tests start 156 ngspice runs on the SKY130 models, counted with a wrapper ahead of ngspice on PATH while `tclsh tests/all.tcl` ran on the 8-core clone after its CI run, and split by suite with one such count of `tclsh tests/all.tcl SUITE` for each suite. In `tests/path.test`, nine are the second simulations and candidate runs that the suite starts together, and twelve are a whole sweep of the smallest memory, 256 bits of 32-bit words, at tt and ss. In `tests/pick_run.test`, six screen one candidate at the pick's conditions and at nominal, 80 are the whole pick of shape (6,0) that must give the committed design file again, and two are runs of `hullpath predict`. In `tests/margin.test`, three check the bitcell bench's method against Seevinck's noise sources and a slow write ramp. In `tests/stage.test`, twelve run each driver's three forms at tt on the netlists that `make test` extracts before the suites, and one runs the bench's measures on an RC line. In `tests/predec.test`, twelve run each predecoder's three forms at tt, two run the schematic and the model of n = 1, and one runs the bench's measures on two RC lines. In `tests/predec_logic.test`, four run the logic check on the committed schematics and three on netlists with an unknown gate, two swapped outputs and an output stuck low. Nine runs in `tests/spice.test` check the run module on small decks, among them the reading of paths with and without a space. The pick is the largest part of the test time. The rest of the suite simulates nothing, and the structure tests of every path netlist from r = 3 to 9 take about 5 s.

## 4. Checks of `signoff run`

Sign-off printed the time of each check as listed below. The spec check runs the bitcell bench, whose 32 ngspice runs follow one another because sign-off gives its command one core. The seven rows of the decoder simulate nothing yet, because their benches do not exist, and lock, lef, rebuilt and goals take no measurable time. On two cores the checks overlap, so their times add up to more than the part's.

| check | items | 8 cores | 2 cores |
|---|---|---|---|
| drc | 27 cells | 11 s | 26 s |
| lvs | 54 items | 6 s | 21 s |
| pex | 27 cells, 14 of them with resistance | 10 s | 31 s |
| faults | poly_diff_space, nand2_input_joined, strap_open | 17 s | 41 s |
| spec | 10 rows, the bitcell bench run | 82 s | 86 s |

## 5. One ngspice run

`make memory KIT=sky130` runs a 4 ns transient of the extracted inv16 at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. In the 8-core run that transient of 9 kit device instances peaked at 78,984 kB of resident memory and took 3.0 s. The sizing tool's largest path netlist, 882 kit devices, peaked at 748 MB, as the sweep report gives.
