* an element with two nets and no value, which the netlist reader must refuse by name
.subckt uwb_pulser ta tb
C1 ta tb
.ends
