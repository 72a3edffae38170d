power: quiescent supply power at code 1
.include spice/onevra.spice
.include benches/macro.inc
.param code=1
.include benches/code.inc

.option method=gear reltol=1e-4
.save i(vdda) i(vddd) i(voutp) i(voutn) v(vdda) v(vddd)
.control
tran 10n 30u 0 20n uic
let supply = -v(vdda)*i(vdda) - v(vddd)*i(vddd)
meas tran quiescent avg supply from=20u to=30u
meas tran idda avg i(vdda) from=20u to=30u
let quiescent_uw = 1e6*quiescent
let vdda_ua = -1e6*idda
echo "quiescent_uw = $&quiescent_uw"
echo "vdda_ua = $&vdda_ua"
wrdata power.dat i(vdda) i(voutp) i(voutn)
.endc
.end
