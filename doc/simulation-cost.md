# Cost of a channel run

A channel run is a transient of about 1,190 sg13_hv and sg13_lv devices, every one a PSP 103 model loaded through OSDI, plus the d_cosim phase generator. This note records where the time goes, what we tried to cut it, and what stays. Every figure is from ngspice 45 on this machine with one thread a run and up to eight runs at once. CPU times under full load are about 20% above those of a run alone, so the figures compare only within one batch.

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
| reference of a later batch (2614131: 16-device shifter, gear, xtrtol 5) | 192.2 | 5,423 | 18,031 | reference of the row below |
| 15 and 14-device shifters (line-driven p-side pull-down), same batch | 179.5 | 5,407 | 17,871 | 0.934 of its reference, 10.0 ms an iteration against 10.7 |

| function bench at tt | CPU s | timepoints | ripple rejection | DC gain |
| --- | --- | --- | --- | --- |
| reference, 13.5 us | 1,543 | 27,476 | 63.519 dB | -0.0089 dB |
| trapezoidal method, xtrtol 7, 13.5 us | 907 | 17,669 | 62.503 dB | +0.0064 dB |
| 16-device shifter, closed feedback shifters, input ramp (gear, xtrtol 5), 13.5 us | 1,365 | 27,080 | 64.154 dB | -0.0032 dB |
| as above, 12.5 us | 1,314 | 24,909 | 64.142 dB | -0.0032 dB |
| as above with the trapezoidal method, 12.5 us | 1,039 | 19,674 | 66.503 dB | -0.0065 dB |
| reference of a later batch (2614131), 12.5 us | 903.1 | 24,737 | 63.293 dB | -0.0081 dB |
| 15 and 14-device shifters, same batch, 12.5 us | 851.4 | 24,769 | 65.626 dB | -0.0127 dB |
| reference of a later batch (a8d4a96: 15 and 14-device shifters, clock marks), 12.5 us | 926.9 | 19,844 | 64.312 dB | -0.0099 dB |
| xtrtol 7, same batch, 12.5 us | 844.9 | 17,616 | 49.883 dB | -0.0090 dB |

The trapezoidal method moves the rejection by 1.0 to 2.4 dB and xtrtol 7 by 14.4 dB, so neither is kept; the solver settings stay at gear with `xtrtol=5`. Looser charge and relative tolerances stop the run where a latch resolves within one long step, and the clock through a DAC bridge lets the sampling edge wander with the step, so neither is kept either. Moving the end of the function record from 13.5 to 12.5 us reads the first 16 valid outputs in place of the last 16 and moves the rejection by 0.012 dB, so it is kept.

## Clock edges

The phase generator's input bridge sees a clk edge at the first accepted timepoint past vddd/2. With the pulse clock each edge set two breakpoints, so the step was cut to a tenth twice an edge, and which timepoint came first after the crossing depended on the step carried into the edge. The sampling instants then moved by 0.30 ns (the failure note on the clock edge's timepoints has the pattern). The clock is now a behavioural source with the same 1 ns edges, whose corners set no breakpoints, and clock_marks sets one breakpoint 1 ps after each edge crosses vddd/2. A quiet tick then takes 10 timepoints, against 17 to 21 with the pulse clock.

We ran each try on the first 3.5 us of the tt function deck (fast mode) and on its first 6 us with fast=0 (slow mode), two ngspice runs at a time, with the unchanged deck of commit 2614131 as the reference. The spread of the sampling instants is the latest minus the earliest offset of an instant from the tick grid (`measure.post instants`), and the edges' spread is the same for the first timepoint past vddd/2 on each clk edge. Ratios are against the reference of the same batch.

| clock | mode | batch | CPU s | timepoints | iterations | sampling instants spread | rising, falling edges spread |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pulse, 1 ns edges (reference) | fast | 1 | 201.1 | 5,423 | 18,031 | 300 ps | 471 ps, 245 ps |
| marks on both edges | fast | 1 | 178.4 (0.887) | 4,298 (0.793) | 16,194 (0.898) | 0.00 ps | 0.0 ps, 0.0 ps |
| pulse, 1 ns edges (reference) | slow | 2 | 182.8 | 5,995 | 17,734 | 300 ps | 342 ps, 164 ps |
| marks on both edges | slow | 2 | 141.3 (0.773) | 3,735 (0.623) | 13,748 (0.775) | 0.00 ps | 0.0 ps, 0.0 ps |
| pulse, 1 ns edges (reference) | fast | 3 | 257.7 | 5,423 | 18,031 | 300 ps | 471 ps, 245 ps |
| marks on rising edges only | fast | 3 | 219.4 (0.851) | 3,908 (0.721) | 15,436 (0.856) | 0.00 ps | 0.0 ps, 9,887 ps |
| pulse, 1 ns edges (reference) | slow | 3 | 262.9 | 5,995 | 17,734 | 300 ps | 342 ps, 164 ps |
| marks on rising edges only | slow | 3 | 185.2 (0.704) | 3,010 (0.502) | 12,315 (0.694) | 0.00 ps | 0.0 ps, 9,245 ps |

Marks on the rising edges alone save more, and the logic's flip-flops act on rising edges only, but the falling edge is then seen up to 9.9 ns late and the clock gate's latch opens on it. That try is not kept. Batch 3 ran on a busier machine, so its CPU figures compare only with each other; its timepoints and iterations repeat exactly from run to run.

The whole function bench at tt (`signoff sim signoff/whisper_tap.toml function --corner tt`) ran with the marks (commit 03f398d) beside the reference (commit 2614131).

| function bench at tt, 12.5 us | CPU s | timepoints | iterations | ripple rejection | DC gain | sampling instants spread |
| --- | --- | --- | --- | --- | --- | --- |
| reference, pulse clock | 892.7 | 24,737 | 83,699 | 63.293 dB | -0.0081 dB | 300 ps |
| marks on both edges | 840.3 (0.941) | 20,744 (0.839) | 78,255 (0.935) | 63.303 dB | -0.0104 dB | 0.00 ps |

Fast mode gains less than slow mode, because the timepoints that the marks save are quiet ones of one or two iterations, while the six line-switching instants of each sample take four to five iterations a timepoint and stay as they were.

## What we kept

- wt_lvlshift went from 20 to 16 devices. Its q-side pull-down takes the logic output itself, which drops the second input inverter, and its force device takes the enable's complement from wt_pgood, which drops the enable inverter from each of the 55 shifters. At sf, -40 C, vdd 3.6 V and vddd 1.08 V (the lvlshift bench) the delay is 0.86 ns (0.98 ns before), the rise-to-fall skew 0.107 ns (0.112 ns) and the load spread 0.132 ns (0.132 ns).
- wt_lvlshift then went to 15 devices and wt_lvlshift_closed to 14. The p-side pull-down has its gate on vddd and its source on the logic line, through an enable device, so it conducts only while the line is low and the last input inverter is gone. The channel has 1,187 MOS devices, 801 of them in the 31 open and 24 closed shifters (1,266 and 880 before). A 10-device shifter with one output stage and the 15-device shifter without the enable device in the line's path both failed on the block, and each has a failure note. Note that each logic line now sinks the p node's charge and the keeper's fight current through xline and xpullp while the latch flips. The d_cosim output bridge is an ideal source, so the drive of the standard-cell output that feeds a shifter has not been checked against that current.

| lvlshift bench, wt_lvlshift | delay | rise-to-fall skew | load spread |
| --- | --- | --- | --- |
| sf, -40 C, 3.6 V, vddd 1.08 V | 1.036 ns (0.864) | 0.060 ns (0.107) | 0.132 ns (0.132) |
| tt | 0.884 ns (0.879) | 0.181 ns (0.196) | 0.155 ns (0.155) |
| ss_cold | 1.102 ns (1.071) | 0.171 ns (0.185) | 0.176 ns (0.176) |
| ff_hot | 0.852 ns (0.843) | 0.194 ns (0.218) | 0.150 ns (0.151) |

  The figures come from `signoff sim` of the lvlshift bench through a scratch configuration that adds the bench and an sf corner, on ebb226b, and those in parentheses from the same run on 2614131. The falling line edge is slower through the series enable device, and the skew is lower because the p side no longer waits for an input inverter. wt_lvlshift_closed, on a copy of the bench, gives 1.024 ns, 0.083 ns and 0.132 ns at sf, -40 C (0.953, 0.112 and 0.133 ns before) and 0.897, 0.209 and 0.155 ns at tt (0.936, 0.212 and 0.155 ns). Static current stays below 3 nA from vdd at every corner and drops from vddd, and the disabled and supply-ramp figures are within 1 mV of the old ones.
- In the same batch as a reference run of 2614131, the whole function bench at tt (`signoff sim signoff/whisper_tap.toml function --corner tt` on ebb226b) took 0.943 of the reference's CPU time (table above, 83,196 iterations against 83,699), and rej_harmonics_fast at tt took 1,250.1 CPU s against 1,345.1 (0.929, 29,210 timepoints against 29,150, 98,524 iterations against 99,391). The rejection at 7fs/8 is 58.826 dB (61.013 dB), at 3fs/8 72.408 dB (74.297 dB), and the sampling-edge skew 0.028 ns (0.055 ns). The ripple rejection of the function bench rose to 65.626 dB (63.293 dB) and its DC gain moved from -0.0081 to -0.0127 dB.
- The channel clock is a behavioural source with one breakpoint on each edge (clock_marks), which holds the sampling instants to the tick grid and cuts a run by 6% of CPU in fast mode and 23% in slow mode.
- The function record ends at 12.5 us, and the fast rejection tones start after sample 28, right after the two DC reads, so their records end at 14.8 us (21.25 us with the second fs/2 phase).

A fast function run took about 1,310 CPU s under full load against the reference's 1,540 with the 16-device shifter. The line-driven pull-down and the clock marks each take about 6% off that in fast mode, still far from the plan's 240 s. The limit is the device evaluations at the six switching instants of each sample, which we have not found a way to reduce without changing the design or the accuracy. With the clock marks a quiet tick costs 10 timepoints, so what is left in fast mode is the switching instants. Complementary logic outputs alone would not get there, because a shifter with one output stage skews its gate edges (see the failure note on it).

## Cost of a simulated microsecond

The aim was a fast and a slow microsecond at half of what they cost on commit 5ee6766. We ran the tree with the 15 and 14-device shifters and the clock marks (commit b098417) beside commit 2614131, whose channel, benches and solver settings are those of 5ee6766 (it changes only the lock's copy and the configuration), at tt in one batch of five runs at once. The fast figure is the whole function bench (12.5 us). The slow figure is the first 33.5 us of the mode_change deck (supply ramp over 10 us, reset, and 23 us of slow-mode sampling up to the mode change), run from a scratch configuration with the same deck in both trees.

| run at tt | 2614131 CPU s | timepoints | b098417 CPU s | timepoints | ratio of CPU s |
| --- | --- | --- | --- | --- | --- |
| function bench, fast mode, 12.5 us | 1,108.6 | 24,737 | 938.8 | 19,844 | 0.847 |
| mode_change up to the mode change, slow mode, 33.5 us | 1,302.3 | 33,568 | 935.2 | 19,567 | 0.718 |

Both miss the target of 0.5 after three recorded tries on the shifter (the one-stage shifter, the line-fed force device and the kept line-driven pull-down) and two on the clock (marks on both edges, kept, and on rising edges alone, dropped). A looser truncation limit on the tree with both (xtrtol 7, function table above) took 0.91 of the CPU time and lost 14.4 dB of ripple rejection, so the solver settings stay. What limits a fast microsecond is the six line-switching instants of each sample, each about 40 timepoints of four to five iterations while the shifter latches flip and the gates share charge. The clock marks do not touch them, and the shifter keeps two output stages, because a single stage skews the two halves of a transmission gate by 0.2 to 0.9 ns (failure note on the one-stage shifter) and that skew offset the channel before. A slow microsecond has four times fewer switching instants, so the clock marks take more off it, and what is left there is the quiet tick of 10 timepoints and the same switching instants.

## Tone records and the run table

Each rejection figure now comes from a tone record (benches/tone_record.inc): a DC level through the valid wait, then the tones at 0, 90 and 180 degrees in segments of 32 samples, each read 24 times after seven samples of settling. A record carries one odd and one even multiple of fs/8, and rej_fs2_fast carries two such records one after the other (fs/2 with 7fs/8, then 3fs/8 with 3fs/4), so that it powers up and waits once for both. The mismatch row reads the tap-weight bench, a block run, and the nine rej_fs8_fast channel runs are gone.

We measured every record at tt in one batch with the function bench as the reference, on the tree before it was committed. Eleven runs started at once, four slow-corner runs and a helper's tap-weight runs joined them, so the machine carried 12 to 17 runs on 8 cores. CPU s is the user time of `signoff sim` (ngspice and the post) from `/usr/bin/time`. ngspice's own `rusage` figure, which the benches print as cpu_s, is the analysis's elapsed time, and under that load it read 1.7 to 2.5 times the CPU time.

| run at tt | simulated | method | CPU s | ratio to function | figures |
| --- | --- | --- | --- | --- | --- |
| function (reference) | 12.5 us fast | gear | 601.7 | 1.00 | 64.312 dB, DC gain -0.0099 dB |
| function, tight | 12.5 us fast | gear, reltol 1e-4, xtrtol 1, step at most 1 ns | 2,161.4 | 3.59 | 63.905 dB, -0.0174 dB |
| function | 12.5 us fast | trapezoidal | 432.7 | 0.72 | 62.537 dB, -0.0043 dB |
| rej_fast, fs/8 with fs/4 | 33.3 us fast | gear | 1,720.0 | 2.86 | 61.438 and 55.384 dB |
| rej_fast | 33.3 us fast | trapezoidal | 1,354.9 | 2.25 | 61.389 and 55.923 dB |
| fs/2 with 7fs/8, one record | 33.3 us fast | gear | 1,739.3 | 2.89 | 58.947 and 59.245 dB |
| 3fs/8 with 3fs/4 and the skew, one record | 33.3 us fast | gear | 1,712.0 | 2.85 | 71.802 and 56.057 dB, 0.027 ns |
| rej_5fs8_fast | 25.3 us fast | gear | 1,279.3 | 2.13 | 75.359 dB |
| thd at 3.0 V | 25 us fast | gear | 1,352.5 | 2.25 | -59.264 dBc |
| dc_gain, first form (change stepping to vref - 1 V) | 46 us slow, 12.3 us fast | gear | 1,569.4 | 2.61 | see below |
| rej_slow, fs/8 with fs/4 | 115.6 us slow | gear | 2,390.2 | 3.97 | 72.362 and 64.424 dB |
| rej_fs2_slow | 79.6 us slow | gear | 1,641.8 | 2.73 | 65.109 dB |
| rej_fs2_fast, both records and the skew (separate batch, two to five runs at once) | 57.3 us fast | trapezoidal | 1,987.4 | | 59.082, 59.612, 69.731 and 55.563 dB, 0.037 ns |
| dc_gain, second form (change stepping to vref - 0.5 V; separate batch) | 46 us slow, 12.3 us fast | gear | 1,486.9 | | see below |

### Levers

- Integration method. Against the tight reference of the function bench, gear reads 0.41 dB high and the trapezoidal method 1.37 dB low. We allow 3 dB on a rejection figure whose margin to its limit is 15 dB or more, and 0.05 dB on a DC gain whose limit is 0.2 dB. On rej_fast at tt the trapezoidal method moved the figures by 0.05 and 0.54 dB for 0.79 of the CPU, and the fast tone records first ran under it. In the first CI of those records it stopped rej_fast at ss_cold with a timestep too small 1.1 us into the tone, and gear stopped it there too in the next CI (doc/failures/ss-cold-vref-network.md). Every channel bench stays on gear, which lies nearer the tight reference, until that stop is traced and the trapezoidal method can be run at every corner. The slow records were not run under the trapezoidal method.
- Reads once settled. The first tone segment starts right after the two DC reads that close the valid wait. Starting it inside the wait moves the DC level after the record, which costs the same ten samples, so we kept the order. Taking the fixed pattern from a DC segment in place of the third phase was not tried.
- Breakpoints on rising clock edges alone need a phase generator with a load-enabled output bank. That was not built, since the review puts the saving at 5% of the iterations in fast mode.

### Run table

The table counts each run of `signoff run` in units of the function bench at tt (F), from the batch above; the two runs of a separate batch are scaled by their CPU time against the function bench's 601.7 s. A run of pm, noise, bias or summer_charge is taken from CI of e19347c against that CI's function bench.

| bench | simulated | method | F a run | runs in CI | F in CI |
| --- | --- | --- | --- | --- | --- |
| dc_gain | 46 us slow, 12.3 us fast | gear | 2.5 | 3 | 7.4 |
| thd | 25 us fast | gear | 2.25 | 3 | 6.7 |
| rej_fast | 33.3 us fast | gear | 2.86 | 3 | 8.6 |
| rej_fs2_fast, two records | 57.3 us fast | gear | about 4.2, from its trapezoidal run and rej_fast's ratio | 3 | 12.6 |
| tap_weights | block run of 53 samples at 250 ns | gear | 0.4 | 8 mismatch samples at tt | 3.2 |
| function | 12.5 us fast | gear | 1.0 | 3 | 3.0 |
| idd, channel part | 12.1 us fast, 28.6 us slow | gear | about 1.9, not run in this batch | 1 | 1.9 |
| pm, noise, bias, summer_charge | AC, noise, 40 us and 0.96 us | | 0.2 together | 3 | 0.6 |
| in CI | | | | | 44.0 |
| rej_slow | 115.6 us slow | gear | 3.97 | 3 | 11.9 |
| rej_fs2_slow | 79.6 us slow | gear | 2.73 | 3 | 8.2 |
| rej_5fs8_fast | 25.3 us fast | gear | 2.13 | 1 | 2.1 |
| left out | | | | | 22.2 |

With everything in CI the runs come to about 66 F. The function bench took 865 to 974 s a run in the CIs of the last tree on the machine that made them, and 602 to 640 s here, so 66 F is 83 to 134 minutes on eight perfectly packed cores before the faults, building and the tests, and signoff starts the project's rows only after the lock's. That does not fit 100 minutes on the slower machine, so the rows leave CI in the order that the plan gives: the 5fs/8 record first, then the slow power-up folded into the dc_gain run (done), then the slow-mode tone records, whose rows stand 21 to 33 dB above their limits at every corner. They run with `make long` and stand in signoff/pending with their figures. Joining the 3fs/8 record to rej_fs2_fast's run, which a locked row reads and which therefore starts among the first, cut the list schedule of the runs in CI from 6.8 F to 5.4 F under the trapezoidal method, and it is 6.7 F under gear.

CI on a clean clone of commit e048abb took 74.3 minutes on this machine, with every channel bench under gear. Three runs stopped early at ss_cold (doc/failures/ss-cold-vref-network.md), which shortened it by about 1.5 F of work, and the two rej_fs2_fast runs at tt and ff_hot, about 52 minutes each, started 13 to 25 minutes in and set the end.

## What ran in CI before the tone records

`signoff run` ran rej_fast at three corners, rej_fs8_fast at tt and at its eight mismatch samples (the nominal tt run serves the stretch row), the function bench, pm, noise and bias at three corners, then the project's benches mode_change, powerup_slow and summer_charge at three corners, and last the two planted faults, which rerun summer_charge and bias at every corner. The other channel benches stay in benches/long_runs.toml, run with `make long BENCH=NAME CORNER=CORNER`, and their rows stand in signoff/pending with their best figures.

signoff starts the runs in the order of the rows, the lock's first, so the project's benches get a worker only after about 35 minutes. What sets CI's time is therefore the CPU of all runs together and the length of the project's runs. Three changes cut both.

- summer_charge stepped at 50 ps over its whole 0.96 us, and its operating point failed every stepping method and fell back to a transient one, because the plates between open switches had no DC path. With the channel's 1e12 ohm shunt and a 1 ns output step it takes 27 to 35 s a corner instead of 200 to 490 s, and the gain error moves by at most 0.0001 % (tt -0.00014 %, ss_cold -0.0017 %, ff_hot -0.012 %). With the summer_cc_large patch it reads +1.555, +1.554 and +1.543 %. The faults now take one minute instead of seven.
- mode_change ran both valid events in one 44.5 us transient, which started last and ended last. powerup_slow now runs the slow power-up alone (33.7 us, 10 us ramp) and mode_change a slow-to-fast change at the first frame boundary after reset (23.3 us, reset released after the 100 ns ramp), so the two run side by side. Together they cost more CPU than the one run, but each is shorter. The logic bench now checks that valid stays low for the whole wait after every reset and every mode change, which the single run had shown only for one change.
- rej_fast carries the tones at 7fs/8 and 3fs/8 with the sampling-edge skew in a second segment after its fs/8 tone, and rej_harmonics_fast is gone, which saves three runs of power-up and valid wait. rej_fs8_fast keeps the fs/8 tone alone for its nine runs. The sample between the two segments is marked apart and not read, because a segment's last read comes half a sample after the input moves on and the step kicks vref. That kept the fs/8 figures of rej_fast equal to those of rej_fs8_fast at tt (61.537 and 61.538 dB in CI), where reading that sample had given 61.216 dB.

We ran each change at tt against the unchanged tree (a8d4a96), six runs at once for the first batch and two for the second.

| run at tt | simulated | CPU s | timepoints | figure |
| --- | --- | --- | --- | --- |
| mode_change, a8d4a96 | 33.5 us slow, 11 us fast | 1,714.0 | 37,893 | 0.332 mV |
| rej_fast, a8d4a96 | 14.8 us fast | 1,162.4 | 23,172 | 61.538 dB |
| rej_harmonics_fast, a8d4a96 | 14.8 us fast | 1,148.4 | 23,342 | 59.358 and 75.159 dB |
| powerup_slow | 33.7 us slow | 1,031.9 | 19,803 | 0.357 mV |
| mode_change, first version (one read short) | 13.6 us slow, 9.4 us fast | 1,243.5 | 24,997 | |
| rej_fast with the harmonic segment, reading the last fs/8 sample | 20.8 us fast | 1,549.0 | 33,398 | 63.370, 60.818 and 76.356 dB |
| mode_change, second batch | 13.6 us slow, 9.7 us fast | 1,120.3 | 26,197 | 0.000 mV |

The 63.370 dB of the first merged rej_fast read the fs/8 tone one sample later than rej_fs8_fast, a phase of the tone that reads 1.8 dB higher. The figures of one tone phase differ by that much, and the next tone records read the worst over the phase.

CI (`.ci/run` on a clean clone of commit 7bffdee, empty HOME, 8 cores) took 59.9 minutes on this machine: 57.0 minutes for the spec check's 31 runs, 1.0 minute for the faults and 1.9 minutes for installing, building and the tests. mode_change stopped at ss_cold there with a timestep too small (doc/failures/mode-change-high-input.md; the bench now steps its input down), so its run was 8.5 minutes long instead of about 20, and three probes of the fix shared the machine for the last ten minutes. Its CPU times are below. The channel benches and pm and noise print their own; bias and summer_charge print none, so their figures are the wall time from deck to log under full load.

| bench | simulated | tt | ss_cold | ff_hot | mismatch samples at tt |
| --- | --- | --- | --- | --- | --- |
| rej_fast | 20.8 us fast | 1,753 | 1,731 | 1,749 | |
| rej_fs8_fast | 14.8 us fast | 1,107 | | | 1,132 to 1,218 |
| function | 12.5 us fast | 974 | 955 | 888 | |
| mode_change | 13.6 us slow, 9.7 us fast | 1,243 | stopped | 1,215 | |
| powerup_slow | 33.7 us slow | 985 | 1,062 | 963 | |
| pm | AC | 86 | 78 | 68 | |
| noise | AC and noise | 45 | 54 | 37 | |
| bias (wall) | 40 us | 43 | 111 | 43 | |
| summer_charge (wall) | 0.96 us | 21 | 25 | 24 | |

CI on a clean clone of commit e19347c, which steps mode_change's input down, took 53.9 minutes on this machine (spec 51.8 minutes, faults 0.6), and every run finished: mode_change 1,026/1,068/997 CPU s and powerup_slow 837/850/760 at tt/ss_cold/ff_hot, 0.000 mV and 0.357/0.281/0.321 mV. The other figures equal those of 7bffdee. The runs add up to about 25,800 CPU s if mode_change at ss_cold is counted as a whole run of about 1,230 s, the same as before, so a perfect packing on 8 cores still takes 54 minutes. What changed is the packing: the project's runs start at 36 to 41 minutes and take 16 to 21, where mode_change took 27. A whole mode_change run at ss_cold, started at 38.3 minutes, would have ended at about 59 minutes, so this CI would have taken about 62 minutes with it. The CI before this change (commit e839885, table below) took 70.8 minutes, and the same tree again 66.9.

| bench, CI of e839885 | simulated | tt | ss_cold | ff_hot | mismatch samples at tt |
| --- | --- | --- | --- | --- | --- |
| rej_fast | 14.8 us fast | 1,108 | 1,175 | 1,137 | |
| rej_fs8_fast | 14.8 us fast | 1,029 | | | 1,036 to 1,185 |
| function | 12.5 us fast | 865 | 918 | 955 | |
| mode_change | 33.5 us slow, 11 us fast | 1,646 | 1,715 | 1,581 | |
| rej_harmonics_fast | 14.8 us fast | 1,004 | 1,044 | 992 | |
| pm | AC | 101 | 82 | 74 | |
| noise | AC and noise | 55 | 61 | 44 | |
| bias (wall) | 40 us | 49 | 122 | 35 | |
| summer_charge (wall) | 0.96 us | 209 | 491 | 201 | |
| summer_charge with summer_cc_large (wall) | 0.96 us | 199 | 405 | 180 | |
| bias with bias_startup_off (wall) | 40 us | 31 | 51 | 42 | |

Before that, CI took 108.1 minutes on commit d9f6728 on another machine. That CI's function bench took 1,172 CPU s, and the same design (commit 2614131) took 1,108.6 here in the batch above, so the two machines are within about 6% and the CI times compare roughly.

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
