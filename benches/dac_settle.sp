bias dac settling, levels and compliance
.param hi={vdd-0.45}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* code walk 1, 6, 28, 6, 31, 1, 31 at 3 us a step, then the load sweep
.param tr=1n
.func lv(b) {b ? vddd : 0}
vb0 c0 0 pwl(0 {lv(1)} 3u {lv(1)} {3u+tr} {lv(0)} 6u {lv(0)} {6u+tr} {lv(0)} 9u {lv(0)} {9u+tr} {lv(0)}
+ 12u {lv(0)} {12u+tr} {lv(1)} 15u {lv(1)} {15u+tr} {lv(1)} 18u {lv(1)} {18u+tr} {lv(1)} 27u {lv(1)} {27u+tr} {lv(1)})
vb1 c1 0 pwl(0 {lv(0)} 3u {lv(0)} {3u+tr} {lv(1)} 6u {lv(1)} {6u+tr} {lv(0)} 9u {lv(0)} {9u+tr} {lv(1)}
+ 12u {lv(1)} {12u+tr} {lv(1)} 15u {lv(1)} {15u+tr} {lv(0)} 18u {lv(0)} {18u+tr} {lv(1)} 27u {lv(1)} {27u+tr} {lv(0)})
vb2 c2 0 pwl(0 {lv(0)} 3u {lv(0)} {3u+tr} {lv(1)} 6u {lv(1)} {6u+tr} {lv(1)} 9u {lv(1)} {9u+tr} {lv(1)}
+ 12u {lv(1)} {12u+tr} {lv(1)} 15u {lv(1)} {15u+tr} {lv(0)} 18u {lv(0)} {18u+tr} {lv(1)} 27u {lv(1)} {27u+tr} {lv(0)})
vb3 c3 0 pwl(0 {lv(0)} 3u {lv(0)} {3u+tr} {lv(0)} 6u {lv(0)} {6u+tr} {lv(1)} 9u {lv(1)} {9u+tr} {lv(0)}
+ 12u {lv(0)} {12u+tr} {lv(1)} 15u {lv(1)} {15u+tr} {lv(0)} 18u {lv(0)} {18u+tr} {lv(1)} 27u {lv(1)} {27u+tr} {lv(0)})
vb4 c4 0 pwl(0 {lv(0)} 3u {lv(0)} {3u+tr} {lv(0)} 6u {lv(0)} {6u+tr} {lv(1)} 9u {lv(1)} {9u+tr} {lv(0)}
+ 12u {lv(0)} {12u+tr} {lv(1)} 15u {lv(1)} {15u+tr} {lv(0)} 18u {lv(0)} {18u+tr} {lv(1)} 27u {lv(1)} {27u+tr} {lv(0)})
rb0 c0 d0 100
rb1 c1 d1 100
rb2 c2 d2 100
rb3 c3 d3 100
rb4 c4 d4 100

* level shifters and dac
xls0 vdda vddd 0 d0 on0 en0b level_shifter
xls1 vdda vddd 0 d1 on1 en1b level_shifter
xls2 vdda vddd 0 d2 on2 en2b level_shifter
xls3 vdda vddd 0 d3 on3 en3b level_shifter
xls4 vdda vddd 0 d4 on4 en4b level_shifter
xdac vdda 0 idac en0b en1b en2b en3b en4b outp outn bias_dac

* reference stand-in, this bench only
iref idac 0 4u

* loads, 1.7 V during the walk, then 1.5 V and vdda - 0.45 V at codes 31 and 1
vlp lp 0 pwl(0 1.7 21u 1.7 21.1u 1.5 24u 1.5 24.1u {hi} 30u {hi} 30.1u 1.5)
vln ln 0 pwl(0 1.7 21u 1.7 21.1u 1.5 24u 1.5 24.1u {hi} 30u {hi} 30.1u 1.5)
rlp outp lp 50
rln outn ln 50
clp outp 0 2p
cln outn 0 2p

.option method=gear reltol=1e-4
.save i(vlp) i(vln) i(vdda) i(vddd)

.control
tran 2n 33u

let ip = i(vlp)
let in = i(vln)

* plateau currents
meas tran i1 avg ip from=2.5u to=3u
meas tran i6 avg ip from=5.5u to=6u
meas tran i28 avg ip from=8.5u to=9u
meas tran i6b avg ip from=11.5u to=12u
meas tran i31 avg ip from=14.5u to=15u
meas tran i1b avg ip from=17.5u to=18u
meas tran i31b avg ip from=20.5u to=21u
meas tran i6n avg in from=5.5u to=6u
let i1_ua = i1 * 1e6
let i6_ua = i6 * 1e6
let i28_ua = i28 * 1e6
let i31_ua = i31 * 1e6
let halves_pct = 100 * (i6 - i6n) / i6
echo "i1_ua = $&i1_ua"
echo "i6_ua = $&i6_ua"
echo "i28_ua = $&i28_ua"
echo "i31_ua = $&i31_ua"
echo "halves_pct = $&halves_pct"

* settling to 2 % of the next plateau
let e628 = abs(ip / i28 - 1)
let e286 = abs(ip / i6b - 1)
let e311 = abs(ip / i1b - 1)
let e131 = abs(ip / i31b - 1)
meas tran t628 when e628=0.02 cross=last from=6u to=9u
meas tran t286 when e286=0.02 cross=last from=9u to=12u
meas tran t311 when e311=0.02 cross=last from=15u to=18u
meas tran t131 when e131=0.02 cross=last from=18u to=21u
let settle_6_28_us = (t628 - 6u) * 1e6
let settle_28_6_us = (t286 - 9u) * 1e6
let settle_31_1_us = (t311 - 15u) * 1e6
let settle_1_31_us = (t131 - 18u) * 1e6
echo "settle_6_28_us = $&settle_6_28_us"
echo "settle_28_6_us = $&settle_28_6_us"
echo "settle_31_1_us = $&settle_31_1_us"
echo "settle_1_31_us = $&settle_1_31_us"

* falling edge of 28 to 6, 90 % to 10 % of the step
let f90 = i6b + 0.9 * (i28 - i6b)
let f10 = i6b + 0.1 * (i28 - i6b)
meas tran tf90 when ip=f90 fall=1 from=9u to=12u
meas tran tf10 when ip=f10 fall=1 from=9u to=12u
let fall_28_6_us = (tf10 - tf90) * 1e6
echo "fall_28_6_us = $&fall_28_6_us"

* compliance, worst of codes 31 and 1 on both halves
meas tran c31p_lo avg ip from=23.5u to=24u
meas tran c31p_hi avg ip from=26.5u to=27u
meas tran c1p_hi avg ip from=29.5u to=30u
meas tran c1p_lo avg ip from=32.5u to=33u
meas tran c31n_lo avg in from=23.5u to=24u
meas tran c31n_hi avg in from=26.5u to=27u
meas tran c1n_hi avg in from=29.5u to=30u
meas tran c1n_lo avg in from=32.5u to=33u
let errors = vector(4)
let errors[0] = 100 * abs(c31p_hi / c31p_lo - 1)
let errors[1] = 100 * abs(c1p_hi / c1p_lo - 1)
let errors[2] = 100 * abs(c31n_hi / c31n_lo - 1)
let errors[3] = 100 * abs(c1n_hi / c1n_lo - 1)
let compliance_pct = vecmax(errors)
echo "compliance_pct = $&compliance_pct"

* supply current beside the outputs at code 1, logic supply at rest
meas tran idd1 avg i(vdda) from=2.5u to=3u
meas tran ip1 avg ip from=2.5u to=3u
meas tran in1 avg in from=2.5u to=3u
let side_ua = (-idd1 - ip1 - in1) * 1e6
echo "side_ua = $&side_ua"
meas tran iddd1 avg i(vddd) from=2.5u to=3u
meas tran iddd6 avg i(vddd) from=5.5u to=6u
meas tran iddd31 avg i(vddd) from=14.5u to=15u
let rests = vector(3)
let rests[0] = abs(iddd1)
let rests[1] = abs(iddd6)
let rests[2] = abs(iddd31)
let vddd_rest_na = vecmax(rests) * 1e9
echo "vddd_rest_na = $&vddd_rest_na"
.endc
.end
