# CI time on SKY130

## 1. Run

The times below come from two runs of `bash .ci/run` on fresh clones of commit eb37791, each with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH and PDK_ROOT. The machine has 8 cores and 23 GiB. The first run used all 8 cores and took 174 s of wall time. The second ran under `taskset -c 0,1`, so that `nproc`, the worker count of the sweep and the pick, and `signoff run -j` all saw 2 cores, and took 383 s.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it.

| part | command | 8 cores | 2 cores |
|---|---|---|---|
| deps | `make deps` | 0 s | 0 s |
| clean | `make clean` | 0 s | 0 s |
| layout | `make layout KIT=sky130`, seven cells drawn and checked in Magic | 5 s | 9 s |
| test | `make test`, 480 tests | 145 s | 352 s |
| memory | `make memory KIT=sky130` | 10 s | 7 s |
| signoff | `make signoff KIT=sky130` | 14 s | 15 s |

## 3. Simulation runs of the tests

The tests start 109 ngspice runs on the SKY130 models. In `tests/path.test`, nine are the second simulations and candidate runs that the suite starts together, and twelve are a whole sweep of the smallest memory, 256 bits of 32-bit words, at tt and ss. In `tests/pick_run.test`, six screen one candidate at the pick's conditions and at nominal, 80 are the whole pick of shape (6,0) that must give the committed design file again, and two are runs of `hullpath predict`. The pick is the largest part of the test time. The rest of the suite simulates nothing, and the structure tests of every path netlist from r = 3 to 9 take about 5 s.

## 4. Checks of `signoff run`

Sign-off printed the time of each check in the 2-core run as listed below. The spec check simulates nothing yet, because no bench exists, and lock, lef, rebuilt and goals take no measurable time.

| check | items | time |
|---|---|---|
| drc | 5 cells | 7 s |
| lvs | 10 items | 3 s |
| pex | 5 cells | 3 s |
| faults | poly_diff_space | 8 s |
| spec | 8 rows, none simulated | 0 s |

## 5. One ngspice run

`make memory KIT=sky130` extracts inv16 with `signoff extract` and runs a 4 ns transient of it at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. At commit 74d4df3 that run of 9 kit device instances peaked at 79,068 kB of resident memory and took 4.9 s. It was not measured again here. The sizing tool's largest path netlist, 882 kit devices, peaked at 748 MB, as the sweep report gives.
