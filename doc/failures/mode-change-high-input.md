# Slow-to-fast change stopped at ss_cold with the input at vref + 0.5 V

The mode_change bench changes from slow to fast mode at the first frame boundary after reset (13.57 us) and steps the input by 1 V between the last slow sample and the first fast one. With the step going up to vref + 0.5 V, the transient stopped at ss_cold with a timestep too small at 14.619 us, 1.05 us after the change and 40 ns before fast sample 4, naming the bench's vref node. tt and ff_hot ran to the end (0.000 mV). The run had taken 7.8 Newton iterations a timepoint against 3.7 at tt.

| ss_cold run | stop |
| --- | --- |
| step up at 13.35 us (CI of commit 7bffdee) | 14.6186 us |
| mode pin 100 ns earlier | 14.6186 us |
| step 50 ns later | 14.6186 us |
| reset released 125 ns later, step at 13.45 us | 14.7436 us, the same instant after the change |
| step down to vref - 0.5 V | ran through the change |

The dc_gain bench then folded the power-up, two DC levels a mode and the change into one run, with the change 36 slow samples after reset (46.07 us) and the input stepping down from vref - 0.5 V to vref - 1 V. At ss_cold that run stopped too, at 47.747 us with a timestep too small naming vref's pin network, 1.68 us after the change; tt ran through it. A step down to vref - 1 V is therefore not the safe direction either. The bench now steps from vref + 0.5 V to vref - 0.5 V at the change, the step that ran through it at ss_cold in mode_change, and its slow levels are vref - 0.5 V (after the power-up) and vref + 0.5 V.

The stop follows the logic's timing and the input level, not the step history, so it comes from the circuit's state and not from a chance step size. The single mode_change run that CI made before, with 24 us of slow mode ahead of the change and the input stepping down, ran at ss_cold as well. The cause is not traced yet. The bench now steps the input down, and the case with the input stepping up stands in signoff/pending. Tracing it starts at the amplifiers at ss_cold, with the bias rising from quarter to full while E's output sits 0.5 V above vref.
