.subckt ring_ptap VSS
this line is not SPICE
