** the spiral cell on its own, whose inductor3 is not the pulser's tank
.subckt spiral_ct LA LC LB sub
XL1 LA LC LB sub inductor3 w=5e-6 s=2e-6 d=100e-6 nr_r=3
.ends

** uwb_pulser cut down to its tank, with the sizes in SI suffixes
.subckt uwb_pulser vdd vss trig long vtune outp outn
*.PININFO vdd:B vss:B trig:B long:B vtune:B outp:B outn:B
XQ5 ta tb tail vss npn13G2 Nx=4
XQ6 tb ta tail vss npn13G2 Nx=8
* XL2 ta vdd tb vss inductor3 w=1u s=1u d=10u nr_r=2
XL1 ta vdd tb vss inductor3
+ w=8u s=3u d=161u nr_r=2
XR2 ta tb vss rppd w=2e-6 l=1e-6 m=1 b=0
XMVA ta vtf ta ta sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1
XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1
XCA ta outp cap_cmim w=9e-6 l=9e-6 m=1
XCB tb outn cap_cmim w=9e-6 l=9e-6 m=1
.ends
