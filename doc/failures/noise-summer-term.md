# Noise estimate counted unheld summer noise

The first noise estimate took the whole vout noise of the summer's sum phase as the term frozen when the dump gates open, and gave 223 uVrms at ff_hot. When the dump gates open, x returns to a virtual ground in hold and only the charge across Cf stays.

The term now integrates the noise of vout - x, which keeps the small parasitic part on x and matches the plan's treatment of this term. The estimate is 189 uVrms at ff_hot.
