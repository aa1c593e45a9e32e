# Right-half-plane zero at quarter bias

A fixed Miller-zero resistor suited full bias but left the zero in the right half plane at quarter bias, where the output devices' 1/gm is four times larger, and the phase margin fell to 57 degrees.

The resistors are triode MOS devices. Their gates first sat on the class-AB stacks, which left the nmos near cut-off at ss_cold (17 kohm, 51.5 degrees in summer hold at quarter bias). They now take their gates from the floating-current-source stacks, so the resistance tracks 1/gm of the output devices.
