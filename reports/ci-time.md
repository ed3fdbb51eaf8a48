# CI time on SKY130

## 1. Run

The times below come from one run of `bash .ci/run` on a fresh clone of commit 74d4df3, with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH and PDK_ROOT. The machine has 8 cores and 23 GiB, and `signoff run` was given `-j 8`. The whole run took 31 s of wall time.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it.

| part | command | time |
|---|---|---|
| deps | `make deps` | 0 s |
| clean | `make clean` | 0 s |
| layout | `make layout KIT=sky130`, seven cells drawn and checked in Magic | 9 s |
| test | `make test`, 33 tests | 2 s |
| memory | `make memory KIT=sky130` | 7 s |
| signoff | `make signoff KIT=sky130` | 13 s |

## 3. Checks of `signoff run`

Sign-off printed the time of each check in the table below. The spec check simulates nothing yet, because no bench exists, and lock, lef, rebuilt and goals take no measurable time.

| check | items | time |
|---|---|---|
| drc | 5 cells | 5 s |
| lvs | 5 cells | 1 s |
| pex | 5 cells | 1 s |
| faults | poly_diff_space | 7 s |
| spec | 8 rows, none simulated | 0 s |

## 4. One ngspice run

`make memory KIT=sky130` extracts inv16 with `signoff extract` and runs a 4 ns transient of it at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. The netlist holds 9 kit device instances. GNU time measured a peak resident memory of 79,068 kB and 4.9 s of wall time for that run. This is the first measured cost per run and is far below the 2 GB budget of an access-bench run, which sets `-j` once benches exist.
