# pgood went high on a vdd-first ramp

With vddd at 0 and vdd ramping, the large gate of the weak pull-up in wt_pgood took its channel charge from the sense node. The sense node fell to 0.4 V and pgood rose to 2.0 to 2.3 V, which would have let the shifters close switches with vddd absent.

Each internal node is now coupled to the rail of its vddd-absent state by a MIM capacitor (294 fF on the sense node, 54 fF on the buffer nodes). pgood stays within 2 mV of ground for vdd ramps from 1 us to 1 ms.
