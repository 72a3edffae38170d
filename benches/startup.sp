ptat_ref start-up from a supply ramp
.option method=gear reltol=1e-4
xref vdda vddd 0 t0 t1 t2 t3 vbb vcol vtp vtpc vbn idac ptat_ref
vdd vdda 0 pwl(0 0 10u {vdd})
vdl vddd 0 {vddd}

* trim code 8
vt0 t0x 0 0
rt0 t0 t0x 100
vt1 t1x 0 0
rt1 t1 t1x 100
vt2 t2x 0 0
rt2 t2 t2x 100
vt3 t3x 0 {vddd}
rt3 t3 t3x 100

* unit stack into 1.2 V
* the drain sources rise with the supply so no pmos drain junction is forward biased
xpu au vtp vdda vdda sg13_hv_pmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xpuc du vtpc au vdda sg13_hv_pmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
vu du 0 pwl(0 0 5u 1.2)

* loads of the cores and the dac
xlu al vtp vdda vdda sg13_hv_pmos w=30u l=6u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xluc dl vtpc al vdda sg13_hv_pmos w=30u l=1u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
vlu dl 0 pwl(0 0 6u 1.4)
xlb db vbn 0 0 sg13_hv_nmos w=4u l=8u m=20 as=1.24p ad=1.24p ps=8.62u pd=8.62u
vlb db 0 1.0
cvcol vcol 0 0.2p
cvbb vbb 0 2p
xpd idac idac vdda vdda sg13_hv_pmos w=10u l=2u as=3.1p ad=3.1p ps=20.62u pd=20.62u

.control
set num_threads=1
save vu#branch
tran 20n 60u uic
let iu = i(vu)
meas tran ifinal avg iu from=55u to=60u
let err = abs(iu/ifinal-1)
meas tran tlate when err=0.01 cross=last
let settle = tlate*1e6
let ifin = ifinal*1e6
echo "settle_us = $&settle"
echo "itune_final_ua = $&ifin"
.endc
.end
