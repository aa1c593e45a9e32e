# Top mirror in triode

The top pmos mirror of wt_amp sat at 0.26 V drain-source, in triode, because the cascode bias was computed from tables swept at zero source-bulk voltage.

sizing/size_amp.py now carries a body-effect term for the cascode bias diodes, and the mirror is in saturation at every corner.
