# Runs of the design review outside CI

These runs answer cases of the design review that no row of the specification reads. Each was made at tt on the schematic with `make long BENCH=NAME CORNER=tt` (benches/long_runs.toml) on the tree that added this note. The CPU times were taken with up to twelve simulations sharing eight cores.

## vref network (finding 8)

The function bench was run once with vref fed through 10 kohm and 10 pF in place of 100 ohm and 2 nF (bench `vref_weak`).

| vref network | ripple rejection | DC gain | CPU s |
| --- | --- | --- | --- |
| 100 ohm, 2 nF (CI on commit d9f6728, function bench) | 63.29 dB | -0.008 dB | 1,172 |
| 10 kohm, 10 pF | 18.08 dB | +0.677 dB | 1,099 |

The signal-dependent charge that the caps draw from vref every sample stays on the weak network, so the residue at fs/8 leaves 18 dB where 100 ohm with 2 nF gives 63 dB. An earlier run of the same network on the fs/8 rejection bench gave 17.05 dB. The figures hold for vref driven through 100 ohm with 2 nF at the pin, the network of every channel bench. A resistive source within 150 ohm but without the pin capacitor fails early in the valid window; this note has no run of that case.

## Supply sequencing (finding 9)

Three benches ramp the supplies over 10 us each with rst_n held low to 30 us: vdd first and vddd from 12 us (`sequencing_vdd_first`), vddd first and vdd from 12 us (`sequencing_vddd_first`), and both together (`sequencing_joint`). The input and vref ramp with vdd. The check asks that every switch that is open in reset stays open and that |I(vin)| and |I(vref)| stay under 1 uA until rst_n releases.

| order | pgood rises | peak \|I(vin)\| | peak \|I(vref)\| | peak \|I(vref)\| after pgood | open line peak | CPU s |
| --- | --- | --- | --- | --- | --- | --- |
| vdd first | 21.31 us | 1.11 uA at 1.99 us | 39.2 uA at 4.93 us | 4.69 uA | 0.171 V | 841 |
| vddd first | 16.55 us | 0.30 uA | 56.5 uA at 17.45 us | 56.5 uA | 0.160 V | 972 |
| joint | 8.12 us | 1.14 uA at 1.99 us | 39.2 uA at 4.93 us | 3.27 uA | 0.171 V | 844 |

- The open line (e_w1, standing for the lines that are open in reset) never passes 0.18 V, and the lines that are closed in reset (c0_e) sit at vdd, so the shifters hold the reset state in every order.
- The current limit is missed. The vref peaks fall while vdd passes about 1.6 to 1.8 V, which is where the switches that are closed in reset start to conduct. The likely cause is the charge that the CC top plates and both Cf take as those switches join them to vref partway up the ramp, rather than two driven nodes joined by a switch, but this has not been traced. The vin peak of about 1.1 uA falls early in the ramp, at vdd near 0.7 V.
- The case stays open in signoff/pending under `sequencing`.

## Three-phase rejection at fs/4 and fs/2

The tones at fs/4 and fs/2 now run at 0, 90 and 180 degrees and are read at the same offset into each segment. The rejection is taken for the tone residual plus the fixed pattern.

| bench | tone residual | fixed pattern | rejection | CPU s |
| --- | --- | --- | --- | --- |
| rej_fs2_fast | 575.81 uV | 13.48 uV | 58.54 dB | 2,924 |
| rej_fs4_fast | 768.08 uV | 55.07 uV | 55.63 dB | 2,948 |
| rej_fs4_slow | 224.25 uV | 11.46 uV | 66.50 dB | 4,329 |

rej_fs2_slow was not run, because its 97.5 us record did not fit the session's time.

## Reset while running (finding 10)

The channel ran in fast mode at tt with vin at vref + 0.5 V and rst_n pulled low from 5 to 7 us (bench `reset`, `signoff sim benches/long_runs.toml reset --corner tt` on commit 2d38c84 with the bench's peak measurement repaired). The currents are taken from 5.5 to 7 us, after the lines have settled into their reset state.

| figure | value |
| --- | --- |
| mean current out of vref | -0.10 nA |
| peak current out of vref | 1.70 nA |
| mean current out of the input source | -2.2 pA |
| vout - vref at 6.9 us | -0.01 mV |
| valid in reset | 0 V |

In reset the summer holds vout at vref and no path joins vref to a driven node: the vref current stays at the leakage of the open switches.
