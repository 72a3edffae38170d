vce: npn13G2 collector-emitter and base-collector voltages at codes 31 and 1
.include spice/onevra.spice
.include benches/macro.inc
.param code=31 switch=30u

* single-ended peak of i_bias, 100 khz up to 30 us and 1 mhz after it, where the
* states peak most; both tones pass zero at the switch
.include benches/code.inc
btemperature temperature 0 v=temper
binp 0 inp i={4u*code}*sin(2*pi*(time < {switch} ? 100k : 1meg)*time)
binn inn 0 i={4u*code}*sin(2*pi*(time < {switch} ? 100k : 1meg)*time)

.option method=gear reltol=1e-4
.control
set filetype=ascii
tran 20n 42u 20u 20n uic
write vce31.raw
alterparam code = 1
reset
tran 20n 42u 20u 20n uic
write vce1.raw
.endc
.end
