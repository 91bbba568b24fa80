* spike bench: trigger, spike circuit and pair at 100 MHz, both modes; written by python3 -m howspark.sizing schematics
vsup vdd 0 {vdd}
vtrig trig 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vlong long 0 0
x1 trig step vdd 0 schmitt
x2 step long tail 0 spike
* oscillator pair and tank stand-in
xq5 ta tb tail_pair 0 npn13G2 Nx=4
xq6 tb ta tail_pair 0 npn13G2 Nx=2
vsense tail_pair tail 0
xl ta vdd tb 0 inductor3 w=8e-6 s=3e-6 d=160e-6 nr_r=2
r2 ta tb 165
ca ta 0 450f
cb tb 0 450f
xcoa ta outp cap_cmim w=11e-6 l=11e-6 m=1
xcob tb outn cap_cmim w=11e-6 l=11e-6 m=1
rlp outp 0 50
rln outn 0 50
.options method=gear maxord=2 reltol=0.001

.control
let supply_now = @vsup[dc]
set supply = $&supply_now
alter vlong dc = 0
tran 1p 31n 0 2p
rusage traniter tranpoints trantime
let i4 = i(vsense)
let isup = -i(vsup)
meas tran short_peak max i4 from=21.0n to=31.0n
let short_half = short_peak / 2
meas tran short_up when i4=short_half rise=1 from=21.0n to=31.0n
meas tran short_down when i4=short_half fall=last from=21.0n to=31.0n
meas tran short_late find i4 at=25.0n
meas tran short_tail min v(tail) from=21.0n to=31.0n
meas tran short_isup avg isup from=21.0n to=31.0n
let vce_q3 = v(x2.x) - 0
let vcb_q3 = v(x2.x) - v(x2.b3)
meas tran short_vce_q3 max vce_q3 from=21.0n to=31.0n
meas tran short_vcb_q3 max vcb_q3 from=21.0n to=31.0n
meas tran short_vcbmin_q3 min vcb_q3 from=21.0n to=31.0n
let vce_q5 = v(ta) - v(tail)
let vcb_q5 = v(ta) - v(tb)
meas tran short_vce_q5 max vce_q5 from=21.0n to=31.0n
meas tran short_vcb_q5 max vcb_q5 from=21.0n to=31.0n
meas tran short_vcbmin_q5 min vcb_q5 from=21.0n to=31.0n
let vce_q6 = v(tb) - v(tail)
let vcb_q6 = v(tb) - v(ta)
meas tran short_vce_q6 max vce_q6 from=21.0n to=31.0n
meas tran short_vcb_q6 max vcb_q6 from=21.0n to=31.0n
meas tran short_vcbmin_q6 min vcb_q6 from=21.0n to=31.0n
let vce_qd = v(x2.x) - 0
let vcb_qd = v(x2.x) - v(x2.x)
meas tran short_vce_qd max vce_qd from=21.0n to=31.0n
meas tran short_vcb_qd max vcb_qd from=21.0n to=31.0n
meas tran short_vcbmin_qd min vcb_qd from=21.0n to=31.0n
let vce_q4a = v(tail) - v(x2.e4a)
let vcb_q4a = v(tail) - v(x2.x)
meas tran short_vce_q4a max vce_q4a from=21.0n to=31.0n
meas tran short_vcb_q4a max vcb_q4a from=21.0n to=31.0n
meas tran short_vcbmin_q4a min vcb_q4a from=21.0n to=31.0n
let vce_q4b = v(tail) - v(x2.e4b)
let vcb_q4b = v(tail) - v(x2.x)
meas tran short_vce_q4b max vce_q4b from=21.0n to=31.0n
meas tran short_vcb_q4b max vcb_q4b from=21.0n to=31.0n
meas tran short_vcbmin_q4b min vcb_q4b from=21.0n to=31.0n
let short_peak_ma = short_peak * 1e3
let short_fwhm_ps = (short_down - short_up) * 1e12
let short_late_ratio = short_late / short_peak
let short_power_mw = short_isup * $supply * 1e3
echo "short_peak_ma = $&short_peak_ma"
echo "short_fwhm_ps = $&short_fwhm_ps"
echo "short_late_ratio = $&short_late_ratio"
echo "short_tail_min_v = $&short_tail"
echo "short_power_mw = $&short_power_mw"
echo "short_vce_q3_v = $&short_vce_q3"
echo "short_vcb_q3_v = $&short_vcb_q3"
echo "short_vcbmin_q3_v = $&short_vcbmin_q3"
echo "short_vce_q5_v = $&short_vce_q5"
echo "short_vcb_q5_v = $&short_vcb_q5"
echo "short_vcbmin_q5_v = $&short_vcbmin_q5"
echo "short_vce_q6_v = $&short_vce_q6"
echo "short_vcb_q6_v = $&short_vcb_q6"
echo "short_vcbmin_q6_v = $&short_vcbmin_q6"
echo "short_vce_qd_v = $&short_vce_qd"
echo "short_vcb_qd_v = $&short_vcb_qd"
echo "short_vcbmin_qd_v = $&short_vcbmin_qd"
echo "short_vce_q4a_v = $&short_vce_q4a"
echo "short_vcb_q4a_v = $&short_vcb_q4a"
echo "short_vcbmin_q4a_v = $&short_vcbmin_q4a"
echo "short_vce_q4b_v = $&short_vce_q4b"
echo "short_vcb_q4b_v = $&short_vcb_q4b"
echo "short_vcbmin_q4b_v = $&short_vcbmin_q4b"
wrdata spike_short.dat i4 v(tail) v(x2.x) v(x2.b3) v(outp) v(outn) isup
reset
alter vlong dc = $supply
tran 1p 31n 0 2p
rusage traniter tranpoints trantime
let i4 = i(vsense)
let isup = -i(vsup)
meas tran long_peak max i4 from=21.0n to=31.0n
let long_half = long_peak / 2
meas tran long_up when i4=long_half rise=1 from=21.0n to=31.0n
meas tran long_down when i4=long_half fall=last from=21.0n to=31.0n
meas tran long_late find i4 at=25.0n
meas tran long_tail min v(tail) from=21.0n to=31.0n
meas tran long_isup avg isup from=21.0n to=31.0n
let vce_q3 = v(x2.x) - 0
let vcb_q3 = v(x2.x) - v(x2.b3)
meas tran long_vce_q3 max vce_q3 from=21.0n to=31.0n
meas tran long_vcb_q3 max vcb_q3 from=21.0n to=31.0n
meas tran long_vcbmin_q3 min vcb_q3 from=21.0n to=31.0n
let vce_q5 = v(ta) - v(tail)
let vcb_q5 = v(ta) - v(tb)
meas tran long_vce_q5 max vce_q5 from=21.0n to=31.0n
meas tran long_vcb_q5 max vcb_q5 from=21.0n to=31.0n
meas tran long_vcbmin_q5 min vcb_q5 from=21.0n to=31.0n
let vce_q6 = v(tb) - v(tail)
let vcb_q6 = v(tb) - v(ta)
meas tran long_vce_q6 max vce_q6 from=21.0n to=31.0n
meas tran long_vcb_q6 max vcb_q6 from=21.0n to=31.0n
meas tran long_vcbmin_q6 min vcb_q6 from=21.0n to=31.0n
let vce_qd = v(x2.x) - 0
let vcb_qd = v(x2.x) - v(x2.x)
meas tran long_vce_qd max vce_qd from=21.0n to=31.0n
meas tran long_vcb_qd max vcb_qd from=21.0n to=31.0n
meas tran long_vcbmin_qd min vcb_qd from=21.0n to=31.0n
let vce_q4a = v(tail) - v(x2.e4a)
let vcb_q4a = v(tail) - v(x2.x)
meas tran long_vce_q4a max vce_q4a from=21.0n to=31.0n
meas tran long_vcb_q4a max vcb_q4a from=21.0n to=31.0n
meas tran long_vcbmin_q4a min vcb_q4a from=21.0n to=31.0n
let vce_q4b = v(tail) - v(x2.e4b)
let vcb_q4b = v(tail) - v(x2.x)
meas tran long_vce_q4b max vce_q4b from=21.0n to=31.0n
meas tran long_vcb_q4b max vcb_q4b from=21.0n to=31.0n
meas tran long_vcbmin_q4b min vcb_q4b from=21.0n to=31.0n
let long_peak_ma = long_peak * 1e3
let long_fwhm_ps = (long_down - long_up) * 1e12
let long_late_ratio = long_late / long_peak
let long_power_mw = long_isup * $supply * 1e3
echo "long_peak_ma = $&long_peak_ma"
echo "long_fwhm_ps = $&long_fwhm_ps"
echo "long_late_ratio = $&long_late_ratio"
echo "long_tail_min_v = $&long_tail"
echo "long_power_mw = $&long_power_mw"
echo "long_vce_q3_v = $&long_vce_q3"
echo "long_vcb_q3_v = $&long_vcb_q3"
echo "long_vcbmin_q3_v = $&long_vcbmin_q3"
echo "long_vce_q5_v = $&long_vce_q5"
echo "long_vcb_q5_v = $&long_vcb_q5"
echo "long_vcbmin_q5_v = $&long_vcbmin_q5"
echo "long_vce_q6_v = $&long_vce_q6"
echo "long_vcb_q6_v = $&long_vcb_q6"
echo "long_vcbmin_q6_v = $&long_vcbmin_q6"
echo "long_vce_qd_v = $&long_vce_qd"
echo "long_vcb_qd_v = $&long_vcb_qd"
echo "long_vcbmin_qd_v = $&long_vcbmin_qd"
echo "long_vce_q4a_v = $&long_vce_q4a"
echo "long_vcb_q4a_v = $&long_vcb_q4a"
echo "long_vcbmin_q4a_v = $&long_vcbmin_q4a"
echo "long_vce_q4b_v = $&long_vce_q4b"
echo "long_vcb_q4b_v = $&long_vcb_q4b"
echo "long_vcbmin_q4b_v = $&long_vcbmin_q4b"
wrdata spike_long.dat i4 v(tail) v(x2.x) v(x2.b3) v(outp) v(outn) isup
reset
.endc
.end
