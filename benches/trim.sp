ptat_ref trim code sweep
.option method=gear reltol=1e-4
xref vdda vddd 0 t0 t1 t2 t3 vbb vcol vtp vtpc vbn idac ptat_ref
vdd vdda 0 {vdd}
vdl vddd 0 {vddd}

* trim code 0 to 15, one code every 8 us
vt0 t0x 0 pwl(0 0 14u 0 14.001u {vddd} 22u {vddd} 22.001u 0 30u 0 30.001u {vddd} 38u {vddd} 38.001u 0 46u 0 46.001u {vddd} 54u {vddd} 54.001u 0 62u 0 62.001u {vddd} 70u {vddd} 70.001u 0 78u 0 78.001u {vddd} 86u {vddd} 86.001u 0 94u 0 94.001u {vddd} 102u {vddd} 102.001u 0 110u 0 110.001u {vddd} 118u {vddd} 118.001u 0 126u 0 126.001u {vddd})
rt0 t0 t0x 100
vt1 t1x 0 pwl(0 0 22u 0 22.001u {vddd} 38u {vddd} 38.001u 0 54u 0 54.001u {vddd} 70u {vddd} 70.001u 0 86u 0 86.001u {vddd} 102u {vddd} 102.001u 0 118u 0 118.001u {vddd})
rt1 t1 t1x 100
vt2 t2x 0 pwl(0 0 38u 0 38.001u {vddd} 70u {vddd} 70.001u 0 102u 0 102.001u {vddd})
rt2 t2 t2x 100
vt3 t3x 0 pwl(0 0 70u 0 70.001u {vddd})
rt3 t3 t3x 100

* unit stack into 1.2 V
xpu au vtp vdda vdda sg13_hv_pmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xpuc du vtpc au vdda sg13_hv_pmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
vu du 0 1.2

* loads of the cores and the dac
xlu al vtp vdda vdda sg13_hv_pmos w=30u l=6u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xluc dl vtpc al vdda sg13_hv_pmos w=30u l=1u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
vlu dl 0 1.4
xlb db vbn 0 0 sg13_hv_nmos w=4u l=8u m=20 as=1.24p ad=1.24p ps=8.62u pd=8.62u
vlb db 0 1.0
cvcol vcol 0 0.2p
cvbb vbb 0 2p
xpd idac idac vdda vdda sg13_hv_pmos w=10u l=2u as=3.1p ad=3.1p ps=20.62u pd=20.62u

.control
set num_threads=1
save vu#branch
tran 20n 134u
let iu = i(vu)
meas tran i0 avg iu from=13u to=14u
meas tran i1 avg iu from=21u to=22u
meas tran i2 avg iu from=29u to=30u
meas tran i3 avg iu from=37u to=38u
meas tran i4 avg iu from=45u to=46u
meas tran i5 avg iu from=53u to=54u
meas tran i6 avg iu from=61u to=62u
meas tran i7 avg iu from=69u to=70u
meas tran i8 avg iu from=77u to=78u
meas tran i9 avg iu from=85u to=86u
meas tran i10 avg iu from=93u to=94u
meas tran i11 avg iu from=101u to=102u
meas tran i12 avg iu from=109u to=110u
meas tran i13 avg iu from=117u to=118u
meas tran i14 avg iu from=125u to=126u
meas tran i15 avg iu from=133u to=134u
let steps = vector(15)
let k = 0
compose steps values abs(i1-i0) abs(i2-i1) abs(i3-i2) abs(i4-i3) abs(i5-i4) abs(i6-i5) abs(i7-i6) abs(i8-i7) abs(i9-i8) abs(i10-i9) abs(i11-i10) abs(i12-i11) abs(i13-i12) abs(i14-i13) abs(i15-i14)
let step_max = vecmax(steps)
let low = 100*(i0/i8-1)
let high = 100*(i15/i8-1)
let stp = 100*step_max/i8
let i8u = i8*1e6
echo "low_pct = $&low"
echo "high_pct = $&high"
echo "step_pct = $&stp"
echo "itune8_ua = $&i8u"
.endc
.end
