* a pulser netlist with two npn13G2, q1 and q2, the second inside a continued line
.subckt uwb_pulser vdd vss trig long vtune outp outn
XQ1 vdd trig vss vss npn13G2 Nx=1
XQ2 outp trig
+ vss vss npn13G2 Nx=2
.ends
