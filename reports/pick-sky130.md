# Pick of the SKY130 row decoder

## 1. Design

The picked decoder is shape (6,0) of a 2,048-bit memory with 32-bit words, the drawn array of 64 word lines of 32 bitcells. It has two 3-to-8 predecoders, an n chain of value 1 after each predecoder output and a k chain of value 1.5 after each word-line NAND2. Every nmos is 0.15 um long, the word-line stage pmos 0.25 um and every other pmos 0.18 um. The design file `designs/rowdec6_sky130.tcl` holds these values, and its worst screened figures are compared with the limits of the locked specification in the table below.

| row | screened figure | limit | allowed after the 20% margin | conditions |
|---|---|---|---|---|
| delay | 0.992 ns | 1.5 ns | 1.2 ns | ss, 1.6 V, -40 C |
| rise | 130 ps | 400 ps | 320 ps | ss, 1.6 V, -40 C |
| energy | 1.005 pJ | 3.0 pJ | 2.4 pJ | tt, 1.95 V, 125 C |
| leakage | 1.17 uA | 10 uA | 8 uA | ff, 1.95 V, 125 C |

These are the path model's figures, not the drawn decoder's. The extracted decoder is slower, rises more slowly and draws more energy per access, and it misses the delay row at ss, 1.6 V and -40 C.

The predecode wires run in metal3 since commit 3093f68, in place of metal2, and the kit file gives their resistance and capacitance. Against the metal2 wires at commit a7a17f4, the screened delay of the pick rose from 0.986 ns by 0.7% and its energy from 0.994 pJ by 1.1%. Its rise fell from 136 ps by 4.6%, and its leakage did not move.

## 2. Run

The figures come from two runs at commit 2e0ccf0 on the 8-core machine while other work ran beside them, from the project's root with `PDK_ROOT=/opt/pdk`. The pick is `bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130 --jobs 3 --design build/pick/rowdec6_sky130.tcl`, which ran 80 ngspice runs of 16 candidates on 3 workers in 148.4 s. The design file it wrote differs from the committed one only in the command named in its first lines. The length study is `taskset -c 0-2 tclsh reports/pick_lengths.tcl build/lengths`, which runs the same screens on copies of the kit file with other channel lengths. The script passes no worker count, so each pick in it starts one worker per core that it sees, and `taskset` holds them to 3, and its six settings took 1,142 s. The tables below were printed by `tclsh reports/pick_tables.tcl screens build/runs/pick-sky130-2048-32-r6_c0/screens.csv` and `tclsh reports/pick_tables.tcl lengths build/lengths`.

## 3. Screens

Each candidate runs the access path of the sizing tool at five conditions, given in the table below. The conditions are the worst points of the specification's rows. At 1.6 V on SKY130 the cold end is the slower one, and both ends are screened. The pick reads the limits from `signoff/rowdec6_sky130.limits.toml` and stops when a screen falls outside the supplies, temperatures or process corners of its row.

| screen | process | supply | temperature | figures |
|---|---|---|---|---|
| slow_cold | ss | 1.6 V | -40 C | delay, rise |
| slow_hot | ss | 1.6 V | 125 C | delay, rise |
| typical_cold | tt | 1.95 V | -40 C | energy |
| typical_hot | tt | 1.95 V | 125 C | energy |
| fast_hot | ff | 1.95 V | 125 C | leakage |

A candidate passes when the worst of each figure over its screens stays at or under its limit less the margin of the kit file, `pick_margin_pct = 20`. The margin equals the band that the delay_error row allows between the extracted delay and the tool's prediction. The pick is the passing candidate of least energy, and delay breaks a tie.

## 4. Candidates of (6,0)

The screens of all 16 candidates at the kit file's lengths are listed below. The hull column marks the candidates that are not dominated in the screened energy and the screened delay. Four candidates pass every screen. Every candidate with k = 0 or k = 1 misses the rise row, and n = 2 with k of 1 or more misses the energy row. The pick, n = 1 and k = 1.5, lies on the hull. With the metal3 wires every delay and energy moved by less than 2%, while the rises moved by up to about 5% in either direction, that of the pick down and that of n = 2 and k = 1.5 up. No verdict and no hull mark changed.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | rise ss (ps) | energy tt (pJ) | leakage ff (uA) | verdict | hull | pick |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1.76 | 1.36 | 1728 | 0.695 | 0.378 | fail | yes | no |
| 0 | 1 | 1.35 | 1.11 | 448 | 0.75 | 1.04 | fail | yes | no |
| 0 | 1.5 | 1.3 | 1.07 | 136 | 0.914 | 1.06 | fail | no | no |
| 0 | 2 | 1.4 | 1.19 | 61.6 | 1.59 | 1.59 | fail | no | no |
| 1 | 0 | 1.44 | 1.19 | 1727 | 0.791 | 0.487 | fail | no | no |
| 1 | 1 | 1.04 | 0.945 | 444 | 0.846 | 1.15 | fail | yes | no |
| 1 | 1.5 | 0.992 | 0.903 | 130 | 1 | 1.17 | pass | yes | yes |
| 1 | 2 | 1.1 | 1.02 | 62.8 | 1.68 | 1.7 | pass | no | no |
| 1.5 | 0 | 1.4 | 1.15 | 1727 | 1.08 | 0.746 | fail | no | no |
| 1.5 | 1 | 1 | 0.911 | 447 | 1.14 | 1.41 | fail | no | no |
| 1.5 | 1.5 | 0.951 | 0.866 | 134 | 1.3 | 1.43 | pass | yes | no |
| 1.5 | 2 | 1.05 | 0.986 | 64.2 | 1.97 | 1.96 | pass | no | no |
| 2 | 0 | 1.51 | 1.27 | 1728 | 2.38 | 1.5 | fail | no | no |
| 2 | 1 | 1.11 | 1.03 | 440 | 2.42 | 2.16 | fail | no | no |
| 2 | 1.5 | 1.06 | 0.988 | 136 | 2.59 | 2.19 | fail | no | no |
| 2 | 2 | 1.16 | 1.11 | 62 | 3.26 | 2.71 | fail | no | no |

## 5. Channel lengths

Six settings of the channel lengths were screened on all 16 candidates, and their outcome is summarised below. The kit file's setting was kept. With the metal3 wires each setting keeps its passing count, its pick, its leakages and its verdicts, and its delays moved by 2.6% at most.

| setting | nmos L (um) | word-line pmos L (um) | other pmos L (um) | passing candidates | pick |
|---|---|---|---|---|---|
| minimum | 0.15 | 0.15 | 0.15 | 0 | none |
| short | 0.15 | 0.18 | 0.18 | 6 | r6_c0_n1_k1 |
| kit | 0.15 | 0.25 | 0.18 | 4 | r6_c0_n1_k1.5 |
| long | 0.15 | 0.25 | 0.25 | 0 | none |
| fast_other | 0.15 | 0.25 | 0.15 | 0 | none |
| long_nmos | 0.18 | 0.25 | 0.18 | 4 | r6_c0_n1_k1.5 |

The setting with every device at the minimum leaks 13.8 to 663 uA, and the leakage grows with k, since each idle word line holds the pmos of its k chain off. The settings with every pmos at 0.25 um, or with the other pmos at 0.15 um, leave no candidate that passes, the first on delay and the second on leakage. An nmos of 0.18 um lowers the leakage by 1 to 6% and adds 3 to 8% to the delay at ss, 1.6 V and -40 C, so every nmos stays at 0.15 um. With the metal2 wires the added delay was 4 to 8%.

Two settings remain. With every pmos at 0.18 um, the pick would be n = 1 and k = 1, at 0.959 ns, 1.54 uA and 0.841 pJ. Its rise of 311 ps, 1.5 ps lower than with the metal2 wires, lies 3% under the 320 ps allowed, which leaves nothing for the extracted word line. The design review gives 7.6 uA for the whole decoder with n = 1.5 and k = 1.5 at 0.18 um, where the tool reads 2.99 uA at this setting. The tool's leakage has not yet been compared with a static run of the full decoder, so that gap is open. The kit file's setting, with 0.25 um on the word-line stage pmos, picks n = 1 and k = 1.5 with the figures of section 1. It keeps the leakage under the allowed 8 uA even if the tool reads 2.5 times low, and costs 0.035 ns of delay against the same candidate at 0.18 um.

### 5.1 Setting minimum

All devices at the kit minimum of 0.15 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.14 | 0.937 | 13.8 | fail | rise, leakage |
| 0 | 1 | 0.989 | 0.852 | 47.5 | fail | leakage |
| 0 | 1.5 | 0.981 | 0.839 | 149 | fail | leakage |
| 0 | 2 | 1.08 | 0.948 | 542 | fail | leakage |
| 1 | 0 | 0.919 | 0.816 | 21.5 | fail | rise, leakage |
| 1 | 1 | 0.766 | 0.733 | 55.2 | fail | leakage |
| 1 | 1.5 | 0.757 | 0.718 | 156 | fail | leakage |
| 1 | 2 | 0.853 | 0.828 | 550 | fail | leakage |
| 1.5 | 0 | 0.886 | 0.785 | 44.7 | fail | rise, leakage |
| 1.5 | 1 | 0.731 | 0.698 | 78.4 | fail | leakage |
| 1.5 | 1.5 | 0.724 | 0.682 | 180 | fail | leakage |
| 1.5 | 2 | 0.82 | 0.793 | 573 | fail | leakage |
| 2 | 0 | 0.971 | 0.891 | 135 | fail | rise, leakage |
| 2 | 1 | 0.818 | 0.806 | 169 | fail | energy, leakage |
| 2 | 1.5 | 0.809 | 0.789 | 270 | fail | energy, leakage |
| 2 | 2 | 0.907 | 0.9 | 663 | fail | energy, leakage |

### 5.2 Setting short

Every pmos at 0.18 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.49 | 1.18 | 1.02 | fail | delay, rise |
| 0 | 1 | 1.27 | 1.05 | 1.43 | fail | delay |
| 0 | 1.5 | 1.27 | 1.04 | 2.62 | fail | delay |
| 0 | 2 | 1.38 | 1.17 | 5.73 | fail | delay |
| 1 | 0 | 1.19 | 1 | 1.13 | fail | rise |
| 1 | 1 | 0.959 | 0.882 | 1.54 | pass |  |
| 1 | 1.5 | 0.957 | 0.873 | 2.73 | pass |  |
| 1 | 2 | 1.07 | 0.998 | 5.84 | pass |  |
| 1.5 | 0 | 1.14 | 0.971 | 1.39 | fail | rise |
| 1.5 | 1 | 0.919 | 0.848 | 1.8 | pass |  |
| 1.5 | 1.5 | 0.917 | 0.836 | 2.99 | pass |  |
| 1.5 | 2 | 1.03 | 0.964 | 6.1 | pass |  |
| 2 | 0 | 1.25 | 1.09 | 2.14 | fail | delay, rise |
| 2 | 1 | 1.03 | 0.969 | 2.55 | fail | energy |
| 2 | 1.5 | 1.02 | 0.958 | 3.74 | fail | energy |
| 2 | 2 | 1.14 | 1.08 | 6.85 | fail | energy |

### 5.3 Setting kit

The kit file's lengths, 0.25 um on the word-line stage pmos and 0.18 um on every other pmos. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.76 | 1.36 | 0.378 | fail | delay, rise |
| 0 | 1 | 1.35 | 1.11 | 1.04 | fail | delay, rise |
| 0 | 1.5 | 1.3 | 1.07 | 1.06 | fail | delay |
| 0 | 2 | 1.4 | 1.19 | 1.59 | fail | delay |
| 1 | 0 | 1.44 | 1.19 | 0.487 | fail | delay, rise |
| 1 | 1 | 1.04 | 0.945 | 1.15 | fail | rise |
| 1 | 1.5 | 0.992 | 0.903 | 1.17 | pass |  |
| 1 | 2 | 1.1 | 1.02 | 1.7 | pass |  |
| 1.5 | 0 | 1.4 | 1.15 | 0.746 | fail | delay, rise |
| 1.5 | 1 | 1 | 0.911 | 1.41 | fail | rise |
| 1.5 | 1.5 | 0.951 | 0.866 | 1.43 | pass |  |
| 1.5 | 2 | 1.05 | 0.986 | 1.96 | pass |  |
| 2 | 0 | 1.51 | 1.27 | 1.5 | fail | delay, rise |
| 2 | 1 | 1.11 | 1.03 | 2.16 | fail | rise, energy |
| 2 | 1.5 | 1.06 | 0.988 | 2.19 | fail | energy |
| 2 | 2 | 1.16 | 1.11 | 2.71 | fail | energy |

### 5.4 Setting long

Every pmos at 0.25 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 2.26 | 1.72 | 0.00996 | fail | delay, rise |
| 0 | 1 | 1.9 | 1.52 | 0.0172 | fail | delay, rise |
| 0 | 1.5 | 1.92 | 1.53 | 0.0462 | fail | delay |
| 0 | 2 | 2.07 | 1.69 | 0.158 | fail | delay |
| 1 | 0 | 1.75 | 1.43 | 0.0124 | fail | delay, rise |
| 1 | 1 | 1.39 | 1.22 | 0.0196 | fail | delay, rise |
| 1 | 1.5 | 1.41 | 1.24 | 0.0486 | fail | delay |
| 1 | 2 | 1.56 | 1.4 | 0.16 | fail | delay |
| 1.5 | 0 | 1.71 | 1.4 | 0.021 | fail | delay, rise |
| 1.5 | 1 | 1.36 | 1.2 | 0.0282 | fail | delay, rise |
| 1.5 | 1.5 | 1.37 | 1.21 | 0.0573 | fail | delay |
| 1.5 | 2 | 1.53 | 1.37 | 0.169 | fail | delay |
| 2 | 0 | 1.85 | 1.55 | 0.0562 | fail | delay, rise, energy |
| 2 | 1 | 1.49 | 1.35 | 0.0634 | fail | delay, rise, energy |
| 2 | 1.5 | 1.51 | 1.36 | 0.0924 | fail | delay, energy |
| 2 | 2 | 1.66 | 1.52 | 0.204 | fail | delay, energy |

### 5.5 Setting fast_other

The word-line stage pmos at 0.25 um and every other pmos at the minimum. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.53 | 1.22 | 5.02 | fail | delay, rise |
| 0 | 1 | 1.11 | 0.947 | 13.9 | fail | rise, leakage |
| 0 | 1.5 | 1.03 | 0.885 | 14.4 | fail | leakage |
| 0 | 2 | 1.11 | 0.981 | 49.8 | fail | leakage |
| 1 | 0 | 1.3 | 1.08 | 12.8 | fail | delay, rise, leakage |
| 1 | 1 | 0.888 | 0.827 | 21.7 | fail | rise, leakage |
| 1 | 1.5 | 0.807 | 0.763 | 22.1 | fail | leakage |
| 1 | 2 | 0.887 | 0.86 | 57.5 | fail | leakage |
| 1.5 | 0 | 1.27 | 1.05 | 35.9 | fail | delay, rise, leakage |
| 1.5 | 1 | 0.851 | 0.791 | 44.9 | fail | rise, leakage |
| 1.5 | 1.5 | 0.775 | 0.728 | 45.3 | fail | leakage |
| 1.5 | 2 | 0.854 | 0.826 | 80.7 | fail | leakage |
| 2 | 0 | 1.36 | 1.15 | 126 | fail | delay, rise, energy, leakage |
| 2 | 1 | 0.94 | 0.898 | 135 | fail | rise, energy, leakage |
| 2 | 1.5 | 0.859 | 0.835 | 136 | fail | energy, leakage |
| 2 | 2 | 0.941 | 0.933 | 171 | fail | energy, leakage |

### 5.6 Setting long_nmos

The kit file's pmos lengths with every nmos at 0.18 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.81 | 1.41 | 0.373 | fail | delay, rise |
| 0 | 1 | 1.42 | 1.18 | 1.03 | fail | delay, rise |
| 0 | 1.5 | 1.37 | 1.14 | 1.04 | fail | delay |
| 0 | 2 | 1.49 | 1.28 | 1.49 | fail | delay |
| 1 | 0 | 1.49 | 1.25 | 0.481 | fail | delay, rise |
| 1 | 1 | 1.1 | 1.03 | 1.14 | fail | rise |
| 1 | 1.5 | 1.06 | 0.985 | 1.14 | pass |  |
| 1 | 2 | 1.18 | 1.12 | 1.6 | pass |  |
| 1.5 | 0 | 1.46 | 1.21 | 0.735 | fail | delay, rise |
| 1.5 | 1 | 1.07 | 0.99 | 1.39 | fail | rise |
| 1.5 | 1.5 | 1.03 | 0.947 | 1.4 | pass |  |
| 1.5 | 2 | 1.14 | 1.08 | 1.85 | pass |  |
| 2 | 0 | 1.57 | 1.35 | 1.46 | fail | delay, rise, energy |
| 2 | 1 | 1.18 | 1.13 | 2.12 | fail | rise, energy |
| 2 | 1.5 | 1.14 | 1.09 | 2.12 | fail | energy |
| 2 | 2 | 1.25 | 1.22 | 2.58 | fail | delay, energy |

## 6. What these figures leave out

The screens run the path netlist of the sizing tool, so the limits of that model apply to every figure here. The wire values are the kit file's hand calculation, without the extracted wiring of the cells, and the access transistors of the word-line load have their drain and source at ground. The glitch row is not screened, because the path netlist does not carry the idle word lines with their k chains. The leakage has no second simulation yet. The pending list holds each of these items until the benches and the full-decoder acceptance run.
