# Cost of a channel run

A channel run is a transient of about 1,150 sg13_hv and sg13_lv devices, every one a PSP 103 model loaded through OSDI, plus the d_cosim phase generator. This note records where the time goes, what we tried to cut it, and what stays. Every figure is from ngspice 45 on this machine with one thread a run and up to eight runs at once. CPU times under full load are about 20% above those of a run alone, so the figures compare only within one batch.

## Where the time goes

We profiled the first 3.5 us of the tt function deck (supply ramp, reset, and 1.9 us of fast-mode sampling) with the 20-device shifter, the gear method and `xtrtol=5`.

| quantity | value |
| --- | --- |
| CPU time | 278 s |
| timepoints | 5,441 |
| Newton iterations | 18,413 (3.4 a timepoint) |
| time an iteration | 15 ms |
| share of CPU in the PSP model (`perf record`) | 65% (`eval` 49%, `pow`, `log` and `exp` 14%, loading 6%) |

The matrix solution (KLU) and the event queue take little, so the cost is the number of device evaluations: devices times iterations.

In steady fast-mode sampling there are 54 timepoints a tick (median step 0.10 ns, half the steps under 0.1 ns). Folded over one sample of eight ticks they fall in two kinds of cluster.

- Each clock edge, rising or falling, costs about 10.5 timepoints. The clock source's 1 ns edges are breakpoints, and after each breakpoint ngspice cuts the step to a tenth of the previous one (0.08 ns after the end of an edge) and then doubles it back to 10 ns. These points are quiet, one or two iterations each.
- Each of the six line-switching instants costs 45 to 50 timepoints, of which about 40 fall within 1.5 ns. The d_cosim output bridges have 150 ps edges, whose two breakpoints cut the step to 15 ps. Then the shifters flip their latches and output buffers, the transmission gates share charge with the caps, and the step stays at 20 to 60 ps under the truncation-error limit of the shifter and gate charges. These points take four to five iterations each.

In slow mode the clock is the same 32 MHz, but a line switches four times less often. The tt run of rej_fs8_slow (trapezoidal method) had 28 timepoints a tick, 21 of them at clock edges, and 47 ms of CPU a timepoint against 53 ms in fast mode.

## What we tried

Each try ran the same 3.5 us (first table) or the whole tt function bench (second table).

| change | CPU s | timepoints | iterations | result |
| --- | --- | --- | --- | --- |
| none (gear, xtrtol 5, 20-device shifter) | 278 | 5,441 | 18,413 | reference |
| trapezoidal method | 207 | 4,186 | 14,176 | see the function figures below |
| xtrtol 7 | 251 | 4,861 | 16,339 | |
| trapezoidal method, xtrtol 7 | 196 | 3,755 | 12,559 | see the function figures below |
| chgtol 1e-13 | | | | stopped at 20 ns in the supply ramp |
| trapezoidal method, xtrtol 10 | | | | stopped at 0.32 us, wt_pgood flipping |
| trapezoidal method, xtrtol 7, reltol 2e-3 | | | | stopped at 22 ns in the supply ramp |
| abstol 1e-10, vntol 1e-5 | 269 | 5,439 | 18,048 | 3% |
| bridge edges 500 ps | 287 | 5,515 | 19,286 | slower |
| clock from a digital oscillator through a DAC bridge | 239 | 2,656 | 10,837 | threshold crossing up to 0.5 ns late, varying with the step |
| 16-device shifter, gear, xtrtol 7 | 185 | 5,010 | 16,875 | 11 ms an iteration |

| function bench at tt | CPU s | timepoints | ripple rejection | DC gain |
| --- | --- | --- | --- | --- |
| reference, 13.5 us | 1,543 | 27,476 | 63.519 dB | -0.0089 dB |
| trapezoidal method, xtrtol 7, 13.5 us | 907 | 17,669 | 62.503 dB | +0.0064 dB |
| 16-device shifter, closed feedback shifters, input ramp (gear, xtrtol 5), 13.5 us | 1,365 | 27,080 | 64.154 dB | -0.0032 dB |
| as above, 12.5 us | 1,314 | 24,909 | 64.142 dB | -0.0032 dB |
| as above with the trapezoidal method, 12.5 us | 1,039 | 19,674 | 66.503 dB | -0.0065 dB |

The trapezoidal method moves the rejection by 1.0 to 2.4 dB, so it is not kept; the solver settings stay at gear with `xtrtol=5`. Looser charge and relative tolerances stop the run where a latch resolves within one long step, and the clock through a DAC bridge lets the sampling edge wander with the step, so neither is kept either. Moving the end of the function record from 13.5 to 12.5 us reads the first 16 valid outputs in place of the last 16 and moves the rejection by 0.012 dB, so it is kept.

## What we kept

- wt_lvlshift went from 20 to 16 devices. Its q-side pull-down takes the logic output itself, which drops the second input inverter, and its force device takes the enable's complement from wt_pgood, which drops the enable inverter from each of the 55 shifters. At sf, -40 C, vdd 3.6 V and vddd 1.08 V (the lvlshift bench) the delay is 0.86 ns (0.98 ns before), the rise-to-fall skew 0.107 ns (0.112 ns) and the load spread 0.132 ns (0.132 ns). The channel has 1,266 MOS devices, 880 of them in shifters.
- The function record ends at 12.5 us, and the fast rejection tones start after sample 28, right after the two DC reads, so their records end at 14.8 us (21.25 us with the second fs/2 phase).

A fast function run now takes about 1,310 CPU s under full load against the reference's 1,540, far from the plan's 240 s. The limit is the device evaluations at the six switching instants of each sample, which we have not found a way to reduce without changing the design or the accuracy. The next candidates are a clock whose edges do not leave ngspice's step at a tenth after each breakpoint while keeping the sampling edge fixed (worth about a third of the timepoints in fast mode and three quarters in slow mode), and fewer devices per shifter through complementary logic outputs.

## What runs in CI

With one fast run at 22 to 26 CPU minutes, `signoff run` runs the function bench at three corners with its planted fault, rej_fs8_fast at three corners with its eight mismatch samples, mode_change (a slow power-up over a 10 us ramp and a slow-to-fast change, 44.5 us) and rej_harmonics_fast (tones at 7fs/8 and 3fs/8 with the sampling-edge skew, 14.8 us) at three corners, and the block benches (pm, bias, noise). The other channel benches stay in benches/long_runs.toml, run with `make long BENCH=NAME CORNER=CORNER`, and their rows stand in signoff/pending with their best figures. CI took 57.8 minutes on 8 cores before mode_change and rej_harmonics_fast were added and pm was built from the real cells. On commit d9f6728 it took 108.1 minutes: mode_change took 2,442 to 2,630 CPU s a corner (56,536 to 59,328 timepoints), rej_harmonics_fast 1,462 to 1,578, and pm 1,107 to 1,444. signoff starts the runs in the order of the specification's rows, so the two project benches started last and set the end.

## Phase-margin and noise benches

The pm and noise benches run no transient. They hold the channel in one phase with static lines and run AC and noise analyses, so their cost is the operating point. The PSP models' first Newton step usually meets a singular matrix (an internal node of an amplifier's input pair), ngspice falls back to dynamic gmin stepping, and it does so again for every AC and noise analysis, since each one solves its operating point from scratch. We profiled decks of the unchanged tree (commit 2614131) and of the new one (c49eb96) at tt with `rusage`.

| run | equations | iterations | CPU s |
| --- | --- | --- | --- |
| three of the old deck's copies (one a state), op by gmin stepping | about 8,500 | 3,466 | 32.0 (load 28.5) |
| the same three copies, AC sweep of 110 points after the op | | | 0.49 |
| old pm deck at vref, 18 copies (9 cases, each with a voltage and a current copy) | 51,049 | | about 200 (wall, from the log times) |
| the same 18 copies started from 3,714 nodesets | 51,049 | 20 | 237 (load 227) |
| new pm seed of state a, op by gmin stepping | | 2,423 | 7.4 (8.6 with start-up) |
| new pm seed of state b, from state a's nodesets | | 19 | 0.18 (1.4 with start-up) |
| new pm deck, state a at vref + 1 V, four AC runs from the seed's nodesets | | 18 a run | 1.3 (2.5 with start-up) |

Every copy of one state has the same DC circuit, since the injection sources carry no DC, so the old pm deck solved each state's operating point six times over, and six decks did it again for each bias and level. Nodesets do not help a deck that large: ngspice clears the row of every nodeset node by searching all nodes, at every initial iteration, so the 20 Newton steps of the 18-copy deck took longer than gmin stepping.

The benches now run as follows.

- pm holds one copy of each state with a voltage and a current injection source at every amplifier's output. An idle source is a short or an open, so each case is one AC run with 1 V on its voltage source and one with 1 A on its current source, on the same copy.
- For each bias an op-only seed of state a solves by gmin stepping and writes its node voltages (the PSP internal nodes take no nodeset). The seeds of states b and reset start from them, renamed for their copy, and converge in 19 Newton steps at tt. Every AC run of a state and bias, at vref and at vref ± 1 V, starts from that state's seed. Nodesets from full bias did not take quarter bias (every AC run fell back to gmin stepping), so each bias has its own gmin-stepped seed.
- The AC runs of pm solve their operating point to reltol 1e-4. At the default 1e-3, Newton started from vref's nodesets stopped short of the vref + 1 V solution and moved the ss_cold margins by up to 0.028 degrees (sum_hold at full bias, 76.152 to 76.180).
- noise runs an op-only seed first for each state deck and for the switch check, and their AC and noise analyses start from it.
- A run whose operating point falls back to a transient one fails the bench, as does a seed whose op does.

Tian's two halves now come from two operating points solved from the same nodesets rather than one shared solution. They agree within the Newton tolerance.

The runs below compare the old tree (2614131) and the new one (c49eb96 for pm, 704019f for noise, whose bench is unchanged since) with `signoff sim signoff/whisper_tap.toml BENCH --corner C`. Other workers shared the machine, and CPU time moved with their load: the old pm at tt took 841.0 s in one run and 1,151.5 s in another, with the same figures. Each pair ran within the same hour, mostly one run after the other. Only the second noise pair ran at once.

| bench, corner | old CPU s | new CPU s | ratio | largest change of a printed figure |
| --- | --- | --- | --- | --- |
| pm, tt | 841.0 and 1,151.5 | 90.2 | 9.3 to 12.8 | none |
| pm, ff_hot | 874.0 | 83.8 | 10.4 | pm 0.002 deg (74.512 to 74.510), fc 0.001 MHz, gm 0.01 dB |
| pm, ss_cold | 1,313.7 | 96.8 | 13.6 | none |
| noise, tt, first pair | 108.2 | 37.6 | 2.9 | none (noise_uvrms 179.01) |
| noise, tt, second pair, at once | 155.8 | 50.7 | 3.1 | none |
| noise, ff_hot | 109.8 | 45.7 | 2.4 | none (noise_uvrms 218.41) |

Every figure is printed in the same order as before (159 for pm, 37 for noise), and we hold the new bench to 0.01 degrees, 0.01 MHz and 0.01 dB of the old one for pm and to the printed 0.01 uVrms for noise. CI took 1,107 to 1,444 CPU s a corner for the old pm, so at these ratios the new pm should take about 80 to 160 s a corner there. We have no CI figure for the old noise bench, which took 108 to 162 s here.
