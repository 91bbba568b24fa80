* a pulser netlist with one npn13G2, whose columns the analysis tests write as c_q1 and e_q1
.subckt uwb_pulser vdd vss trig long vtune outp outn
XQ1 vdd trig vss vss npn13G2 Nx=1
R1 outp outn 100
.ends
