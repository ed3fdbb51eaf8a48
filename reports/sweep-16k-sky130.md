# Sweep of the SKY130 row decoder candidates

## 1. Run

The tables below come from two runs of the sizing tool at commit bf758cc, on the 8-core machine with nothing else running, from the project's root with `PDK_ROOT=/opt/pdk`. The commands were `bin/hullpath sweep --bits 16384 --word 32 --kit sky130` and `bin/hullpath sweep --bits 2048 --word 32 --kit sky130`, each with the default corners tt, ss and ff and the default worker count. The figures of each run are listed below.

| figure | 16,384 bits | 2,048 bits |
|---|---|---|
| shapes (r, c) | (6,3), (7,2), (8,1), (9,0) | (3,3), (4,2), (5,1), (6,0) |
| candidates | 64 | 52 |
| ngspice runs | 256 | 208 |
| workers | 8 | 8 |
| wall time | 266.6 s | 150.7 s |
| rows with an error or too slow | 0 | 0 |
| largest path netlist | 882 kit devices, (9,0) n = 2 k = 2 | 340 kit devices, (6,0) n = 2 k = 2 |

The sweep of 16,384 bits at three corners meets the 5-minute budget of the architecture on this machine. It was not timed on 2 cores. The peak memory of one run was measured afterwards by running single decks of the 16,384-bit sweep again under GNU time, one at a time. The largest path, (9,0) with n = 2 and k = 2 at ss, peaked at 748 MB and took 11.8 s, and a leakage run of a small path peaked at 273 MB. The kit file therefore sets `run_memory_mb` to 800, which caps the workers at 25 under the 20 GB budget and so does not limit them on this machine.

## 2. Conditions and model

Each candidate runs one transient at tt, ss and ff, at 1.8 V and 27 C, and one static run at ff, 125 C and 1.95 V for the leakage. The transient starts with all address bits high and steps them to all low through 4x address drivers fed by a 100 ps ramp. It runs to the 50 ns cap, and the energy window runs from 100 ps before the step until every node of the path has settled within 1% of VDD. Delay is taken from the first address pin crossing VDD/2 to the far end of word line 0 crossing VDD/2, and the rise is the 10% to 90% time at that end.

The path netlist holds the whole input cone of word line 0, so each predecoder has its own path into the word-line NAND. Word line 0 hangs at the far end of its predecode wires. Every gate of the decoder belongs to one key, which is its stage, kind, size, input values before and after the step, and its load. Each key has one representative on its own supply meter, and its energy is multiplied by the number of gates of that key. Every net of the netlist carries all of its real readers, merged with `m=` on the kit instances, and the tests check the gate width on every node against the whole decoder. The access transistors of the word-line load have their drain and source at ground, which gives the largest gate capacitance.

The transient uses `reltol = 1e-4` with a largest step of 200 ps. On the (6,0) candidate with n = 1.5 and k = 1.5 at ss, the same deck with `reltol = 1e-5` and a largest step of 5 ps gave a delay 0.24% lower, a rise 4.1% lower and an energy 0.15% lower, and took 23.6 s against 5.9 s.

The wire values are the kit file's hand calculation from sheet resistance and substrate capacitance, without coupling to neighbouring wires. They are not yet extracted from drawn wires.

## 3. Results for 16,384 bits

The table below lists every candidate of the 16,384-bit memory. Energy and its non-switching part are per access at tt, and the rise is that of word line 0 at ss. It was typed out from `candidates.csv` by `tclsh reports/sweep_tables.tcl`.

| r | c | n | k | devices | delay tt (ns) | delay ss (ns) | delay ff (ns) | rise ss (ps) | energy tt (pJ) | non-switching tt (pJ) | leakage (uA) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 3 | 0 | 0 | 268 | 4.11 | 4.61 | 3.66 | 9617 | 1.51 | 0.0173 | 0.378 | ok |
| 6 | 3 | 0 | 1 | 280 | 1.57 | 1.76 | 1.41 | 2300 | 1.55 | 0.0151 | 1.04 | ok |
| 6 | 3 | 0 | 1.5 | 280 | 0.99 | 1.14 | 0.86 | 653 | 1.69 | 0.0135 | 1.06 | ok |
| 6 | 3 | 0 | 2 | 292 | 0.924 | 1.08 | 0.792 | 273 | 2.24 | 0.0134 | 1.59 | ok |
| 6 | 3 | 1 | 0 | 292 | 3.98 | 4.45 | 3.55 | 9618 | 1.59 | 0.017 | 0.487 | ok |
| 6 | 3 | 1 | 1 | 304 | 1.45 | 1.61 | 1.3 | 2304 | 1.63 | 0.0145 | 1.15 | ok |
| 6 | 3 | 1 | 1.5 | 304 | 0.861 | 0.98 | 0.758 | 650 | 1.77 | 0.0141 | 1.17 | ok |
| 6 | 3 | 1 | 2 | 316 | 0.796 | 0.922 | 0.691 | 268 | 2.32 | 0.0136 | 1.7 | ok |
| 6 | 3 | 1.5 | 0 | 292 | 3.97 | 4.43 | 3.54 | 9618 | 1.81 | 0.0141 | 0.746 | ok |
| 6 | 3 | 1.5 | 1 | 304 | 1.43 | 1.59 | 1.3 | 2302 | 1.86 | 0.0165 | 1.41 | ok |
| 6 | 3 | 1.5 | 1.5 | 304 | 0.85 | 0.96 | 0.752 | 660 | 2 | 0.0139 | 1.43 | ok |
| 6 | 3 | 1.5 | 2 | 316 | 0.785 | 0.901 | 0.684 | 272 | 2.54 | 0.0147 | 1.96 | ok |
| 6 | 3 | 2 | 0 | 316 | 4.04 | 4.52 | 3.61 | 9618 | 2.78 | 0.0171 | 1.5 | ok |
| 6 | 3 | 2 | 1 | 328 | 1.51 | 1.68 | 1.36 | 2302 | 2.82 | 0.0155 | 2.16 | ok |
| 6 | 3 | 2 | 1.5 | 328 | 0.926 | 1.05 | 0.817 | 657 | 2.96 | 0.0145 | 2.19 | ok |
| 6 | 3 | 2 | 2 | 340 | 0.86 | 0.992 | 0.749 | 272 | 3.49 | 0.0135 | 2.71 | ok |
| 7 | 2 | 0 | 0 | 506 | 3.36 | 3.87 | 2.9 | 4809 | 1.81 | 0.114 | 0.55 | ok |
| 7 | 2 | 0 | 1 | 518 | 2.11 | 2.49 | 1.79 | 1155 | 1.85 | 0.102 | 1.87 | ok |
| 7 | 2 | 0 | 1.5 | 518 | 1.85 | 2.21 | 1.55 | 321 | 1.98 | 0.102 | 1.92 | ok |
| 7 | 2 | 0 | 2 | 530 | 1.86 | 2.22 | 1.54 | 117 | 2.52 | 0.102 | 2.96 | ok |
| 7 | 2 | 1 | 0 | 542 | 2.46 | 2.77 | 2.17 | 4804 | 1.92 | 0.109 | 0.714 | ok |
| 7 | 2 | 1 | 1 | 554 | 1.24 | 1.41 | 1.09 | 1155 | 1.96 | 0.102 | 2.04 | ok |
| 7 | 2 | 1 | 1.5 | 554 | 0.969 | 1.12 | 0.841 | 321 | 2.09 | 0.0921 | 2.09 | ok |
| 7 | 2 | 1 | 2 | 566 | 0.982 | 1.14 | 0.846 | 117 | 2.63 | 0.0889 | 3.12 | ok |
| 7 | 2 | 1.5 | 0 | 542 | 2.25 | 2.52 | 2 | 4803 | 2.26 | 0.108 | 1.1 | ok |
| 7 | 2 | 1.5 | 1 | 554 | 1.03 | 1.16 | 0.918 | 1145 | 2.31 | 0.102 | 2.42 | ok |
| 7 | 2 | 1.5 | 1.5 | 554 | 0.768 | 0.876 | 0.671 | 321 | 2.43 | 0.0929 | 2.48 | ok |
| 7 | 2 | 1.5 | 2 | 566 | 0.782 | 0.903 | 0.677 | 117 | 2.97 | 0.0895 | 3.51 | ok |
| 7 | 2 | 2 | 0 | 578 | 2.29 | 2.57 | 2.03 | 4804 | 3.69 | 0.114 | 2.23 | ok |
| 7 | 2 | 2 | 1 | 590 | 1.07 | 1.22 | 0.953 | 1152 | 3.75 | 0.0981 | 3.55 | ok |
| 7 | 2 | 2 | 1.5 | 590 | 0.81 | 0.93 | 0.706 | 320 | 3.88 | 0.0933 | 3.61 | ok |
| 7 | 2 | 2 | 2 | 602 | 0.823 | 0.956 | 0.712 | 118 | 4.41 | 0.0912 | 4.64 | ok |
| 8 | 1 | 0 | 0 | 730 | 2.78 | 3.25 | 2.38 | 2419 | 2.11 | 0.13 | 0.569 | ok |
| 8 | 1 | 0 | 1 | 742 | 2.19 | 2.61 | 1.84 | 589 | 2.15 | 0.128 | 3.21 | ok |
| 8 | 1 | 0 | 1.5 | 742 | 2.1 | 2.5 | 1.75 | 168 | 2.28 | 0.129 | 3.32 | ok |
| 8 | 1 | 0 | 2 | 754 | 2.14 | 2.56 | 1.78 | 67.3 | 2.82 | 0.13 | 5.36 | ok |
| 8 | 1 | 1 | 0 | 770 | 1.71 | 1.95 | 1.5 | 2415 | 2.23 | 0.133 | 0.733 | ok |
| 8 | 1 | 1 | 1 | 782 | 1.14 | 1.32 | 0.997 | 587 | 2.26 | 0.121 | 3.38 | ok |
| 8 | 1 | 1 | 1.5 | 782 | 1.04 | 1.2 | 0.9 | 169 | 2.39 | 0.115 | 3.49 | ok |
| 8 | 1 | 1 | 2 | 794 | 1.09 | 1.27 | 0.941 | 67.2 | 2.92 | 0.115 | 5.52 | ok |
| 8 | 1 | 1.5 | 0 | 770 | 1.45 | 1.63 | 1.28 | 2409 | 2.57 | 0.133 | 1.12 | ok |
| 8 | 1 | 1.5 | 1 | 782 | 0.89 | 1.01 | 0.783 | 585 | 2.61 | 0.122 | 3.77 | ok |
| 8 | 1 | 1.5 | 1.5 | 782 | 0.785 | 0.898 | 0.684 | 170 | 2.73 | 0.112 | 3.88 | ok |
| 8 | 1 | 1.5 | 2 | 794 | 0.837 | 0.965 | 0.725 | 67.5 | 3.26 | 0.111 | 5.91 | ok |
| 8 | 1 | 2 | 0 | 810 | 1.47 | 1.66 | 1.3 | 2407 | 4.03 | 0.135 | 2.25 | ok |
| 8 | 1 | 2 | 1 | 822 | 0.908 | 1.04 | 0.798 | 590 | 4.06 | 0.125 | 4.9 | ok |
| 8 | 1 | 2 | 1.5 | 822 | 0.803 | 0.923 | 0.7 | 167 | 4.18 | 0.114 | 5 | ok |
| 8 | 1 | 2 | 2 | 834 | 0.855 | 0.99 | 0.741 | 68.6 | 4.71 | 0.112 | 7.04 | ok |
| 9 | 0 | 0 | 0 | 786 | 3.17 | 3.71 | 2.73 | 1241 | 3.06 | 0.188 | 0.598 | ok |
| 9 | 0 | 0 | 1 | 798 | 2.91 | 3.44 | 2.46 | 305 | 3.11 | 0.189 | 5.88 | ok |
| 9 | 0 | 0 | 1.5 | 798 | 2.89 | 3.42 | 2.45 | 100 | 3.23 | 0.19 | 6.11 | ok |
| 9 | 0 | 0 | 2 | 810 | 2.95 | 3.49 | 2.5 | 48.3 | 3.76 | 0.19 | 10.2 | ok |
| 9 | 0 | 1 | 0 | 822 | 1.56 | 1.77 | 1.38 | 1227 | 3.16 | 0.18 | 0.762 | ok |
| 9 | 0 | 1 | 1 | 834 | 1.32 | 1.52 | 1.16 | 308 | 3.2 | 0.173 | 6.05 | ok |
| 9 | 0 | 1 | 1.5 | 834 | 1.3 | 1.49 | 1.14 | 98.6 | 3.33 | 0.174 | 6.27 | ok |
| 9 | 0 | 1 | 2 | 846 | 1.37 | 1.57 | 1.19 | 48.9 | 3.85 | 0.175 | 10.3 | ok |
| 9 | 0 | 1.5 | 0 | 822 | 1.17 | 1.32 | 1.04 | 1219 | 3.52 | 0.178 | 1.15 | ok |
| 9 | 0 | 1.5 | 1 | 834 | 0.937 | 1.07 | 0.827 | 305 | 3.55 | 0.161 | 6.44 | ok |
| 9 | 0 | 1.5 | 1.5 | 834 | 0.912 | 1.03 | 0.804 | 99.1 | 3.67 | 0.161 | 6.66 | ok |
| 9 | 0 | 1.5 | 2 | 846 | 0.981 | 1.12 | 0.861 | 48.4 | 4.19 | 0.161 | 10.7 | ok |
| 9 | 0 | 2 | 0 | 858 | 1.16 | 1.31 | 1.03 | 1218 | 4.99 | 0.174 | 2.28 | ok |
| 9 | 0 | 2 | 1 | 870 | 0.929 | 1.06 | 0.818 | 308 | 5 | 0.156 | 7.57 | ok |
| 9 | 0 | 2 | 1.5 | 870 | 0.904 | 1.03 | 0.795 | 100 | 5.13 | 0.155 | 7.79 | ok |
| 9 | 0 | 2 | 2 | 882 | 0.973 | 1.11 | 0.853 | 48.5 | 5.65 | 0.156 | 11.8 | ok |

The non-switching term is 0.4% to 6.3% of the energy per access over this memory, and it grows with r. The least delay at ss is 0.876 ns, and the leakage reaches 11.8 uA for (9,0) with k = 2.

## 4. Results for 2,048 bits

The table below lists every candidate of the 2,048-bit memory, whose shape (6,0) is the drawn decoder's. With r = 3 the predecode lines are the word lines, so that shape has no n chain and only four candidates. The table was typed out in the same way.

| r | c | n | k | devices | delay tt (ns) | delay ss (ns) | delay ff (ns) | rise ss (ps) | energy tt (pJ) | non-switching tt (pJ) | leakage (uA) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 3 | 0 | 0 | 86 | 3.75 | 4.17 | 3.35 | 9618 | 1.2 | 0.00514 | 0.104 | ok |
| 3 | 3 | 0 | 1 | 98 | 1.21 | 1.33 | 1.11 | 2303 | 1.24 | 0.0042 | 0.187 | ok |
| 3 | 3 | 0 | 1.5 | 98 | 0.63 | 0.704 | 0.563 | 648 | 1.38 | 0.0042 | 0.187 | ok |
| 3 | 3 | 0 | 2 | 110 | 0.565 | 0.646 | 0.496 | 271 | 1.93 | 0.00379 | 0.277 | ok |
| 4 | 2 | 0 | 0 | 202 | 2.15 | 2.42 | 1.9 | 4804 | 0.795 | 0.0128 | 0.353 | ok |
| 4 | 2 | 0 | 1 | 214 | 0.93 | 1.06 | 0.82 | 1146 | 0.838 | 0.0121 | 0.519 | ok |
| 4 | 2 | 0 | 1.5 | 214 | 0.665 | 0.771 | 0.572 | 321 | 0.973 | 0.0112 | 0.523 | ok |
| 4 | 2 | 0 | 2 | 226 | 0.679 | 0.797 | 0.578 | 118 | 1.51 | 0.011 | 0.675 | ok |
| 4 | 2 | 1 | 0 | 226 | 2.13 | 2.39 | 1.89 | 4803 | 0.872 | 0.0135 | 0.462 | ok |
| 4 | 2 | 1 | 1 | 238 | 0.913 | 1.03 | 0.809 | 1154 | 0.916 | 0.0118 | 0.628 | ok |
| 4 | 2 | 1 | 1.5 | 238 | 0.648 | 0.749 | 0.561 | 321 | 1.05 | 0.0115 | 0.632 | ok |
| 4 | 2 | 1 | 2 | 250 | 0.661 | 0.775 | 0.568 | 118 | 1.59 | 0.0112 | 0.784 | ok |
| 4 | 2 | 1.5 | 0 | 226 | 2.16 | 2.42 | 1.92 | 4804 | 1.09 | 0.015 | 0.722 | ok |
| 4 | 2 | 1.5 | 1 | 238 | 0.947 | 1.07 | 0.84 | 1154 | 1.13 | 0.00978 | 0.888 | ok |
| 4 | 2 | 1.5 | 1.5 | 238 | 0.682 | 0.781 | 0.592 | 319 | 1.27 | 0.0118 | 0.891 | ok |
| 4 | 2 | 1.5 | 2 | 250 | 0.696 | 0.807 | 0.599 | 117 | 1.81 | 0.0113 | 1.04 | ok |
| 4 | 2 | 2 | 0 | 250 | 2.25 | 2.53 | 2 | 4804 | 2.06 | 0.0139 | 1.48 | ok |
| 4 | 2 | 2 | 1 | 262 | 1.04 | 1.18 | 0.917 | 1154 | 2.08 | 0.0117 | 1.64 | ok |
| 4 | 2 | 2 | 1.5 | 262 | 0.771 | 0.889 | 0.669 | 319 | 2.22 | 0.0104 | 1.64 | ok |
| 4 | 2 | 2 | 2 | 274 | 0.785 | 0.915 | 0.676 | 117 | 2.76 | 0.0117 | 1.8 | ok |
| 5 | 1 | 0 | 0 | 254 | 1.34 | 1.53 | 1.17 | 2411 | 0.603 | 0.0148 | 0.365 | ok |
| 5 | 1 | 0 | 1 | 266 | 0.784 | 0.914 | 0.674 | 589 | 0.647 | 0.0142 | 0.696 | ok |
| 5 | 1 | 0 | 1.5 | 266 | 0.679 | 0.798 | 0.575 | 169 | 0.774 | 0.0126 | 0.706 | ok |
| 5 | 1 | 0 | 2 | 278 | 0.731 | 0.864 | 0.618 | 67.4 | 1.3 | 0.0126 | 0.984 | ok |
| 5 | 1 | 1 | 0 | 282 | 1.28 | 1.45 | 1.13 | 2408 | 0.683 | 0.0132 | 0.474 | ok |
| 5 | 1 | 1 | 1 | 294 | 0.723 | 0.838 | 0.628 | 584 | 0.726 | 0.0136 | 0.805 | ok |
| 5 | 1 | 1 | 1.5 | 294 | 0.618 | 0.721 | 0.529 | 169 | 0.854 | 0.0129 | 0.816 | ok |
| 5 | 1 | 1 | 2 | 306 | 0.669 | 0.788 | 0.571 | 68.6 | 1.38 | 0.0129 | 1.09 | ok |
| 5 | 1 | 1.5 | 0 | 282 | 1.29 | 1.46 | 1.14 | 2411 | 0.901 | 0.0299 | 0.734 | ok |
| 5 | 1 | 1.5 | 1 | 294 | 0.736 | 0.845 | 0.642 | 588 | 0.951 | 0.0169 | 1.06 | ok |
| 5 | 1 | 1.5 | 1.5 | 294 | 0.63 | 0.727 | 0.543 | 169 | 1.08 | 0.0123 | 1.08 | ok |
| 5 | 1 | 1.5 | 2 | 306 | 0.683 | 0.795 | 0.586 | 67.8 | 1.6 | 0.0131 | 1.35 | ok |
| 5 | 1 | 2 | 0 | 310 | 1.37 | 1.56 | 1.21 | 2409 | 1.86 | 0.0176 | 1.49 | ok |
| 5 | 1 | 2 | 1 | 322 | 0.819 | 0.945 | 0.713 | 583 | 1.91 | 0.0144 | 1.82 | ok |
| 5 | 1 | 2 | 1.5 | 322 | 0.713 | 0.828 | 0.615 | 169 | 2.03 | 0.0138 | 1.83 | ok |
| 5 | 1 | 2 | 2 | 334 | 0.766 | 0.895 | 0.657 | 67.6 | 2.55 | 0.0132 | 2.11 | ok |
| 6 | 0 | 0 | 0 | 268 | 1.01 | 1.17 | 0.875 | 1223 | 0.556 | 0.0146 | 0.378 | ok |
| 6 | 0 | 0 | 1 | 280 | 0.782 | 0.922 | 0.662 | 307 | 0.599 | 0.0128 | 1.04 | ok |
| 6 | 0 | 0 | 1.5 | 280 | 0.757 | 0.893 | 0.637 | 98.1 | 0.726 | 0.0138 | 1.06 | ok |
| 6 | 0 | 0 | 2 | 292 | 0.826 | 0.979 | 0.696 | 48.1 | 1.25 | 0.0129 | 1.59 | ok |
| 6 | 0 | 1 | 0 | 292 | 0.88 | 1.01 | 0.766 | 1214 | 0.635 | 0.0161 | 0.487 | ok |
| 6 | 0 | 1 | 1 | 304 | 0.654 | 0.767 | 0.56 | 304 | 0.679 | 0.0133 | 1.15 | ok |
| 6 | 0 | 1 | 1.5 | 304 | 0.626 | 0.734 | 0.535 | 98.7 | 0.804 | 0.0129 | 1.17 | ok |
| 6 | 0 | 1 | 2 | 316 | 0.698 | 0.821 | 0.595 | 48.4 | 1.32 | 0.0129 | 1.7 | ok |
| 6 | 0 | 1.5 | 0 | 292 | 0.869 | 0.989 | 0.76 | 1216 | 0.863 | 0.0159 | 0.746 | ok |
| 6 | 0 | 1.5 | 1 | 304 | 0.643 | 0.747 | 0.554 | 304 | 0.904 | 0.0141 | 1.41 | ok |
| 6 | 0 | 1.5 | 1.5 | 304 | 0.616 | 0.714 | 0.529 | 101 | 1.03 | 0.0131 | 1.43 | ok |
| 6 | 0 | 1.5 | 2 | 316 | 0.687 | 0.802 | 0.589 | 48.4 | 1.54 | 0.0129 | 1.96 | ok |
| 6 | 0 | 2 | 0 | 316 | 0.945 | 1.08 | 0.825 | 1221 | 1.82 | 0.0136 | 1.5 | ok |
| 6 | 0 | 2 | 1 | 328 | 0.718 | 0.838 | 0.619 | 308 | 1.86 | 0.014 | 2.16 | ok |
| 6 | 0 | 2 | 1.5 | 328 | 0.691 | 0.804 | 0.594 | 98.4 | 1.98 | 0.0129 | 2.19 | ok |
| 6 | 0 | 2 | 2 | 340 | 0.762 | 0.892 | 0.654 | 49 | 2.5 | 0.0132 | 2.71 | ok |

These figures are at the nominal supply and temperature. The specification's rows are held at the low supply and both temperature ends, where the pick screens them, and they are not judged here.
