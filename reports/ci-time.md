# CI time on SKY130

## 1. Run

The times below come from two runs of `bash .ci/run` on fresh clones of commit 9ca7048, each with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH, PDK_ROOT and CI. The machine has 8 cores and 23 GiB. The first run used all 8 cores with no other simulation on the machine, and its parts took 259 s together. The second ran after it under `taskset -c 0,1`, so that `nproc`, the worker count of the sweep, the pick and the driver bench, and `signoff run -j` all saw 2 cores, and its parts took 539 s together. That is 9.0 minutes of the 27 minutes that SKY130 may take on two cores.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it.

| part | command | 8 cores | 2 cores |
|---|---|---|---|
| deps | `make deps` | 0 s | 0 s |
| clean | `make clean` | 0 s | 0 s |
| layout | `make layout KIT=sky130`, 24 cells drawn, each but the bare bitcell checked in Magic, and 10 schematics typed out | 18 s | 13 s |
| test | `make test`, 829 tests | 128 s | 306 s |
| memory | `make memory KIT=sky130` | 4 s | 5 s |
| benches | `make benches KIT=sky130`, four drivers extracted and 36 ngspice runs | 21 s | 79 s |
| signoff | `make signoff KIT=sky130` | 88 s | 136 s |

## 3. Simulation runs of the tests

The tests start 125 ngspice runs on the SKY130 models. In `tests/path.test`, nine are the second simulations and candidate runs that the suite starts together, and twelve are a whole sweep of the smallest memory, 256 bits of 32-bit words, at tt and ss. In `tests/pick_run.test`, six screen one candidate at the pick's conditions and at nominal, 80 are the whole pick of shape (6,0) that must give the committed design file again, and two are runs of `hullpath predict`. In `tests/margin.test`, three check the bitcell bench's method against Seevinck's noise sources and a slow write ramp. In `tests/stage.test`, twelve run each driver's three forms at tt after extracting it, and one runs the bench's measures on an RC line. The pick is the largest part of the test time. The rest of the suite simulates nothing, and the structure tests of every path netlist from r = 3 to 9 take about 5 s.

## 4. Checks of `signoff run`

Sign-off printed the time of each check as listed below. The spec check runs the bitcell bench, whose 32 ngspice runs follow one another because sign-off gives its command one core. The seven rows of the decoder simulate nothing yet, because their benches do not exist, and lock, lef, rebuilt and goals take no measurable time. On two cores the checks overlap, so their times add up to more than the part's.

| check | items | 8 cores | 2 cores |
|---|---|---|---|
| drc | 22 cells | 6 s | 24 s |
| lvs | 44 items | 4 s | 25 s |
| pex | 22 cells, 9 of them with resistance | 5 s | 27 s |
| faults | poly_diff_space, nand2_input_joined, strap_open | 17 s | 35 s |
| spec | 10 rows, the bitcell bench run | 71 s | 100 s |

## 5. One ngspice run

`make memory KIT=sky130` extracts inv16 with `signoff extract` and runs a 4 ns transient of it at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. In the 8-core run that transient of 9 kit device instances peaked at 78,964 kB of resident memory and took 2.3 s. The sizing tool's largest path netlist, 882 kit devices, peaked at 748 MB, as the sweep report gives.
