* a pulser netlist with one npn13G2, whose columns the analysis tests write as c_q1 and e_q1, and
* the tank's two varactors, whose terminals they write as v_ta, v_tb and v_vtf
.subckt uwb_pulser vdd vss trig long vtune outp outn
XQ1 vdd trig vss vss npn13G2 Nx=1
R1 outp outn 100
XL1 ta vdd tb vss inductor3 w=8u s=3u d=161u nr_r=2
XMVA ta vtf ta ta sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1
XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1
.ends
