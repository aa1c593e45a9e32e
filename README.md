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

The even element E stores x(n) and gives back x(n-3); the odd element O stores E's output and gives back x(n-7). The summer adds x(n) to x(n-7) through rotating coefficient caps with bottom-plate sampling, so y(n) is the mean of the last eight samples, and holds each result on one of two feedback caps while the other is reset. `valid` marks the window in which the ADC may sample vout. The figures below hold with vref driven through 100 ohm with 2 nF at the pin and with at most 2 pF on vout, the network and load of every channel bench. Two cases outside them fail, measured on transistors with the whole channel on commit a1d3cb0 and not by any bench of the project: a resistive vref source without the pin capacitor fails the rejection rows early in the valid window, and with 10 pF on vout the summer's phase margin fails the specification's 55 degrees at ff_hot.

## Results

Every figure is from the transistor schematic in ngspice, with the phase generator running from its RTL through d_cosim and the transistor level shifters. Nothing is drawn or extracted yet. "CI" is the `signoff run` of CI on commit e048abb (its time is below), and "sim" is `signoff sim` of the same decks on this tree, for the rows that run outside CI with `make long BENCH=NAME CORNER=CORNER`. What is not met or not run in CI stands in signoff/pending.

Each rejection figure is the worst over the tone's phase and the rotation frame. A tone record reads 24 samples a segment at tone phases of 0, 90 and 180 degrees, solves the tone's bin for the residual turning with the tone, the one turning against it and the fixed pattern of the switch sequence, and takes the rejection against the sum of their magnitudes. A record carries at most one odd and one even multiple of fs/8, because the rotation of the coefficient caps moves a tone by multiples of fs/12 and keeps its parity.

| figure | tt | ss_cold | ff_hot | limit | run |
| --- | --- | --- | --- | --- | --- |
| ripple rejection, function bench | 64.31 dB | 63.58 dB | 60.40 dB | at least 40 dB | CI |
| DC gain, function bench | -0.0099 dB | +0.0347 dB | -0.1455 dB | | CI |
| sampling instants' spread against the tick grid, function bench (project row) | 0.000 ps | 0.000 ps | 0.000 ps | at most 20 ps | CI |
| rejection at fs/8, fast (rej_fast) | 61.45 dB | stops (pending) | 60.27 dB | at least 40 dB (50 dB stretch at tt) | CI |
| rejection at fs/4, fast (rej_fast) | 55.38 dB | stops (pending) | 57.61 dB | at least 40 dB | CI |
| rejection at fs/2, fast (rej_fs2_fast) | 58.94 dB | stops (pending) | 62.75 dB | at least 40 dB | CI |
| rejection at 3fs/8, fast (rej_fs2_fast, project row) | 71.16 dB | stops (pending) | 66.58 dB | at least 40 dB | CI |
| rejection at 5fs/8, fast (rej_5fs8_fast, project row) | 75.36 dB | | | at least 40 dB | sim |
| rejection at 3fs/4, fast (rej_fs2_fast, project row) | 55.65 dB | stops (pending) | 59.02 dB | at least 40 dB | CI |
| rejection at 7fs/8, fast (rej_fs2_fast, project row) | 59.25 dB | stops (pending) | 57.64 dB | at least 40 dB | CI |
| sampling-edge skew, E write to vin CCs, fast (project row) | 0.027 ns | stops (pending) | 0.024 ns | at most 0.7 ns | CI |
| rejection at fs/8, fast, from the tap weights of 8 mismatch samples (tap_weights) | 73.22 to 83.25 dB | | | at least 40 dB in each | CI |
| rejection at fs/8, slow (rej_slow) | 72.36 dB | 73.17 dB | 67.06 dB | at least 40 dB (50 dB stretch at tt) | sim |
| rejection at fs/4, slow (rej_slow) | 64.42 dB | 63.08 dB | 68.71 dB | at least 40 dB | sim |
| rejection at fs/2, slow (rej_fs2_slow) | 65.11 dB | 60.91 dB | 70.52 dB | at least 40 dB | sim |
| DC gain, slow mode (dc_gain) | -0.0279 dB | -0.0106 dB | -0.0406 dB | within 0.2 dB | CI |
| DC gain, fast mode (dc_gain) | -0.0205 dB | -0.0015 dB | -0.0376 dB | within 0.2 dB | CI |
| first eight valid reads after a slow power-up at the end of a 10 us ramp, worst error against the settled output (dc_gain, project row) | 0.166 mV | 0.275 mV | 1.447 mV (unmet) | at most 1 mV | CI |
| first eight valid reads after a slow-to-fast change, same (dc_gain, project row) | 0.073 mV | 0.021 mV | 0.067 mV | at most 1 mV | CI |
| THD, 2.0 Vpp at fs/64, 3.0 V | -59.26 dBc (unmet) | stops (pending) | -59.16 dBc | at most -60 dBc | CI |
| worst phase margin, full bias | 66.28 deg | 69.96 deg | 60.27 deg | at least 55 deg | CI, real cells fed from wt_bias |
| worst phase margin, quarter bias | 74.88 deg | 79.53 deg | 69.15 deg | at least 55 deg | CI, real cells fed from wt_bias |
| output noise, estimate from .noise of each phase (1 kHz to 10 GHz) plus kT/C, real cells fed from wt_bias | 179.01 uVrms | 151.46 uVrms | 218.41 uVrms (unmet) | at most 200 uVrms | CI |
| bias settling after a 10 us ramp, fast (mode through a shifter enabled by wt_pgood) | 0.000 us | 0.791 us | 0.000 us | at most 5 us | CI |
| bias settling after a 10 us ramp, slow | 0.000 us | 0.000 us | 0.000 us | at most 5 us | CI |
| summer charge transfer, eight taps into Cf, error of the sum (project row) | -0.0001 % | -0.0017 % | -0.0120 % | within 0.5 % | CI |
| supply current of the channel with the d_cosim phase generator, one frame after valid, fast / slow | 1.816 / 0.495 mA | | | at most 2.4 / 0.7 mA with the phase generator (no total yet) | CI |
| output offset, no mismatch | +0.945 mV | | | within 8 mV at 3 sigma (stretch) | long, before the 15 and 14-device shifters |

The two valid rows hold each of the first eight valid reads after their event to the mean of the level's last three reads, in one dc_gain run: a slow power-up with rst_n released at the end of a 10 us ramp, two slow levels, a change to fast mode and two fast levels. The input steps by 1 V before each event's reads and stays flat through them, so a sample left from before the step would show. At the change it steps from vref + 0.5 V to vref - 0.5 V. Steps at the change to vref + 0.5 V or to vref - 1 V stop the transient at ss_cold with a timestep too small (doc/failures/mode-change-high-input.md), and at ss_cold thd stops the same way in the valid wait, and rej_fast and rej_fs2_fast in their first records (doc/failures/ss-cold-vref-network.md). These rows stand open at ss_cold in signoff/pending, among them fs/8, 7fs/8, 3fs/8 and the skew, which the earlier single-phase records met there. The mismatch row judges the static tap weights, measured at each sample's mismatch on the transistor blocks and turned into the worst rejection by the rotation model (measure/rotation.py). The channel's dynamic errors, sampling skew and settling among them, are judged by the tone records at every corner.

The noise bench integrated to ten times each bandwidth before this tree and gave 155/132/189 uVrms; doc/failures/noise-above-ten-bandwidths.md has the change. doc/review-runs.md has the design review's recorded runs: the vref network (18.08 dB with vref through 10 kohm and 10 pF) and supply sequencing, where the pin currents miss the 1 uA check.

The channel powers up in its reset state. Until wt_pgood sees vddd above about 0.9 V, every level shifter holds its line where reset puts it: the element feedback switches, the summer's reset switch, the CC early switches and the Cf reset switches closed, and every other switch open. Each amplifier is then a follower of vref, no amplifier runs open-loop, and no switch joins two driven nodes. With rst_n still low, no line moves when pgood rises.

## Simulation cost

A fast-mode channel run of 12.5 us (the function bench) took 602 CPU s at tt on this machine in a batch of 11 to 17 runs at once, and 865 to 974 s a run in the earlier CIs of another machine. The time is in the PSP model at the six line-switching instants of each sample (doc/simulation-cost.md). A tone record of three phases costs 2.9 function runs in fast mode and 4.0 in slow mode, so CI runs rej_fast (fs/8 with fs/4), rej_fs2_fast (fs/2 with 7fs/8, then 3fs/8 with 3fs/4 and the sampling-edge skew), dc_gain, thd and the function bench at three corners, the tap-weight bench at its eight mismatch samples, idd's channel part at tt, and the block benches. The slow-mode records and the 5fs/8 record run with `make long`, because with them CI would come to about 66 function runs, 83 to 134 minutes on eight cores before the faults and the tests. doc/simulation-cost.md has the run table and the integration-method comparison against a tight reference. The trapezoidal method takes 0.79 of gear's CPU, but every channel bench stays under gear, which lies nearer a tight reference, until the fast records run at ss_cold under both.

CI (.ci/run on a clean clone of commit e048abb with an empty HOME, 8 cores) took 74.3 minutes of wall time on this machine, with a helper's tap-weight runs on one or two of the cores for its first half hour. Its verdict was SIGNOFF FAIL (exit 2) only because the rows that it showed open at ss_cold and powerup_valid at ff_hot were not yet in signoff/pending. They were entered after it, in a commit that changes only signoff/pending, the README and doc/, and every other failing item in that run's report was already covered by a row. The whole .ci/run was not rerun after that commit. The rej_fs2_fast runs at tt and ff_hot, 57.3 us of fast mode each, set its end.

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
