* static bench of tune_dac: the settled output at every code, its DNL and monotonicity, and the output resistance and supply current at codes 0 and 31; written by python3 -m howspark.sizing schematics
vsup vdd 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
iprobe 0 out 0
xdac vdd 0 code0 code1 code2 code3 code4 out tune_dac

.control
let supply_now = @vsup[dc]
set supply = $&supply_now
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter iprobe dc = 0
op
let v0 = v(out)
set v0 = $&v0
let isup = -i(vsup) * 1e6
set isup0 = $&isup
alter iprobe dc = 1e-07
op
let rout = (v(out) - $v0) / 1e-07 / 1e3
set rout0 = $&rout
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = $supply
alter iprobe dc = 0
op
let v0 = v(out)
set v0 = $&v0
let isup = -i(vsup) * 1e6
set isup31 = $&isup
alter iprobe dc = 1e-07
op
let rout = (v(out) - $v0) / 1e-07 / 1e3
set rout31 = $&rout
alter iprobe dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out0 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out1 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out2 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out3 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out4 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out5 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out6 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = 0
op
let level = v(out)
set out7 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out8 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out9 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out10 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out11 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out12 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out13 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out14 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = 0
op
let level = v(out)
set out15 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out16 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out17 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out18 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out19 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out20 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out21 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out22 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = $supply
op
let level = v(out)
set out23 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out24 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out25 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out26 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out27 = $&level
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out28 = $&level
alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out29 = $&level
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out30 = $&level
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = $supply
alter vc4 dc = $supply
op
let level = v(out)
set out31 = $&level
compose outs values $out0 $out1 $out2 $out3 $out4 $out5 $out6 $out7 $out8 $out9 $out10 $out11 $out12 $out13 $out14 $out15 $out16 $out17 $out18 $out19 $out20 $out21 $out22 $out23 $out24 $out25 $out26 $out27 $out28 $out29 $out30 $out31
let steps = outs[1,31] - outs[0,30]
let lsb = mean(steps)
let dnl = abs(steps / lsb - 1)
let dnl_max_lsb = vecmax(dnl)
let monotonic = vecmin(steps) gt 0
let lsb_mv = lsb * 1e3
let out_code0_v = outs[0]
let out_code31_v = outs[31]
echo "monotonic = $&monotonic"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "lsb_mv = $&lsb_mv"
echo "out_code0_v = $&out_code0_v"
echo "out_code31_v = $&out_code31_v"
echo "rout_code0_kohm = $rout0"
echo "isup_code0_ua = $isup0"
echo "rout_code31_kohm = $rout31"
echo "isup_code31_ua = $isup31"
.endc
.end
