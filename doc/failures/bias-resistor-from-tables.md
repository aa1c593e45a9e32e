# Bias resistor from the tables was 30 % too large

The gm/ID tables are swept at zero source-bulk voltage and a fixed drain voltage, so the resistor they gave (30.5 kohm) set 7.2 uA instead of 10 uA.

sizing/size_bias.py now trims the rppd length on simulation with a secant search, which gave 91.5 um (23.6 kohm).
