# Sampling-lag match included the feedback switch

The first switch sizing matched the element write lag (R_outer + R_inner + R_feedback) Cs to a CC's (R_late + R_early) Cu. A transient check with real shifters then showed a 0.59 ns mismatch, because the amplifier senses vg directly and holds it through the feedback gate, so R_feedback is not in the sampling path.

The match now uses (R_outer + R_inner) Cs, with the CC gates at half the fingers of the element gates. The transient check gives 3 to 6 ps between a bank write and a vin CC at tt, ss_cold, ff_hot and ss_hot.
