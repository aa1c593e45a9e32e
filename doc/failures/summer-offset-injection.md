# Summer offset of +10 mV from switch charge

The first summer used pmos 2.5 times the nmos in every transmission gate. The gates on x, the CC top plates and the Cf plates left a net positive charge when they opened, which gave +10 mV at vout.

Gates with one end at vref now use a pmos/nmos width ratio of 1.5, chosen from an injection sweep over the corners. The offset is -1.5 mV at tt and -0.8 to -1.7 mV over the corners.
