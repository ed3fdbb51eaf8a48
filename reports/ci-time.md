# CI time on SKY130

## 1. Run

The times below come from two runs of `bash .ci/run` on fresh clones of commit e4a2660, each with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH, PDK_ROOT and CI. The machine has 8 cores and 23 GiB. The first run ran under `taskset -c 0,1`, so that `nproc`, the worker count of the sweep, the pick and the driver bench, and `signoff run -j` all saw 2 cores, and its parts took 654 s together. That is 10.9 minutes of the 27 minutes that SKY130 may take on two cores. The second used all 8 cores with no other simulation on the machine, and its parts took 348 s together.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it.

| part | command | 8 cores | 2 cores |
|---|---|---|---|
| deps | `make deps` | 0 s | 0 s |
| clean | `make clean` | 0 s | 0 s |
| layout | `make layout KIT=sky130`, 24 cells drawn, each but the bare bitcell checked in Magic, and 10 schematics typed out | 18 s | 25 s |
| parallel | `make parallel KIT=sky130`, the same cells drawn again with eight jobs and compared with the serial build | 4 s | 13 s |
| test | `make test`, inv16 and the four drivers extracted, then 972 tests | 186 s | 397 s |
| memory | `make memory KIT=sky130` | 4 s | 4 s |
| benches | `make benches KIT=sky130`, 36 ngspice runs on the drivers that the test part extracted | 23 s | 75 s |
| signoff | `make signoff KIT=sky130` | 113 s | 140 s |

## 3. Simulation runs of the tests

The tests start 125 ngspice runs on the SKY130 models. In `tests/path.test`, nine are the second simulations and candidate runs that the suite starts together, and twelve are a whole sweep of the smallest memory, 256 bits of 32-bit words, at tt and ss. In `tests/pick_run.test`, six screen one candidate at the pick's conditions and at nominal, 80 are the whole pick of shape (6,0) that must give the committed design file again, and two are runs of `hullpath predict`. In `tests/margin.test`, three check the bitcell bench's method against Seevinck's noise sources and a slow write ramp. In `tests/stage.test`, twelve run each driver's three forms at tt on the netlists that `make test` extracts before the suites, and one runs the bench's measures on an RC line. Four more runs in `tests/spice.test` read a two-resistor model file from folders with and without a space in their names. The pick is the largest part of the test time. The rest of the suite simulates nothing, and the structure tests of every path netlist from r = 3 to 9 take about 5 s.

## 4. Checks of `signoff run`

Sign-off printed the time of each check as listed below. The spec check runs the bitcell bench, whose 32 ngspice runs follow one another because sign-off gives its command one core. The seven rows of the decoder simulate nothing yet, because their benches do not exist, and lock, lef, rebuilt and goals take no measurable time. On two cores the checks overlap, so their times add up to more than the part's.

| check | items | 8 cores | 2 cores |
|---|---|---|---|
| drc | 22 cells | 7 s | 19 s |
| lvs | 44 items | 4 s | 20 s |
| pex | 22 cells, 9 of them with resistance | 6 s | 22 s |
| faults | poly_diff_space, nand2_input_joined, strap_open | 18 s | 31 s |
| spec | 10 rows, the bitcell bench run | 95 s | 108 s |

## 5. One ngspice run

`make memory KIT=sky130` runs a 4 ns transient of the extracted inv16 at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. In the 8-core run that transient of 9 kit device instances peaked at 78,924 kB of resident memory and took 3.9 s. The sizing tool's largest path netlist, 882 kit devices, peaked at 748 MB, as the sweep report gives.
