ptat_ref levels, output impedance and load step
.option method=gear reltol=1e-4
xref vdda vddd 0 t0 t1 t2 t3 vbb vcol vtp vtpc vbn idac ptat_ref
vdd vdda 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})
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

* unit stacks into 1.2 V and into a stepped drain
* drain sources follow the supply ramp to keep the pmos drains reverse biased
xpu au vtp vddl vddl sg13_hv_pmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xpuc du vtpc au vddl sg13_hv_pmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
vu du 0 pwl(0 0 10u 1.2)
xpw aw vtp vddl vddl sg13_hv_pmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xpwc dw vtpc aw vddl sg13_hv_pmos w=30u l=1u as=3.1p ad=3.1p ps=20.62u pd=20.62u
vw dw 0 pwl(0 0 10u 1.2 46u 1.2 46.1u 0.3 50u 0.3 50.1u {vdd-0.55})

* loop bias load
xnl dl vbn 0 0 sg13_hv_nmos w=4u l=8u as=1.24p ad=1.24p ps=8.62u pd=8.62u
vl dl 0 1.0

* collector cascodes at 3.75, 7.5 and 11.25 uA
xk5 vddl vcol s5 0 sg13_hv_nmos w=20u l=1u as=6.2p ad=6.2p ps=40.62u pd=40.62u
ik5 s5 0 pwl(0 0 20u 0 21u 3.75u)
xk10 vddl vcol s10 0 sg13_hv_nmos w=20u l=1u as=6.2p ad=6.2p ps=40.62u pd=40.62u
ik10 s10 0 pwl(0 0 20u 0 21u 7.5u)
xk15 vddl vcol s15 0 sg13_hv_nmos w=20u l=1u as=6.2p ad=6.2p ps=40.62u pd=40.62u
ik15 s15 0 pwl(0 0 20u 0 21u 11.25u)

* dac diode and the remaining loads
xpd idacd idacd vddl vddl sg13_hv_pmos w=10u l=2u as=3.1p ad=3.1p ps=20.62u pd=20.62u
vid idacd idac 0
xlu al vtp vddl vddl sg13_hv_pmos w=30u l=6u m=28 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xluc dl2 vtpc al vddl sg13_hv_pmos w=30u l=1u m=28 as=10.2p ad=10.2p ps=60.68u pd=60.68u
vlu dl2 0 pwl(0 0 10u 1.4)
xlb db vbn 0 0 sg13_hv_nmos w=4u l=8u m=19 as=1.24p ad=1.24p ps=8.62u pd=8.62u
vlb db 0 1.0
cvbb vbb 0 2p

* vbb load: 1 uA at 1 MHz, then steps of 3 uA
iac vbb 0 sin(0 1u 1meg 32u)
istep vbb 0 pwl(0 0 40u 0 40.001u 3u 42u 3u 42.001u -3u 44u -3u 44.001u 0)

.control
set num_threads=1
save vdd#branch vu#branch vw#branch vid#branch vl#branch vbb vcol vtp vtpc vbn idac s5 s10 s15 vddl au aw xref.b xref.c8 xref.e8 xref.qa xref.tt xref.qv xref.c2
tran 2n 54u 29u uic
let iu = i(vu)
let iw = i(vw)
let isup = -i(vdd)
let vdsu = v(vddl)-v(au)
let vdsw = v(vddl)-v(aw)
meas tran itune avg iu from=30u to=32u
meas tran idacv avg i(vid) from=30u to=32u
meas tran pinv avg v(idac) from=30u to=32u
meas tran ibn avg i(vl) from=30u to=32u
let ibn = -ibn
meas tran isupv avg isup from=30u to=32u
meas tran vbbv avg v(vbb) from=30u to=32u
meas tran vcolv avg v(vcol) from=30u to=32u
meas tran vtpv avg v(vtp) from=30u to=32u
meas tran vtpcv avg v(vtpc) from=30u to=32u
meas tran vdsuv avg vdsu from=30u to=32u
meas tran s5v avg v(s5) from=30u to=32u
meas tran s10v avg v(s10) from=30u to=32u
meas tran s15v avg v(s15) from=30u to=32u
let itune_ua = itune*1e6
let idac_ua = idacv*1e6
let ibn_ua = ibn*1e6
let isupply_ua = isupv*1e6
let cas5 = s5v-vbbv
let cas10 = s10v-vbbv
let cas15 = s15v-vbbv
echo "itune_ua = $&itune_ua"
echo "idac_ua = $&idac_ua"
echo "idac_pin_v = $&pinv"
echo "ibn_ua = $&ibn_ua"
echo "vbb_v = $&vbbv"
echo "vcol_v = $&vcolv"
echo "cascode_low_v = $&cas5"
echo "cascode_mid_v = $&cas10"
echo "cascode_high_v = $&cas15"
echo "vtp_v = $&vtpv"
echo "vtpc_v = $&vtpcv"
echo "unit_vds_v = $&vdsuv"

* npn collector-emitter voltages
let vce1 = v(xref.b)
let vce8 = v(xref.c8)-v(xref.e8)
let vcea = v(xref.qa)
let vceb = v(xref.tt)-v(xref.qa)
let vcev = v(xref.qv)
let vce2 = v(xref.c2)
let vcehi = vecmax(vce1)
let vcelo = vecmin(vce1)
foreach name vce8 vcea vceb vcev vce2
 if vecmax($name) > vcehi
  let vcehi = vecmax($name)
 end
 if vecmin($name) < vcelo
  let vcelo = vecmin($name)
 end
end
echo "vce_max_v = $&vcehi"
echo "vce_min_v = $&vcelo"

* output impedance from the 1 MHz load current
meas tran vpk max v(vbb) from=36u to=38u
meas tran vvl min v(vbb) from=36u to=38u
let zout = (vpk-vvl)/2/1u
echo "zout_1mhz_ohm = $&zout"

* load steps
meas tran vset1 avg v(vbb) from=41.5u to=42u
meas tran vmin1 min v(vbb) from=40u to=40.2u
meas tran vmax1 max v(vbb) from=40.02u to=41u
meas tran vset2 avg v(vbb) from=43.5u to=44u
meas tran vmax2 max v(vbb) from=42u to=42.2u
meas tran vmin2 min v(vbb) from=42.02u to=43u
let dip = 1000*(vset1-vmin1)
let over1 = 100*(vmax1-vset1)/(vset1-vmin1)
let over2 = 100*(vset2-vmin2)/(vmax2-vset2)
echo "step_dip_mv = $&dip"
echo "step_overshoot_rise_pct = $&over1"
echo "step_overshoot_fall_pct = $&over2"

* unit stack compliance
meas tran iref avg iu from=48u to=50u
meas tran ilo avg iw from=48u to=50u
meas tran ihi avg iw from=52u to=54u
meas tran vdstop avg vdsw from=52u to=54u
let elo = 100*(ilo/iref-1)
let ehi = 100*(ihi/iref-1)
echo "compliance_low_pct = $&elo"
echo "compliance_high_pct = $&ehi"
echo "unit_vds_top_v = $&vdstop"
echo "isupply_ua = $&isupply_ua"
.endc
.end
