# Bias current followed vdd by 3.6 %

In the first beta-multiplier core the drain of the K = 4 nmos followed vdd, and the hv nmos at L = 2 um changes its current by about 4 %/V there.

A cascode on that device, biased from a two-Vgs branch, brought the change over 3.0 to 3.6 V to 0.26 to 0.48 %.
