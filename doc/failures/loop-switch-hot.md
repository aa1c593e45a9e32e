# Loop switches sized at ss_cold reached 1.28 kohm at ss_hot

The switch fingers inside amplifier loops were first sized at ss, -40 C, where threshold drives the on-resistance. At 125 C the loss of mobility dominates and the same gates reached 1.28 kohm, over the 1 kohm loop limit.

Each finger is now sized at the worse of ss_cold and ss_hot.
