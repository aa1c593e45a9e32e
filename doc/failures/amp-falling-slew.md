# Amplifier falling slew of 28 V/us

The first wt_amp had fixed top current sources and a mirror at the bottom only, so the falling edge was limited by a current that the input pair could not steer.

Cascoded mirrors at the top and the bottom, fed by a floating current source (Hogervorst style), raised it to 58 V/us at tt. That is still 3 % under the 60 V/us budget, and is listed with the amplifier's results.
