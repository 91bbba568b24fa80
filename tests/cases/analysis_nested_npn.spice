* a pulser netlist whose npn13G2 sits in a subcircuit, which the benches' vectors cannot name
.subckt pair c b e
XQ9 c b e 0 npn13G2 Nx=1
.ends
.subckt uwb_pulser vdd vss trig long vtune outp outn
XQ1 vdd trig vss vss npn13G2 Nx=1
XP outp trig vss pair
.ends
