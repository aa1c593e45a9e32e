# A line-driven pull-down fed the force device while disabled

To drop the input inverter, the p-side pull-down of wt_lvlshift got its gate on vddd and its source on the logic line, so that it conducts only while the line is low. In the first version its source sat on the line directly. While disabled, the force device holds p low, and with the line high the pull-down then conducts from the line into the force device: 83 uA at sf, -40 C, vdd 3.6 V and vddd 1.08 V and 130 uA at ff, 125 C, vdd 3.6 V and vddd 1.32 V for each shifter, drawn from the phase generator's flop (a disabled-state deck in ngspice, both shifter variants).

The source now reaches the line through an enable device (xline, 8 um, gate on en), which leaves 0.5 nA in the same state for one shifter of each variant together at ff, 125 C. wt_lvlshift_closed has the same device in the same place, where it replaces the enable device at the foot of the p side. At sf, -40 C the series device adds delay to the falling line edge: 0.932 ns without it, 1.107 ns at 4 um, 1.036 ns at 8 um and 1.021 ns at 16 um, against 3 ns allowed.
