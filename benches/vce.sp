vce: npn13G2 collector-emitter and base-collector voltages at codes 31 and 1
.include spice/onevra.spice
.include benches/macro.inc
.param code=31
.include benches/code.inc

* single-ended peak of i_bias at 100 khz
iinp 0 inp sin(0 {4u*code} 100k)
iinn inn 0 sin(0 {4u*code} 100k)

.option method=gear reltol=1e-4
.control
set filetype=ascii
tran 20n 30u 20u 20n uic
write vce31.raw
alterparam code = 1
reset
tran 20n 30u 20u 20n uic
write vce1.raw
.endc
.end
