* a pulser netlist with two npn13G2, q1 and q2, the second inside a continued line, and the tank's varactors
.subckt uwb_pulser vdd vss trig long vtune outp outn
XQ1 vdd trig vss vss npn13G2 Nx=1
XQ2 outp trig
+ vss vss npn13G2 Nx=2
XL1 ta vdd tb vss inductor3 w=8u s=3u d=161u nr_r=2
XMVA ta vtf ta ta sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1
XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1
.ends
