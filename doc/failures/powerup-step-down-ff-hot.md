# First valid reads after a slow power-up at ff_hot, input stepping down

The dc_gain run powers up in slow mode with rst_n released at the end of a 10 us ramp, and the input steps by 1 V between samples 4 and 5, so a sample taken while the bias starts up shows in the first valid reads if it stays in a tap. The first form of the run stepped up, from vref - 0.5 V to vref + 0.5 V, as powerup_slow did. The change to fast mode then had to step down by 1 V, and the only such step that has run through the change at ss_cold goes from vref + 0.5 V to vref - 0.5 V (the failure note on the mode change with a high input). The run's power-up now steps down to vref - 0.5 V, and its second slow level is vref + 0.5 V.

| power-up step, ff_hot | worst of the first eight valid reads | run |
| --- | --- | --- |
| up, vref - 0.5 V to vref + 0.5 V | 0.321 mV | powerup_slow, CI of e19347c |
| up, same | 0.330 mV | dc_gain first form, `signoff sim` |
| down, vref + 0.5 V to vref - 0.5 V | 1.447 mV | dc_gain, CI of e048abb |

tt and ss_cold read 0.166 and 0.275 mV with the step down. Only the step's direction moved between these runs. The cause is not traced. The row powerup_valid stands in signoff/pending with its figure, and the next try is to separate the two steps again (power-up stepping up, the change stepping down from a third slow level).
