bias dac edges, levels and compliance
.include spice/ptat_ref.spice
.include spice/level_shifter.spice
.include spice/bias_dac.spice
.param trim=8 hi={vdd-0.45} tr=1n
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k+1))}

* supplies
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})

* reference with its trim pins through 100 ohm
xref vdda vddd 0 t0 t1 t2 t3 vbb vcol vtp vtpc vbn idac ptat_ref
vt0 t0x 0 {vddd*bit(trim, 0)}
vt1 t1x 0 {vddd*bit(trim, 1)}
vt2 t2x 0 {vddd*bit(trim, 2)}
vt3 t3x 0 {vddd*bit(trim, 3)}
rt0 t0x t0 100
rt1 t1x t1 100
rt2 t2x t2 100
rt3 t3x t3 100

* code walk: 6, 28 at 25 us, 6 at 28 us, 31 at 31 us, 1 at 34 us, 31 at 40 us
xc0 c0 code_pin b0=0 b1=0 b2=0 b3=1 b4=1 b5=1
xc1 c1 code_pin b0=1 b1=0 b2=1 b3=1 b4=0 b5=1
xc2 c2 code_pin b0=1 b1=1 b2=1 b3=1 b4=0 b5=1
xc3 c3 code_pin b0=0 b1=1 b2=0 b3=1 b4=0 b5=1
xc4 c4 code_pin b0=0 b1=1 b2=0 b3=1 b4=0 b5=1

.subckt code_pin pin b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
vlevel drive 0 pwl(0 0 2u {vddd*b0} 25u {vddd*b0} {25u+tr} {vddd*b1} 28u {vddd*b1} {28u+tr} {vddd*b2}
+ 31u {vddd*b2} {31u+tr} {vddd*b3} 34u {vddd*b3} {34u+tr} {vddd*b4} 40u {vddd*b4} {40u+tr} {vddd*b5})
rseries drive pin 100
.ends

* level shifters and dac
xls0 vdda vddd 0 c0 on0 en0b level_shifter
xls1 vdda vddd 0 c1 on1 en1b level_shifter
xls2 vdda vddd 0 c2 on2 en2b level_shifter
xls3 vdda vddd 0 c3 on3 en3b level_shifter
xls4 vdda vddd 0 c4 on4 en4b level_shifter
xdac vdda 0 idac vtp vtpc vbn vcol en0b en1b en2b en3b en4b xp xn bias_dac

* x of each half at 1.7 V, and at vdda - 0.45 V late on the code 1 and code 31 plateaus
vlp lp 0 pwl(0 0 2u 1.7 38.5u 1.7 38.6u {hi} 40u {hi} 40.1u 1.7 42.5u 1.7 42.6u {hi})
vln ln 0 pwl(0 0 2u 1.7 38.5u 1.7 38.6u {hi} 40u {hi} 40.1u 1.7 42.5u 1.7 42.6u {hi})
rlp xp lp 50
rln xn ln 50
clp xp 0 2p
cln xn 0 2p

.option method=gear reltol=1e-4
.save i(vlp) i(vln) i(vdda) v(xdac.nf) v(xdac.vb) v(xdac.vt)

.control
tran 2n 44u 20u

let ip = i(vlp)
let in = i(vln)
let dac = (ip + in) / 2

* static levels per half, in ua
meas tran p6 avg ip from=24u to=25u
meas tran n6 avg in from=24u to=25u
meas tran p28 avg ip from=27u to=28u
meas tran n28 avg in from=27u to=28u
meas tran p6b avg ip from=30u to=31u
meas tran p31 avg ip from=33u to=34u
meas tran n31 avg in from=33u to=34u
meas tran p1 avg ip from=38u to=38.5u
meas tran n1 avg in from=38u to=38.5u
meas tran p31b avg ip from=42u to=42.5u
let level_p1_ua = p1 * 1e6
let level_n1_ua = n1 * 1e6
let level_p6_ua = p6 * 1e6
let level_n6_ua = n6 * 1e6
let level_p28_ua = p28 * 1e6
let level_n28_ua = n28 * 1e6
let level_p31_ua = p31 * 1e6
let level_n31_ua = n31 * 1e6
echo "level_p1_ua = $&level_p1_ua"
echo "level_n1_ua = $&level_n1_ua"
echo "level_p6_ua = $&level_p6_ua"
echo "level_n6_ua = $&level_n6_ua"
echo "level_p28_ua = $&level_p28_ua"
echo "level_n28_ua = $&level_n28_ua"
echo "level_p31_ua = $&level_p31_ua"
echo "level_n31_ua = $&level_n31_ua"

* level against 9 ua per code (bias and lift), worst of the four codes
let errors = vector(4)
let errors[0] = 100 * abs(p1 / 9u - 1)
let errors[1] = 100 * abs(p6 / 54u - 1)
let errors[2] = 100 * abs(p28 / 252u - 1)
let errors[3] = 100 * abs(p31 / 279u - 1)
let level_error_pct = vecmax(errors)
echo "level_error_pct = $&level_error_pct"

* length of each edge, from the code edge to the last exit from the 2% band
let e628 = abs(dac / p28 - 1)
let e286 = abs(dac / p6b - 1)
let e311 = abs(dac / p1 - 1)
let e131 = abs(dac / p31b - 1)
meas tran t628 when e628=0.02 cross=last from=25u to=28u
meas tran t286 when e286=0.02 cross=last from=28u to=31u
meas tran t311 when e311=0.02 cross=last from=34u to=38.5u
meas tran t131 when e131=0.02 cross=last from=40u to=42.5u
let edge_6_28_us = (t628 - 25u) * 1e6
let edge_28_6_us = (t286 - 28u) * 1e6
let edge_31_1_us = (t311 - 34u) * 1e6
let edge_1_31_us = (t131 - 40u) * 1e6
echo "edge_6_28_us = $&edge_6_28_us"
echo "edge_28_6_us = $&edge_28_6_us"
echo "edge_31_1_us = $&edge_31_1_us"
echo "edge_1_31_us = $&edge_1_31_us"

* overshoot past the final level, in percent
meas tran top628 max dac from=25u to=28u
meas tran bot286 min dac from=28u to=31u
meas tran bot311 min dac from=34u to=38.5u
meas tran top131 max dac from=40u to=42.5u
let over = vector(4)
let over[0] = 100 * (top628 / p28 - 1)
let over[1] = 100 * (1 - bot286 / p6b)
let over[2] = 100 * (1 - bot311 / p1)
let over[3] = 100 * (1 - top131 / p31b)
let overshoot_pct = vecmax(over)
echo "overshoot_pct = $&overshoot_pct"

* rate on the middle half of each edge, in e-folds per us
let climb = ln(abs(dac) / p6) / ln(p28 / p6)
let drop = ln(p28 / abs(dac)) / ln(p28 / p6b)
let plunge = ln(p31 / abs(dac)) / ln(p31 / p1)
meas tran r25 when climb=0.25 cross=1 from=25u to=28u
meas tran r75 when climb=0.75 cross=1 from=25u to=28u
meas tran f25 when drop=0.25 cross=1 from=28u to=31u
meas tran f75 when drop=0.75 cross=1 from=28u to=31u
meas tran g25 when plunge=0.25 cross=1 from=34u to=38.5u
meas tran g75 when plunge=0.75 cross=1 from=34u to=38.5u
let rise_rate = 0.5 * ln(p28 / p6) / (r75 - r25) / 1e6
let fall_rate = 0.5 * ln(p28 / p6b) / (f75 - f25) / 1e6
let fall_rate_31_1 = 0.5 * ln(p31 / p1) / (g75 - g25) / 1e6
echo "rise_rate = $&rise_rate"
echo "fall_rate = $&fall_rate"
echo "fall_rate_31_1 = $&fall_rate_31_1"

* halves through the edges, largest difference over their mean
let split = 100 * abs(ip - in) / dac
meas tran split_max max split from=24u to=38.5u
let halves_pct = split_max
echo "halves_pct = $&halves_pct"

* compliance at vdda - 0.45 V against 1.7 V, codes 1 and 31
meas tran p1_hi avg ip from=39.5u to=40u
meas tran n1_hi avg in from=39.5u to=40u
meas tran p31_hi avg ip from=43.5u to=44u
meas tran n31_hi avg in from=43.5u to=44u
meas tran n31b avg in from=42u to=42.5u
let comply = vector(4)
let comply[0] = 100 * abs(p1_hi / p1 - 1)
let comply[1] = 100 * abs(n1_hi / n1 - 1)
let comply[2] = 100 * abs(p31_hi / p31b - 1)
let comply[3] = 100 * abs(n31_hi / n31b - 1)
let compliance_pct = vecmax(comply)
echo "compliance_pct = $&compliance_pct"

* supply current beside the two outputs at code 1
meas tran idd1 avg i(vdda) from=38u to=38.5u
let side_ua = (-idd1 - p1 - n1) * 1e6
echo "side_ua = $&side_ua"
.endc
.end
