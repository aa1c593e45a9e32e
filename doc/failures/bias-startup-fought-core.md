# Bias start-up fought the reference

The first start-up sense device in wt_bias was weaker than its pull-up, so the start-up gate node sat at 0.2 V at tt and 0.69 V at ss_cold after start-up. The start-up device kept injecting current into the core and moved the reference current.

The pull-up was made 120 um long (0.38 uA) and the sense device twice the width of the core nmos, which holds the node at about 4 mV once the core runs.
