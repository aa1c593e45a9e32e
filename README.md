# whisper-tap

whisper-tap is a switched-capacitor FIR ripple filter for the voltage-sense path of a buck converter, on IHP SG13G2. It averages eight samples per switching period, so a telemetry ADC sees the converter's output with its switching ripple and the harmonics up to the seventh rejected. Fast mode samples at 4 MHz for 500 kHz converters; slow mode samples at 1 MHz for 125 kHz converters with every amplifier at a quarter of its bias. The analog core runs on 3.0 to 3.6 V with sg13_hv devices and cap_cmim; the phase generator is sg13g2_stdcell logic on a 1.2 V supply.

```
            vin (through 1 kohm)
             |
             +--------------------------------------+
             |                                      |
     +-------v-------+     +---------------+   +----v--------------------------+
     | E delay bank  |---->| O delay bank  |   | wt_summer                     |
     | 4 x 1 pF      | e   | 4 x 1 pF      | o | 20 coefficient caps (0.5 pF)  |
     | + wt_amp      |---->| + wt_amp      |-->| 2 x Cf 4 pF, reset switch     |---> vout
     +-------^-------+     +-------^-------+   | + wt_amp                      |
             |                     |           +---------------^---------------+
             |      55 switch lines, each through wt_lvlshift   |
     +-------+---------------------+---------------------------+-------+
     | wt_phasegen (32 MHz clk, mode, rst_n)  -->  valid                |
     +------------------------------------------------------------------+
     wt_bias (beta multiplier, full or quarter bias)   wt_pgood (vddd present)
```

The even element E stores x(n) and gives back x(n-3); the odd element O stores E's output and gives back x(n-7). The summer adds x(n) to x(n-7) through rotating coefficient caps with bottom-plate sampling, so y(n) is the mean of the last eight samples, and holds each result on one of two feedback caps while the other is reset. `valid` marks the window in which the ADC may sample vout.

## Results

Every figure is from the transistor schematic in ngspice, with the phase generator running from its RTL through d_cosim and the transistor level shifters. Nothing is drawn or extracted yet. Each figure names its run: "CI" is the `signoff run` of CI on this tree (its time is below), and "long" is `make long BENCH=NAME CORNER=tt`, which runs a bench outside CI. What is not met or not run in CI stands in signoff/pending. Runs marked * were made on the design before every line that is closed in reset got the closed-while-disabled shifter. At that point only the element feedback and summer reset lines had it, and the 21 CC early and Cf reset shifters were plain wt_lvlshift, whose enabled edges differ by a few tens of picoseconds. Those runs are the best figures of their rows until the benches run again.

| figure | tt | ss_cold | ff_hot | limit | run |
| --- | --- | --- | --- | --- | --- |
| ripple rejection, function bench | 64.31 dB | 63.58 dB | 60.40 dB | at least 40 dB | CI |
| DC gain, function bench | -0.010 dB | +0.035 dB | -0.146 dB | | CI |
| sampling instants' spread against the tick grid, function bench (project row) | 0 ps | 0 ps | 0 ps | at most 20 ps | CI |
| rejection at fs/8, fast (rej_fast and rej_fs8_fast) | 61.54 dB | 63.47 dB | 58.54 dB | at least 40 dB (50 dB stretch at tt) | CI |
| rejection at fs/8, fast, 8 mismatch samples | 58.87 to 61.29 dB | | | at least 40 dB in each | CI |
| worst phase margin, full bias | 66.28 deg | 69.96 deg | 60.27 deg | at least 55 deg | CI, real cells fed from wt_bias |
| worst phase margin, quarter bias | 74.88 deg | 79.53 deg | 69.15 deg | at least 55 deg | CI, real cells fed from wt_bias |
| output noise, estimate from .noise of each phase (1 kHz to 10 GHz) plus kT/C, real cells fed from wt_bias | 179.01 uVrms | 151.46 uVrms | 218.41 uVrms (unmet) | at most 200 uVrms | CI |
| bias settling after a 10 us ramp, fast (mode through a shifter enabled by wt_pgood) | 0 us | 0.79 us | 0 us | at most 5 us | CI |
| bias settling after a 10 us ramp, slow | 0 us | 0 us | 0 us | at most 5 us | CI |
| fast/slow bias ratio | 3.998 | 3.998 | 3.997 | 4 within 10% | CI |
| start-up device gate, running | 4.1 mV | 4.2 mV | 3.6 mV | under 0.1 V | CI |
| rejection at 7fs/8, fast, second segment of rej_fast (project row) | 60.82 dB | 60.23 dB | 58.65 dB | at least 40 dB | CI |
| rejection at 3fs/8, fast, same segment (project row) | 76.36 dB | 74.14 dB | 66.09 dB | at least 40 dB | CI |
| sampling-edge skew, E write to vin CCs, fast (project row) | 0.027 ns | 0.033 ns | 0.024 ns | at most 0.7 ns | CI |
| first eight valid reads after a slow power-up at the end of a 10 us ramp, worst error against the settled output (powerup_slow, project row) | 0.357 mV | 0.281 mV | 0.321 mV | at most 1 mV | CI |
| first eight valid reads after a slow-to-fast change, worst error against the settled output (mode_change, project row) | 0.000 mV | 0.000 mV | 0.000 mV | at most 1 mV | CI |
| summer charge transfer, eight taps into Cf, error of the sum (project row) | -0.0001 % | -0.0017 % | -0.012 % | within 0.5 % | CI |
| wt_bias output, fast mode | 10.01 uA | 7.44 uA | 14.46 uA | | CI |
| DC gain, fast then slow mode in one transient | -0.010 / -0.011 dB | | | within 0.2 dB | long* |
| rejection at fs/4, fast, three tone phases | 55.63 dB | | | at least 40 dB | long |
| rejection at fs/2, fast, three tone phases | 58.54 dB | | | at least 40 dB | long |
| rejection at fs/8, slow | 87.78 dB | | | at least 40 dB (50 dB stretch) | long*, trapezoidal method |
| rejection at fs/4, slow, three tone phases | 66.50 dB | | | at least 40 dB | long |
| THD, 2.0 Vpp at fs/64, 3.0 V | -59.27 dBc | | | at most -60 dBc (unmet) | long* |
| output offset, no mismatch | +0.945 mV | | | within 8 mV at 3 sigma (stretch) | long* |
| supply current, channel with the d_cosim phase generator, one frame after valid | 1.819 mA fast, 0.496 mA slow | | | at most 2.4 / 0.7 mA with the phase generator (no total yet) | idd bench parts run on their own at tt, this tree |

Every "long" run and the idd parts were made before the 15 and 14-device shifters and the bench clock with one breakpoint an edge, so they stand as best figures until they run again. The two valid rows hold each of the first eight valid reads after their event to the mean of the event's last three reads. The input steps by 1 V before the reads and stays flat through them, so a sample left from before the step would show: in powerup_slow between samples 4 and 5, which were taken while the bias started up, and in mode_change between the last slow sample and the first fast one, down to vref - 0.5 V. With the step going up to vref + 0.5 V the mode_change transient stops at ss_cold with a timestep too small, a case listed in signoff/pending with doc/failures/mode-change-high-input.md. After the power-up the first read is 0.36 mV off at tt and the next seven lie within 0.03 mV. A tail much slower than the run would be seen only in part, and the bias bench holds the bias to its settling limit. The logic bench checks that valid stays low for the whole wait after every reset and every mode change.

The noise bench integrated to ten times each bandwidth before this tree and gave 155/132/189 uVrms; doc/failures/noise-above-ten-bandwidths.md has the change. The idd figures come from the idd bench's channel parts run on their own at tt. The rejection benches at fs/4 and fs/2 run the tone at 0, 90 and 180 degrees, and their figures are for the tone residual plus the fixed pattern; rej_fs2_slow has not run that way yet. doc/review-runs.md has these runs and the design review's recorded runs: the vref bound (18.08 dB with vref through 10 kohm and 10 pF) and supply sequencing, where the pin currents miss the 1 uA check.

The channel powers up in its reset state. Until wt_pgood sees vddd above about 0.9 V, every level shifter holds its line where reset puts it: the element feedback switches, the summer's reset switch, the CC early switches and the Cf reset switches closed, and every other switch open. Each amplifier is then a follower of vref, no amplifier runs open-loop, and no switch joins two driven nodes. With rst_n still low, no line moves when pgood rises.

## Simulation cost

A fast-mode channel run of 12.5 us (the function bench) takes about 890 to 970 CPU s and 20,000 timepoints on one thread in CI, and a slow-mode run of 33.7 us (powerup_slow) about 960 to 1,060. That is well above the plan's 4 and 8 CPU minutes a run. doc/simulation-cost.md has the profile: 65% of the time is in the PSP model, and the six line-switching instants of each sample, where the 55 shifters and the switches they drive take 40 timepoints of four to five iterations each, set the count. Side by side at tt with the design of commit 5ee6766, a fast microsecond now costs 0.85 and a slow one 0.72 of what it did, from leaner shifters (15 and 14 devices) and a bench clock whose edges set one breakpoint each. pm and noise solve each state's operating point once and start every AC and noise run from it, and take 37 to 86 CPU s a corner in CI. CI runs rej_fast (the fs/8 tone, then the tones at 7fs/8 and 3fs/8) at three corners, the fs/8 record alone at tt and eight mismatch samples, the function bench, mode_change and powerup_slow at three corners, and the block benches. The other channel benches are in benches/long_runs.toml.

CI (.ci/run on a clean clone of commit e19347c with an empty HOME, 8 cores) took 53.9 minutes of wall time on this machine: 51.8 minutes for the spec check's 31 runs, 0.6 minutes for the two planted faults (both caught), and the rest for installing, building and the tests. Its verdict is SIGNOFF OPEN, with every open row in signoff/pending. The CI before (commit e839885) took 70.8 minutes. doc/simulation-cost.md has each bench's CPU time in CI.

## Tools

The project needs:

- `signoff`, the sign-off command of this workplace. It runs the benches of signoff/whisper_tap.toml at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 with XSPICE and its Icarus shim for d_cosim (ivlng), Icarus Verilog 13, Yosys with read_slang, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with the packages in requirements.txt, which the Makefile installs into build/venv.

## Use

On a fresh machine with the tools above, two commands do all the set-up:

| command | what it does |
| --- | --- |
| `make channel` | builds the phase generator's views, runs the whole channel at typical (function bench) and plots its output to doc/channel_tt.png |
| `make test` | builds everything, runs the measurement tests (pytest) and the phase generator's line bench, then `signoff run signoff/whisper_tap.toml` |

`make test` is the test command, and CI (.ci/run) calls it and prints signoff/pending. `make long BENCH=NAME CORNER=CORNER` runs one bench of benches/long_runs.toml, and `make tables` sweeps the device tables that the sizing scripts in sizing/ read.

![whole channel at tt](doc/channel_tt.png)

## Layout

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block, and the top level whisper_tap |
| rtl/ | wt_phasegen.sv and the script that turns its standard-cell netlist into SPICE |
| benches/ | ngspice decks, the channel fixture, the phase generator's d_cosim view and the configuration of the benches outside CI |
| measure/ | the measurement code that turns the sampled vout record into gain, rejection and THD |
| sizing/ | device sweeps and the sizing scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, the simulation-cost note and one note a design failure |
| tests/ | measurement tests, their cases and the planted faults |
