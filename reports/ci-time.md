# CI time on SKY130

## 1. Run

The times below come from two runs of `bash .ci/run` on fresh clones of commit 78849a4, each with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH, PDK_ROOT and CI. The machine has 8 cores and 23 GiB. The first run used all 8 cores, alone on the machine, and its parts took 221 s together. The second ran under `taskset -c 0,1`, so that `nproc`, the worker count of the sweep and the pick, and `signoff run -j` all saw 2 cores, and its parts took 396 s together. A layout build and a sign-off of DRC, LVS and extraction at an earlier commit, pinned to the other six cores, ran beside it for its first two minutes.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it.

| part | command | 8 cores | 2 cores |
|---|---|---|---|
| deps | `make deps` | 0 s | 0 s |
| clean | `make clean` | 0 s | 0 s |
| layout | `make layout KIT=sky130`, 15 cells drawn and checked in Magic and one schematic typed out | 13 s | 15 s |
| test | `make test`, 593 tests | 117 s | 281 s |
| memory | `make memory KIT=sky130` | 6 s | 4 s |
| signoff | `make signoff KIT=sky130` | 85 s | 96 s |

## 3. Simulation runs of the tests

The tests start 112 ngspice runs on the SKY130 models. In `tests/path.test`, nine are the second simulations and candidate runs that the suite starts together, and twelve are a whole sweep of the smallest memory, 256 bits of 32-bit words, at tt and ss. In `tests/pick_run.test`, six screen one candidate at the pick's conditions and at nominal, 80 are the whole pick of shape (6,0) that must give the committed design file again, and two are runs of `hullpath predict`. In `tests/margin.test`, three check the bitcell bench's method against Seevinck's noise sources and a slow write ramp. The pick is the largest part of the test time. The rest of the suite simulates nothing, and the structure tests of every path netlist from r = 3 to 9 take about 5 s.

## 4. Checks of `signoff run`

Sign-off printed the time of each check as listed below. The spec check runs the bitcell bench, whose 32 ngspice runs follow one another because sign-off gives its command one core. The seven rows of the decoder simulate nothing yet, because their benches do not exist, and lock, lef, rebuilt and goals take no measurable time.

| check | items | 8 cores | 2 cores |
|---|---|---|---|
| drc | 13 cells | 6 s | 11 s |
| lvs | 26 items | 2 s | 7 s |
| pex | 13 cells | 2 s | 7 s |
| faults | poly_diff_space, nand2_input_joined | 8 s | 11 s |
| spec | 10 rows, the bitcell bench run | 76 s | 84 s |

## 5. One ngspice run

`make memory KIT=sky130` extracts inv16 with `signoff extract` and runs a 4 ns transient of it at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. In the 8-core run that transient of 9 kit device instances peaked at 78,788 kB of resident memory and took 4.1 s. The sizing tool's largest path netlist, 882 kit devices, peaked at 748 MB, as the sweep report gives.
